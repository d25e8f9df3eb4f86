Design review
=============

The plan of the read path was reviewed before any circuit work, and once more
afterwards from the plan and the specification alone. Each row gives the case that
failed, how serious it was, what was changed, and the bench, row or test that now
covers it. Rows 8 and 9 come from the second reading, and rows 10 to 15 from reviews of
the first cut, whose benches were run with other inputs, at the crossings and with another
mismatch draw.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss, 1.62 V, -40 C a 200 Ohm fuse at address n is followed by 50 kOhm at
       n+1. If the address changes on the edge that drops sense, the clamp still
       has vg near 1.2 V and lifts bl to about 0.5 V onto the new fuse. An
       asynchronous reset can leave the same charge on a floating bl.
     - Serious
     - Sense falls one cycle before the address changes and rises one cycle after.
       bl and sref are pulled to vss whenever sense or en is low.
     - readout pattern with 200 Ohm before 50 kOhm and 1 kOhm before 5 kOhm, reset
       in mid-read, row fuse_voltage at every corner. The sequencer bench checks a
       full cycle of sense low on each side of every address change.
   * - 2
     - With strobe low q sits at one of the two answers, so read_ns could not be
       measured for one fuse value.
     - Serious
     - The latch has two outputs, both low in reset, and exactly one rises.
       read_ns runs from en to the first output that rises after the strobe, and
       the run gives no figure if the wrong one rises or none does.
     - bitread at 1 kOhm and 5 kOhm, row read_time at every corner. A test moves
       the strobe 10 ns later and requires read_ns to move by 10 ns.
   * - 3
     - vg slewed from vss on every bit, so at the first-cut strobe both legs still
       carried under 1 uA at ss, -40 C.
     - Serious
     - vg is parked just below clamp turn-on while sense is low, a follower keeps
       the first-stage output ready so vg slews from the first cycle (29 V/us at
       ss, -40 C in the step bench, chosen against open-fuse overshoot at ff), and the mirror
       outputs are 99.9 % settled at the first-cut strobe at every corner. SETTLE
       still has to be checked at slow and hot outside CI.
     - bitread read_ns and settled_pct, readout at every corner.
   * - 4
     - The mirror matching term is 2.0 to 2.9 %, not 1.5 %, so the 3-sigma trip at
       ff, 125 C falls toward 1.93 kOhm.
     - Moderate
     - The budget is restated at 3 % one sigma. The stretch window is expected to
       be missed.
     - rows trip_resistance and trip_resistance_narrow, 30 samples at every corner.
   * - 5
     - At ss, 1.62 V, -40 C a 200 Ohm fuse leaves dfuse near 0.31 V. A clamp of
       W/L 50 would need vg of 1.48 V, beyond the OTA swing.
     - Moderate
     - The clamp is W/L 100 or more, and triode operation at 200 Ohm is accepted.
     - loop and loop_schematic at 200 Ohm, readout with 200 Ohm fuses at every
       corner.
   * - 6
     - sref carried far less capacitance than bl, so a strobe during the vg ramp
       shifted the trip by about 2 %.
     - Moderate
     - sref carries 15 off dummy switches, so it matches bl.
     - bitread settled_pct, and the row model_agreement at every corner, where the
       model's DC block runs and the transistor trip agree within 0.7 %.
   * - 7
     - The model's signed error meets a lone maximum only by its sign when the
       model is low.
     - Moderate
     - The model bench prints the magnitude of the error.
     - row model_agreement, and a test of the model bench's error with the model
       above and below the transistors.
   * - 8
     - A fully blown fuse (10 MOhm) after sense rises: bl overshoots, discharges
       with a time constant near 3 us, the OTA pulls vg down and the shared gate
       starves the replica leg as well, so the latch compares two near-zero
       currents and can store 0.
     - Serious
     - Matched bleeds of 12 uA on bl and sref conduct while en and sense are
       high, so both clamps stay on and the loop stays in regulation. The bleeds
       cancel at the trip point. clamp_pair takes the bias for them from the OTA
       on a new port, nbias. Without them the readout at typical misread both
       10 MOhm fuses.
     - readout pattern with a 10 MOhm fuse read after a 200 Ohm fuse, at every
       corner, and a planted fault that leaves the bleed switches' gate contacts
       out of the drawn clamp_pair and must fail the readout row.
   * - 9
     - The trip bisection changed the fuse with alterparam and reset, which
       evaluates the mismatch expressions again, so each step could test another
       circuit and the reported sigma would shrink to about 0.7 of the true one.
     - Serious
     - Within a sample the fuse resistor is changed with alter and the transient
       is rerun without reset.
     - trip bench. The project row trip_repeatable runs the bisection twice on
       three mismatch samples at typical and allows 0.1 % between them.
   * - 10
     - An open fuse read as the first bit after en overshoots: 0.373 V on the
       fuse in the bitread deck with fuse 0 at 1 GOhm at ff, 125 C, and 0.41 V
       in a 16-bit read whose first fuse is open. The tail bias ptail still
       settled 70 ns after en, so the catch follower was off and vg sat at vss
       when sense rose 30 ns after en.
     - Serious
     - Every bias node now starts from the side where its devices are strongly
       on: ptail and pload are held at vss in power-down with their PMOS on a
       switched supply, and nbias is held at vdd with its diode's source open.
       The tail diode carries 20 uA, the catch stack is 8/0.5 at 2 uA, and vg is
       parked by a follower from the catch stack with the clamp replica pulling
       it down. At the first sense bias and catch are settled at every corner,
       and vg is within 5 mV of its parked level except at ss, -40 C, where it
       is 50 mV short.
     - readout pattern that starts with a 1 GOhm fuse, row fuse_voltage at
       every corner. Project row fuse_voltage_open_first on the short bench
       open_first at every corner, which also prints vg and o1 at the sense.
   * - 11
     - Trip sigma was 5.4 % at typical with seed 1 and 3.4 % with seed 7,
       against the 3 % budget, and 30 samples at typical process with the low
       resistor corner at -40 C gave a 3-sigma bound of 1.64 kOhm.
     - Serious
     - The spread was split by block with mismatch runs of each block alone.
       The mirror ratio was the largest term, 2.5 % at typical and 3.1 % at
       ss, -40 C, and its units went from 62.5/0.5 to 62.5/1.
     - rows mirror_ratio_mismatch and clamp_pair_offset of the core
       configuration, trip rows at the three corners and the project row
       trip_resistance_crossings at the two resistor and temperature crossings,
       all with 30 samples. make sigma-split and make trip200 outside CI.
   * - 12
     - The read time of 131 to 133 ns came from the sequencer's fixed 3 + 10
       cycles, not from the circuit.
     - Moderate
     - The strobe was moved earlier at every corner and crossing. The trip held
       to 0.1 % with the strobe 30 ns after sense, and the mirror outputs were
       99 % settled after 60 ns. SETTLE went from 10 to 6 cycles, which keeps
       30 ns of margin, and a first bit reads in 92 to 94 ns.
     - bitread with strobe_shift at every corner and crossing, rows read_time
       and read_time_fast.
   * - 13
     - The benches included the standard-cell netlist by a fixed machine path.
     - Moderate
     - The configuration includes it from PDK_ROOT, and no deck names a path.
     - every bench run through signoff.
   * - 14
     - A standalone script rebuilt signoff's corner header and read the figures of
       the strobe test, the step deck and the gm/ID sweep itself, so those runs could
       use other models than the ones signed off.
     - Moderate
     - The script is retired. The strobe test runs bitread through ``signoff sim``
       with ``--at``, and the step deck and the gm/ID sweep are benches of a design
       configuration, the sweep a command bench that takes signoff's header.
     - the strobe test in pytest, ``make step`` and ``make gmid`` (part of every
       build).
   * - 15
     - The planted sequencer bugs were run by a project runner and its pytest, which
       repeat what signoff's fault check does.
     - Moderate
     - Each planted bug is a fault entry on the sequencer bench, and the runner is
       gone.
     - signoff's fault check, which must see the sequencer bench or the reset row
       fail under each patch.
