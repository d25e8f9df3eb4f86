Design review
=============

The plan of the read path was reviewed before any circuit work, and once more
afterwards from the plan and the specification alone. Each row gives the case that
failed, how serious it was, what was changed, and the bench, row or test that now
covers it. Rows 8 and 9 come from the second reading, and rows 10 to 15 from reviews of
the first cut, whose benches were run with other inputs, at the crossings and with another
mismatch draw. Rows 16 to 18 come from a review of the plan past the specification
(margin, every block drawn, margin-read modes and a 64-bit bank), and rows 19 to 26 were
found while the margin was built. Rows 27 to 30 come from a review of the landed margin
work and of the plan's next parts, rows 31 to 34 were found while the read current
limit, the latch and the read error were built, and rows 35 to 39 while every block was
drawn and the macro assembled. Row 16 is fixed in the plan, and the margin-read modes that it
covers are not built yet. Rows 40 to 43 were found while the 64-bit bank was built, and
row 44 once the fuse voltage benches took both signs.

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
   * - 16
     - A margin-1 reference of 3/2 of the normal one cannot keep its trip below 4.6 kOhm,
       and a margin-0 reference of 5/8 sits at its floor. At the high resistor corner and
       125 C, 3.6 kOhm x 1.14 x 1.06 gives 4.35 kOhm nominal, and the smaller reference
       current makes the fixed-current terms of the sigma about 1.8 times their normal share.
     - Serious
     - Taps after 6, 8 and 11 segments of 300 Ohm (1.8, 2.4 and 3.3 kOhm), so margin 1
       reaches about 3.99 kOhm nominal at its worst crossing and margin 0 about 1.51 kOhm at
       its own. Not built yet.
     - margin trip rows with 30 samples at the crossing where each mode is closest to its
       guarantee, and nominal at every corner, once the modes are built.
   * - 17
     - A shorted fuse drives vg to the top of its swing, and the next fuse inherits the
       charge left on the Miller capacitor. Open and shorted fuses read in turn put 0.297 V on
       the open fuses at ss, 1.62 V, 125 C, 0.288 V at tt, 125 C with the high resistor corner
       and 0.261 V at ff, 1.98 V, 125 C, and 0.283 V on a 50 kOhm fuse after a short at ss,
       1.62 V, 125 C. No pattern read a short.
     - Serious
     - A 1/0.15 switch on park shorts the Miller capacitor while sense is low, so every read
       starts from the state of the first read after en. vg's swing is not cut, so the 200 Ohm
       read keeps its headroom.
     - readout pattern with a short before an open fuse and before a 50 kOhm fuse, rows
       fuse_voltage and fuse_voltage_margin (0.25 V) at every corner, ``make crossings``,
       and row macro_fuse_voltage_after_short on the extracted macro at the three corners.
   * - 18
     - A whole 64-bit read on transistors does not fit in CI: 128 reads of 10 cycles are
       12.8 us, which take 15 to 30 min on one thread.
     - Moderate
     - The whole 64-bit read is a make target outside CI with its result recorded, the Icarus
       bench checks the whole 64-bit sequence, and CI reads at most 16 fuses across every group
       boundary.
     - ``make bank-read`` (the whole 64-bit read at typical, 544 s of one thread at 4a060a9,
       every bit right), the bank sequencer's Icarus bench through whole 64-bit reads, and
       rows bank_readout, bank_fuse_voltage, bank_pair_mismatch and bank_mismatch_index on
       the first 16 reads at every corner of signoff/culfuse64.toml.
   * - 19
     - The gate of a pass switch rose in 0.11 ns at ff, 1.98 V, -40 C and coupled onto its
       fuse pin before the channel formed. The readout put 0.265 V on a 50 kOhm fuse there,
       over the 0.25 V of the new margin row.
     - Moderate
     - The switch drivers of the mux pull up through 0.42/1 PMOS, so the gate rises in about
       1.4 ns at ff, -40 C and the coupled charge drains through the fuse. The switch is fully
       on within 4 ns at ss, -40 C, a cycle before sense.
     - row fuse_voltage_margin, readout at ff_n40C_1v98 in ``make crossings``.
   * - 20
     - Trip sigma over 200 samples was 2.89 / 3.36 / 2.56 % at tt / ss / ff with the 1:4
       mirror, above the 2 % goal, the mirror about 2.6 % of it at typical. The stretch window
       was missed at ff, 125 C (1.985 kOhm).
     - Serious
     - The mirror copies each leg at 1:1 with four output units, which takes the variance of
       its ratio from 1/4 + 1 to 1/4 + 1/4 of a unit's, and its units went from 62.5/1 to
       125/1, once the trip bench read an undecided latch as the sequencer does. The latch
       now decides at about 95 uA, the read current at typical rose from 467 to 698 uA (limit
       900 uA), and the first bit takes 95.1 ns in place of 94.2 ns at ss, -40 C.
     - trip rows with 30 samples at every corner, the stretch row, the tightened row
       mirror_ratio_mismatch (4.5 %), ``make trip200`` and ``make sigma-split`` outside CI.
   * - 21
     - A latch still deciding at the capture left a trip sample without a figure
       (tt_125C_1v80_rhigh, sample 15, 1:1 mirror): both outputs were below half the supply
       with the two currents under 0.1 % apart.
     - Moderate
     - The trip bench decides each bisection step on q alone at the capture, as the
       sequencer stores it, and prints the number of undecided steps. A sample whose end points
       read wrong or whose two outputs both rose is still refused.
     - trip rows, undecided_steps in each sample's log.
   * - 22
     - The model's sigma was about half the whole path's variance (1.77 to 2.44 % against
       2.56 to 3.36 %). It added the mirror's ratio and keep-alive terms as independent,
       although both come from the same threshold mismatch (correlation 0.92 at typical), and
       took the latch offset with ideal sources on 100 fF.
     - Moderate
     - The parameter file carries the mirror terms' correlation, and the latch copies are fed
       through the output conductance, capacitance and coupling measured on the nominal mirror.
     - model tests of the correlation and of the stand-in mirror's admittance, rows
       model_agreement, model_trip_low and model_trip_high at every corner.
   * - 23
     - The specification asks for two planted circuit faults, and since clamp_pair was drawn
       the bleed fault is a layout slip, so only the replica switch fault was a circuit slip.
     - Moderate
     - A second circuit fault draws and netlists the OTA's Miller capacitor 4 um long in
       place of 14 um, so LVS still matches and the phase margin falls below 50 degrees.
     - signoff's fault check, row phase_margin.
   * - 24
     - The planted faults took about 10 of the 25 minutes of CI, because the bleed fault
       reran the 16-bit readout at five corners and the replica fault the model bench at five
       corners, one after another.
     - Moderate
     - Each fault names the shortest row that catches it (the bleed fault the readout at
       typical alone), and the model bench runs in about 43 % of its former time.
     - signoff's fault check in every whole run; the CI time in the README.
   * - 25
     - A start that rises within two clock cycles of reset release is ignored unless it is
       still high at the third edge, because reset is released through two flops, and the
       datasheet did not say so.
     - Minor
     - The sequencer's timing in the datasheet says when start is first sampled.
     - two cases of the sequencer bench: a start pulse over the first two edges after
       release is ignored, and one still high at the third edge begins a complete read.
   * - 26
     - With 125/1 mirror units the latch inputs carry twice the capacitance, and near the
       trip the latch is still deciding at the capture. At ss, 1.62 V, 125 C every fuse from
       2.875 to 2.965 kOhm reads 0 undecided, so the trip there is 2.966 kOhm against about
       2.87 kOhm for the balance of the currents.
     - Minor
     - A cascode at each latch input keeps the mirror's 370 fF off the latch nodes, so they
       reach the pair's threshold and regenerate within a few ns. A fuse 0.5 % from the
       balance decides 1.3 to 4.3 ns after the strobe at the five corners of culfuse.toml,
       and in 2.4 and 4.7 ns at the two other crossings.
     - row latch_decision at every corner, ``make crossings`` (decide), and undecided_steps
       in the trip logs.
   * - 27
     - The read current follows the fuse with no bound, and a short fires the latch before
       its strobe. The idd bench with fuse 0 at 200 Ohm drew 1.75 mA at tt and 2.04 mA at
       ff, 1.98 V, -40 C, and 4.0 and 6.5 mA with a short. On a short at ss, 1.62 V, 125 C
       ofuse rose to 1.45 V during sense and qb rose 38 ns before the strobe.
     - Serious
     - A current limit (cell limit) copies the fuse diode at about 1/100 against an 8 uA
       sink, and the excess pulls vg down. A bound on vg alone fails because the clamp's
       drive grows as bl falls, and a series limiter raises sref through the shared gate. A
       short now draws 1.84 to 2.31 mA at the five corners.
     - rows read_current_short and outputs_before_strobe at every corner, and the short bench
       in ``make crossings``.
   * - 28
     - The limit alone leaves the latch's reset devices too weak at ss, 125 C. At 1:1 a
       200 Ohm read already puts about 0.63 mA into the 3/0.15 reset device there, and any
       bound that clears 0.78 mA at ff, -40 C puts about 0.9 mA into it, near its saturation.
     - Serious
     - Reset devices of 8/0.15, which hold 1.35 mA (1.5 times the limit) at ss, 1.62 V,
       125 C, behind the input cascodes.
     - row outputs_before_strobe with a short, 100 Ohm, 5 kOhm and an open fuse held 300 ns
       before the strobe, at every corner and in ``make crossings`` at ss, 1.62 V, 125 C.
   * - 29
     - The sequencer stored q alone at the capture, so a latch still undecided there was
       stored as a silent 0. A read_error flag sampled by flops of its own could also see a
       late q edge differently from the shadow bit, and report a good read of a bit stored
       as 0.
     - Moderate
     - q and qb are captured once, into one two-bit register, and the shadow bit and
       read_error are derived from it on the next edge. read_error rises when the captured
       pair is equal and holds until the next start, and reset clears it.
     - the sequencer bench with undecided and faulty latches and with q edges just before,
       just after and on the capture edge, the planted faults that take read_error from the
       live outputs and that let it fall (row sequencer_bench), row readout_flag at every
       corner, and rows read_error_starved, read_error_normal and read_error_bits at typical.
   * - 30
     - In the 64-bit bank the misread rate was stated for programmed bits only. With the OR
       of two twins a 0 bit misreads if either twin reads 1, about twice a single fuse's
       rate, and a 1 bit only if both read 0.
     - Moderate
     - The model gives the misread rate of a 0 bit, 1 - (1 - q_a)(1 - q_b), and of a 1 bit,
       p_a p_b, beside a single fuse's, and the datasheet's bank section lists them at every
       corner.
     - tests of both formulas in tests/test_model.py, and the bank model bench at every corner
       of signoff/culfuse64.toml.
   * - 31
     - With the latch nodes behind cascodes both nodes rise from vss in under 1 ns after the
       strobe, faster than the low detectors fall. q and qb both pulsed to 1.3 to 1.8 V for
       about 0.3 ns at tt, and a capture there would have raised read_error on a good bit.
     - Serious
     - hold follows reset at once and falls only after a weak 0.42/1 pull-up, and q and qb
       are NOR gates with hold, so the outputs are armed about 1 ns after the strobe.
     - row latch_decision, whose figure counts a wrong output above half vdd as a failed
       read, and row outputs_before_strobe.
   * - 32
     - The first limit, a sense current compared with a sink and mirrored onto vg, relaxed at
       about 70 MHz on a short at ff, -40 C and at ss, -40 C: the sense node fell to vss each
       time the current dipped under the limit, and vg swung 0.79 to 0.98 V at ff, -40 C.
     - Serious
     - A 50 fF capacitor from vg to the sense node splits the poles of the limiting loop.
       The short and 100 Ohm reads settle within 30 ns.
     - row limit_settling (ripple of the fuse current) with a short and 100 Ohm at every
       corner, and the short bench in ``make crossings``.
   * - 33
     - ``make read``, the README's first command, failed on a fresh clone because it built
       the co-simulation but not the layout.
     - Minor
     - The target builds the layout too, and ``.ci/run`` runs it first on its clean clone.
     - ``.ci/run``.
   * - 34
     - The datasheet gave the sequencer's timing in 100 MHz clock cycles only, no limits for
       the pins, and a sentence on the model's sigma that the pending list contradicted.
     - Minor
     - Sections on the analog timing in ns, the pin limits and the known limitations; every
       sentence on the model's sigma gives the figures measured.
     - the datasheet.
   * - 35
     - At ss, 1.62 V, -40 C an open fuse read first after en put q up 10.55 ns after the
       strobe once the mux and the latch were drawn, past the capture at 10 ns, so a blown
       first fuse would have read with read_error high. The reference mirror's diode gate
       (about 8 pF) starts at vdd and reaches its level only about 60 ns after sense.
     - Serious
     - The sequencer gives the first bit after en 9 cycles from sense to strobe
       (FIRST_SETTLE), and q rises 4.7 ns after that strobe. The first bit reads in 122 to
       125 ns, inside 200 ns and over the 100 ns stretch row.
     - rows fuse_voltage_open_first at every corner and macro_fuse_voltage_open_first on
       the extracted macro, both of which give no figure unless the open fuse read 1, and
       the sequencer bench's timing checks.
   * - 36
     - The open_first deck named its measure after its figure, so ngspice printed the peak
       voltage even when the open fuse did not read 1, and the row passed on a wrong read.
     - Moderate
     - The deck measures the peak under another name and prints the figure only after a
       right read; the macro's deck does the same.
     - stand-in tests that an undecided first fuse prints no figure, for open_first and
       macro_fuse.
   * - 37
     - bitread and decide read the latch's reset device currents with device probes, which
       an extracted latch, whose devices are renumbered, cannot answer.
     - Moderate
     - The benches read a copy of the macro with an ammeter in each latch input, and the
       estimated wire loads moved into the same copy.
     - a test that keeps the copy's blocks equal to the macro's schematic, and the
       stand-in tests of bitread and decide.
   * - 38
     - Two wire-load estimates were under the wiring of the assembled macro: vg 25 fF
       against 33.6 fF and nbias 15 fF against 26.5 fF.
     - Moderate
     - Raised to 40 and 30 fF, and every read path row rerun with them.
     - tests/test_wire_loads.py, which extracts the macro and its blocks and compares every
       estimate with its net's wiring.
   * - 39
     - The four core cells keep their pins inside the cell, and the mirror's drain and
       output tracks end under a vdd strap that closes the row, so a strap drawn to the
       edge shorted them to vdd.
     - Minor
     - The macro takes such pins up to metal3 or metal4 where they lie, and only the new
       cells bring theirs to the edge.
     - DRC and LVS of the macro, and the planted fault macro_dref_open in the core
       configuration.
   * - 40
     - The bank's trip rows, 30 samples at five corners, would have doubled the trip's share of
       CI: one sample read twelve fuses of 152 ns with a 0.5 ns step and took 21 to 27 s, and
       the two configurations' 303 samples alone would have taken about 120 min of CPU against
       the 150 min that a 2-core machine gives CI.
     - Moderate
     - The trip search estimates the balance of the leg currents from the end reads and one
       more read, and bisects 2.5 % of that estimate, widening a side that it never read. A
       sample reads seven fuses with a 2 ns step and stops at 7.5 Ohm, and with eight reads its
       trip moved by 0.18 % at most against the ten-step bisection over eight samples at
       ss_n40C_1v62.
     - stand-in tests of the estimate, of its widening and of the plain bisection; the CI
       times in the README.
   * - 41
     - The 1 bit's misread rate p_a p_b treats the twins as independent, while both are read
       through the same path, whose mismatch moves both trips together on one die.
     - Minor
     - The model keeps the plan's formula for each bit value, and the datasheet states that
       the 1 bit's rate is a lower bound for that reason.
     - the datasheet's bank section.
   * - 42
     - Behind the two-level mux the first bit after en read in 121.8 to 124.8 ns with the
       16-bit macro's 90 ns from sense to strobe, over the bank's 100 ns row, and with 60 ns
       an open first fuse at ss, 1.62 V, -40 C decided 11.3 ns after the strobe, past the
       capture. Both mirror diode gates start at vdd.
     - Serious
     - A prebias cell at the bank's top level sinks each diode gate to vss through 6 kOhm
       during the wake, until the first sense, and the bank's sequencer strobes the first
       fuse 6 cycles after sense. No block of the 16-bit macro changed.
     - rows bank_read_time at 1 and 5 kOhm and bank_readout, bank_read_error and
       bank_fuse_voltage on the first 16 reads, whose first fuse is open, at every corner.
   * - 43
     - In DC the off local switches held an unselected group node within 0.5 mV of vss even
       without its hold device, so a DC check could not tell a missing hold.
     - Minor
     - The mux cell bench steps the address back from a group whose fuses are open: without
       the hold the deselected node stays at 172.5 mV, with it at 5 uV.
     - row bank_group_hold at every corner.
   * - 44
     - A falling switch gate left open and high fuse pins 0.3 V below vss, and the benches
       took positive peaks only.
     - Serious
     - A 1/0.15 pull-down on every fuse pin, gated from its switch's NAND; magnitudes
       measured.
     - every fuse voltage row.
