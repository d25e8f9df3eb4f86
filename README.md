# culfuse

culfuse is the read path of a 16-bit one-time-programmable fuse bank on SKY130, read at
every power-up of a CMOS image sensor that keeps its defect map, column offsets and die
ID there. A fuse at or below 1 kOhm reads 0 and a fuse at or above 5 kOhm reads 1, from
1.62 to 1.98 V and from -40 to 125 C. The selected fuse is held at a 0.2 V read reference
by an OTA and an NMOS clamp, and its current is compared with that of a 2.4 kOhm
res_high_po reference leg behind a replica switch and a replica clamp on the same gate.
At the trip point both legs carry the same current, so switch resistance and clamp drop
cancel to first order. Both currents are mirrored at 1:4 into a current-input latch.
A SystemVerilog sequencer steps the 16 fuses, strobes the latch, fills a shadow register
and powers the path down.

```
 vdd ──┬──────────────── mirror (4:1 fuse side, 4:1 reference side) ──────────────┐
       │ dfuse                 dref │            ofuse │                 │ oref     │
   clamp_pair (fuse clamp)  (replica clamp)          latch (strobe) ── q, qb ── sequencer ── shadow[15:0]
       │ bl         vg ─┬─ shared gate │                                  │ en sense addr strobe
  ota (fb = bl, ref = vref, out = vg)  │ sref
       │ bl                        mux replica switch ── rtop ── ref_res ── vss
  mux 16:1 (decoder, 16 switches) ── fuse0 … fuse15 ── fuses ── vss
```

## Results

RESULTS_TABLE

## Using it

You need ngspice 45 with its XSPICE code models, Icarus Verilog 13, Python 3 with numpy,
scipy and pytest, the sky130A PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under
`$FLOW_HOME` for the sequencer's flow, and `signoff`, the project's sign-off tool.
Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`.

Read the 16 fuses of the readout bench at the typical corner and print each bit against
its fuse:

    make read

Build everything and run the tests (this is what `.ci/run` calls before `signoff run`):

    make test

The co-simulation build refuses a project path with capital letters, because ngspice
lowercases the path that it hands to Icarus.

## Files

| Folder | Contents |
|---|---|
| cells | One SPICE subcircuit a block, and `culfuse.spice`, the top level with estimated wire loads. `mux.spice` is typed out by `mux_gen.py` beside it |
| benches | ngspice decks of the sign-off benches and the shared bench rig |
| rtl | The sequencer and its co-simulation wrapper |
| tests | pytest tests of the bench measurements, the sequencer's Icarus bench and its planted faults |
| flow | The stock OpenROAD flow for the sequencer on sky130hd |
| scripts | The gm/ID sweep, the co-simulation build and standalone deck runs |
| signoff | The sign-off configuration, the locked limits and the pending list |
| doc | The design review, the design notes |

## Run times

RUN_TIMES
