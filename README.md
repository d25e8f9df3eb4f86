# culfuse

culfuse is the read path of a 16-bit one-time-programmable fuse bank on SKY130, read at
every power-up of a CMOS image sensor that keeps its defect map, column offsets and die
ID there. A fuse at or below 1 kOhm reads 0 and a fuse at or above 5 kOhm reads 1, from
1.62 to 1.98 V and from -40 to 125 C. The selected fuse is held at a 0.2 V read reference
by an OTA and an NMOS clamp, and its current is compared with that of a 2.4 kOhm
res_high_po reference leg behind a replica switch and a replica clamp on the same gate.
At the trip point both legs carry the same current, so switch resistance and clamp drop
cancel to first order. Both currents are mirrored at 1:1 into a current-input latch with
cascoded inputs, which resolves a fuse 0.5 % from the balance within 7.3 ns of its strobe
at the five corners of the sign-off run in the CI run of 8a37425 (row latch_decision).
A current limit copies the fuse leg's diode and pulls the clamp gate down above about
0.9 mA, so an unprogrammed or shorted fuse draws at most 2.5 mA once the limit has settled
and leaves both latch outputs low until the strobe. At the start of each read of a short
the supply current passes 2.5 mA for some nanoseconds before the limit takes hold.
A SystemVerilog sequencer steps the 16 fuses, strobes the latch, fills a shadow register
and powers the path down, and it raises read_error when a bit's q and qb are equal at the
capture. Every block of the read path (ota, clamp_pair, mirror, ref_res, mux, latch and
the current limit) is drawn in Magic from the kit's device generators, and every bench
simulates their extracted netlists, with an estimated wire load on each net between the
blocks. The macro is assembled from the drawn blocks and read whole on its own
extraction.

```
 vdd ──┬──────────────── mirror (1:1 fuse side, 1:1 reference side) ──────────────┐
       │ dfuse                 dref │            ofuse │                 │ oref     │
   clamp_pair (fuse clamp)  (replica clamp)          latch (strobe) ── q, qb ── sequencer ── shadow[15:0]
       │ bl         vg ─┬─ shared gate │                                  │ en sense addr strobe
  ota (fb = bl, ref = vref, out = vg)  │ sref
       │ bl                        mux replica switch ── rtop ── ref_res ── vss
  mux 16:1 (decoder, 16 switches) ── fuse0 … fuse15 ── fuses ── vss
```

A 64-bit bank, culfuse64, reads 128 fuses in redundant pairs through the same drawn
blocks behind a two-level mux of eight groups of 16 fuses. A bit reads 1 if either of its
twins reads 1, so a fuse that failed to blow is covered by its twin in another group. Its
sequencer, culfuse64_seq, fills a 64-bit shadow register with the OR of each pair and
reports the first pair whose twins disagree (pair_mismatch and mismatch_index), so that a
test program can find a fuse that did not blow. A prebias cell at the bank's top level
brings the mirror diodes near their level during the wake, so the bank's first bit reads
within 100 ns of en.

The [datasheet](doc/datasheet.md) gives every row at each corner, the pins and timing
of both sequencers, the power-down state, the trip model, the noise estimate and the
misread rates of a fuse and of a bank bit.

## Results

The first table is the `spec/table.md` of `signoff run signoff/culfuse.toml` in the
`.ci/run` on a fresh clone of commit 8a37425 (2026-12-27), whose verdict was SIGNOFF PASS.
Its analog figures come from the extracted netlists of all seven drawn blocks, joined by
the macro's schematic with an estimated wire load on each net between them, and only the
kit's inverters of the bench are simulated from their schematics, which is why signoff
marks the rows "on the schematic". The schematic phase-margin row holds the clamp loop on
its schematic on purpose. The rows without corners of their own run at the three main
corners and at two crossings, typical process at 1.8 V with the resistor corner high at
125 C and low at -40 C. The trip rows are the mean and 3 sigma of 30 fixed-seed mismatch
samples. The model rows come from the model bench, which takes the trip model's parameters
from block runs at each corner and compares the model with a nominal bisection of the
whole path. Its trip window rows use the model's own sigma (design notes, "Model sigma
after the latch change"). Every fuse voltage row takes the largest magnitude of either
sign on any fuse pin over the whole run, power-down included. The project's row
fuse_voltage_margin holds every fuse within 0.25 V of vss, 50 mV inside the
specification's limit, with a readout pattern that reads a shorted fuse just before an
open fuse and just before a 50 kOhm fuse, and an unprogrammed 100 Ohm fuse just before a
blown one. The rows on the read current limit hold a settled short at 2.5 mA, the fuse
current free of ripple and q and qb low until the strobe, and the latch decision row holds
a fuse 0.5 % from the balance of the currents to its capture. The first bit after en
settles 90 ns from sense to strobe, so it reads in 122 to 125 ns, inside the 200 ns row
and over the 100 ns stretch row (design notes, "Open first bit decides late at slow and
cold").

All seven planted faults of this configuration were caught, each by the shortest row that
catches it: a layout slip that leaves the bleed switches' gate contacts out of clamp_pair
(readout at typical), an OTA whose Miller capacitor is drawn and netlisted 4 um long in
place of 14 um (phase_margin), and five sequencer bugs (sequencer rows), two of which take
read_error from the live outputs and let it fall after a bad bit.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Trip resistance, mean and 3 sigma of mismatch | at least 1.7, at most 3.5 | 2.0701 | kOhm | ff_125C_1v98, 3sigma of 30 samples | 2.0701 | 2.7887 | met on the schematic |
| Trip resistance, mean and 3 sigma of mismatch (stretch) | at least 2, at most 3 | 2.0701 | kOhm | ff_125C_1v98, 3sigma of 30 samples | 2.0701 | 2.7887 | met on the schematic (stretch) |
| Voltage across any fuse during a 16-bit read, overshoot included | at most 0.3 | 0.22345 | V | ff_125C_1v98 | 0.20138 | 0.22345 | met on the schematic |
| Clamp-loop phase margin, fuse 200 Ohm to 50 kOhm | at least 50 | 74.655 | deg | ff_125C_1v98 rfuse=50000 | 74.655 | 95.189 | met on the schematic |
| Clamp-loop phase margin on the schematic, fuse 200 Ohm to 50 kOhm | at least 50 | 72.919 | deg | ff_125C_1v98 rfuse=50000 | 72.919 | 92.07 | met on the schematic |
| One bit read, enable to latched output, fuse at 1 kOhm and 5 kOhm | at most 200 | 124.75 | ns | ss_n40C_1v62 rfuse=5000 | 121.8 | 124.75 | met on the schematic |
| One bit read, enable to latched output (stretch) | at most 100 | 124.75 | ns | ss_n40C_1v62 rfuse=5000 | 121.8 | 124.75 | missed on the schematic (stretch) |
| Bits misread in a 16-bit sequence with the sequencer acting, typical corner | at most 0 | 0 |  | tt_27C_1v80 | 0 | 0 | met on the schematic |
| Bits misread in a 16-bit sequence with the sequencer acting | at most 0 | 0 |  | tt_27C_1v80 | 0 | 0 | met on the schematic |
| Supply current during read, 1 kOhm fuse selected | at most 900 | 691.5 | uA | tt_27C_1v80 | 691.5 | 691.5 | met on the schematic |
| Supply current of the analog path in power-down | at most 5 | 0.036893 | uA | ff_125C_1v98 | 0.036893 | 0.036893 | met on the schematic |
| Model trip resistance against the transistors | at most 10 | 0.1306 | % | ss_n40C_1v62 | 0.0383 | 0.1306 | met |
| Sequencer self-checking bench failures | at most 0 | 0 |  | tt_27C_1v80 | 0 | 0 | met |
| Sequencer outputs unknown after reset | at most 0 | 0 |  | tt_27C_1v80 | 0 | 0 | met |
| Sequencer routed with the stock flow, DRC and antenna violations | at most 0 | 0 |  | tt_27C_1v80 | 0 | 0 | met |
| Worst setup slack at slow and fast corners, 5% derate | at least 0 | 4.915 | ns | tt_27C_1v80 | 4.915 | 4.915 | met |
| Worst hold slack at slow and fast corners, 5% derate | at least 0 | 0.159 | ns | tt_27C_1v80 | 0.159 | 0.159 | met |
| Sequencer clock period that the slack is timed at | at most 10 | 10 | ns | tt_27C_1v80 | 10 | 10 | met |
| On-chip variation derate used for the slack | at least 5 | 5 | % | tt_27C_1v80 | 5 | 5 | met |
| Second bisection of the same mismatch sample against the first | at most 0.1 | 0 | % | tt_27C_1v80 passes=2 sample 1 | 0 | 0 | met on the schematic |
| Voltage across an open fuse read first after en, overshoot included | at most 0.3 | 0.22349 | V | ff_125C_1v98 | 0.20084 | 0.22349 | met on the schematic |
| Voltage across any fuse during a 16-bit read, overshoot included, with 50 mV of margin | at most 0.25 | 0.22345 | V | ff_125C_1v98 | 0.20138 | 0.22345 | met on the schematic |
| Sequencer read_error at the end of the readout, 1 if high | at most 0 | 0 |  | tt_27C_1v80 | 0 | 0 | met on the schematic |
| Sequencer read_error after a read with no bias current, 1 if high | at least 1, at most 1 | 1 |  | tt_27C_1v80 | 1 | 1 | met on the schematic |
| Sequencer read_error after a normal read that follows a starved one, 1 if high | at least 0, at most 0 | 0 |  | tt_27C_1v80 | 0 | 0 | met on the schematic |
| Bits misread in the normal read that follows a starved one | at most 0 | 0 |  | tt_27C_1v80 | 0 | 0 | met on the schematic |
| Supply current during read, shorted fuse selected | at most 2500 | 2306.3 | uA | ff_125C_1v98 rfuse=0.001 | 1832.8 | 2306.3 | met on the schematic |
| Ripple of the fuse current in the read current limit, peak to peak over the last 140 ns of sense | at most 1 | 0.77113 | % | tt_125C_1v80_rhigh rfuse=100 | 0.00096479 | 0.77113 | met on the schematic |
| Higher of q and qb before the strobe, as a share of vdd | at most 10 | 0.0025346 | % | tt_125C_1v80_rhigh rfuse=0.001 | 0.00094947 | 0.0025346 | met on the schematic |
| Strobe to the right latch output at half vdd, fuse 0.5 % either side of the balance | at most 10 | 7.2931 | ns | tt_125C_1v80_rhigh | 2.8669 | 7.2931 | met on the schematic |
| Trip resistance at the resistor and temperature crossings, mean and 3 sigma of mismatch | at least 1.7, at most 3.5 | 1.9029 | kOhm | tt_n40C_1v80_rlow, 3sigma of 30 samples | 1.9029 | 2.9782 | met on the schematic |
| Model trip resistance, mean less 3 sigma of block mismatch | at least 1.7 | 1.9177 | kOhm | tt_n40C_1v80_rlow | 1.9177 | 2.7371 | met |
| Model trip resistance, mean plus 3 sigma of block mismatch | at most 3.5 | 2.9743 | kOhm | tt_125C_1v80_rhigh | 2.0997 | 2.9743 | met |

The second table is that of `signoff run signoff/core.toml` in the same CI run, whose
verdict was SIGNOFF PASS. Each drawn cell and
the assembled macro have no DRC error and match their schematics, each cell is held to its
own rows on its extracted netlist, and the whole extracted macro to its read time and fuse
voltages. Its three planted faults were caught: a dummy of the clamp row left floating and
the macro's dref strap without its landing via (both by LVS), and a mux whose replica switch
takes the decoder's NMOS width (mux_replica_mean).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA open-loop DC gain at the read operating point | at least 60 | 62.281 | dB | ff_125C_1v98 | 62.281 | 64.77 | met |
| Clamp pair bl to sref offset at 90 uA a leg, 3 sigma of mismatch | at least -3, at most 3 | 2.2185 | mV | ss_n40C_1v62, 3sigma of 30 samples | -2.2051 | 2.2185 | met |
| Reference resistance at the read current | at least 1.9, at most 3.2 | 2.1658 | kOhm | ff_125C_1v98 | 2.1658 | 2.6529 | met |
| Fuse to reference mirror ratio error at the trip current, mean and 3 sigma of mismatch | at least -4.5, at most 4.5 | -3.1666 | % | ss_n40C_1v62, 3sigma of 30 samples | -3.1666 | 3.1453 | met |
| Fuse to reference mirror ratio error at the trip current, mean of mismatch | at least -1.5, at most 1.5 | -0.01066 | % | ss_n40C_1v62, mean of 30 samples | -0.01066 | -0.0056141 | met (stretch) |
| Replica switch resistance less the selected switch's at the trip current, mean and 3 sigma of mismatch | at least -13, at most 13 | -3.0575 | Ohm | ss_n40C_1v62 address=15, 3sigma of 30 samples | -3.0575 | 2.5469 | met |
| Replica switch resistance less the selected switch's at the trip current, mean of mismatch | at least -4.3, at most 4.3 | -0.40256 | Ohm | ss_n40C_1v62 address=0, mean of 30 samples | -0.40256 | -0.19302 | met |
| Latch input offset current at the trip current, mean and 3 sigma of mismatch | at least -2.3, at most 2.3 | 1.5233 | uA | ff_125C_1v98, 3sigma of 30 samples | -1.3659 | 1.5233 | met |
| One bit read on the extracted macro, enable to latched output, fuse at 1 kOhm and 5 kOhm | at most 200 | 124.86 | ns | ss_n40C_1v62 rfuse=5000 | 121.85 | 124.86 | met |
| One bit read on the extracted macro, enable to latched output (stretch) | at most 100 | 124.86 | ns | ss_n40C_1v62 rfuse=5000 | 121.85 | 124.86 | missed (stretch) |
| Voltage across an open fuse read first after en on the extracted macro | at most 0.3 | 0.22595 | V | ff_125C_1v98 | 0.19965 | 0.22595 | met |
| Voltage across an open fuse read just after a shorted one on the extracted macro | at most 0.25 | 0.22647 | V | ff_125C_1v98 | 0.19936 | 0.22647 | met |

The third table is that of `signoff run signoff/culfuse64.toml`, the 64-bit bank, from
the same CI run, whose verdict was SIGNOFF PASS. Its rows are the project's own, held to the specification's limits. The
bank's blocks are those of the macro, extracted, and mux64 and the prebias cell are
simulated from their schematics. The bank read row reads the first 16 fuses with the
bank's sequencer acting: they cross every group boundary, start with an open fuse, read a
short just before an open fuse in another group as the twins of bit 3, and leave
pair_mismatch high at index 3 with read_error low. Its two planted faults, pair_mismatch
taken from the live q and mismatch_index overwritten by a later pair, were caught by the
bank sequencer's bench.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bank trip resistance, mean and 3 sigma of mismatch | at least 1.7, at most 3.5 | 1.9042 | kOhm | tt_n40C_1v80_rlow, 3sigma of 30 samples | 1.9042 | 3.0291 | met on the schematic |
| Bank trip resistance, mean and 3 sigma of mismatch (stretch) | at least 2, at most 3 | 2.0519 | kOhm | ff_125C_1v98, 3sigma of 30 samples | 2.0519 | 2.8212 | met on the schematic (stretch) |
| Voltage across any fuse during the bank's first 16 reads, a short before an open fuse in another group included | at most 0.25 | 0.22951 | V | ff_125C_1v98 | 0.20128 | 0.22951 | met on the schematic |
| Bits misread in the bank's first 16 reads with its sequencer acting | at most 0 | 0 |  | tt_27C_1v80 | 0 | 0 | met on the schematic |
| Bank pair_mismatch after the first 16 reads, whose bit 3 has a short and an open twin, 1 if high | at least 1, at most 1 | 1 |  | tt_27C_1v80 | 1 | 1 | met on the schematic |
| Index of the first disagreeing pair that the bank's sequencer reports | at least 3, at most 3 | 3 |  | tt_27C_1v80 | 3 | 3 | met on the schematic |
| Bank read_error after the first 16 reads, 1 if high | at most 0 | 0 |  | tt_27C_1v80 | 0 | 0 | met on the schematic |
| Bank sequencer self-checking bench failures, whole 64-bit reads | at most 0 | 0 |  | tt_27C_1v80 | 0 | 0 | met |
| Bank sequencer outputs unknown after reset | at most 0 | 0 |  | tt_27C_1v80 | 0 | 0 | met |
| Bank sequencer routed with the stock flow, DRC and antenna violations | at most 0 | 0 |  | tt_27C_1v80 | 0 | 0 | met |
| Worst setup slack of the bank sequencer at slow and fast corners, 5% derate | at least 0 | 2.991 | ns | tt_27C_1v80 | 2.991 | 2.991 | met |
| Worst hold slack of the bank sequencer at slow and fast corners, 5% derate | at least 0 | 0.131 | ns | tt_27C_1v80 | 0.131 | 0.131 | met |
| Bank sequencer clock period that the slack is timed at | at most 10 | 10 | ns | tt_27C_1v80 | 10 | 10 | met |
| On-chip variation derate used for the bank sequencer's slack | at least 5 | 5 | % | tt_27C_1v80 | 5 | 5 | met |
| Model trip resistance against the bank's whole path | at most 10 | 0.1741 | % | tt_n40C_1v80_rlow | 0.04 | 0.1741 | met on the schematic |
| Bank model trip resistance, mean less 3 sigma of block mismatch | at least 1.7 | 1.9141 | kOhm | tt_n40C_1v80_rlow | 1.9141 | 2.7309 | met on the schematic |
| Bank model trip resistance, mean plus 3 sigma of block mismatch | at most 3.5 | 2.98 | kOhm | tt_125C_1v80_rhigh | 2.1031 | 2.98 | met on the schematic |
| Replica pair resistance less the selected pair's at the trip current | at least -4.3, at most 4.3 | 0.00022477 | Ohm | ff_125C_1v98 address=0 | 2.1685e-06 | 0.00022477 | met on the schematic |
| Highest unselected group node, 10 to 40 ns after its group was deselected | at most 1 | 0.012148 | mV | ff_125C_1v98 address=127 | 0.0014997 | 0.012148 | met on the schematic |
| Clamp-loop phase margin behind the two-level mux, fuse 200 Ohm to 50 kOhm | at least 50 | 69.57 | deg | ff_125C_1v98 rfuse=50000 | 69.57 | 93.547 | met on the schematic |
| First bit read after power-up, enable to latched output, fuse at 1 kOhm and 5 kOhm | at most 100 | 94.752 | ns | ss_n40C_1v62 rfuse=5000 | 91.796 | 94.752 | met on the schematic |
| Supply current during read, 1 kOhm fuse selected | at most 900 | 653.98 | uA | tt_27C_1v80 | 653.98 | 653.98 | met on the schematic |
| Supply current during read, shorted fuse selected | at most 2500 | 2193.4 | uA | ff_125C_1v98 rfuse=0.001 | 1862.9 | 2193.4 | met on the schematic |
| Ripple of the fuse current in the read current limit, peak to peak over the last 140 ns of sense | at most 1 | 0.34328 | % | tt_125C_1v80_rhigh rfuse=0.001 | 0.00012934 | 0.34328 | met on the schematic |
| Higher of q and qb before the strobe, as a share of vdd | at most 10 | 0.0028049 | % | tt_125C_1v80_rhigh rfuse=0.001 | 0.001049 | 0.0028049 | met on the schematic |
| Supply current of the bank's analog path in power-down | at most 5 | 0.041286 | uA | ff_125C_1v98 | 0.041286 | 0.041286 | met on the schematic |

The macro, 170.68 by 188.0 um, with the mux and its fuse pins along the south edge and
every other pin on the north edge (datasheet, "Layout and views"):

![culfuse macro](doc/layout_culfuse.png)

![OTA](doc/layout_ota.png) ![clamp pair](doc/layout_clamp_pair.png)
![mirror](doc/layout_mirror.png) ![reference resistor](doc/layout_ref_res.png)
![mux](doc/layout_mux.png) ![latch](doc/layout_latch.png) ![current limit](doc/layout_limit.png)

## Using it

You need the tools below. The figures in this README and the datasheet were made with
these versions, and another version of ngspice, of the co-simulation library or of the PDK
can move them.

| Tool | Version |
|---|---|
| signoff, the project's sign-off tool | 1.6c |
| ngspice, with KLU, its XSPICE code models and its Icarus co-simulation library (ivlng.so and ivlng.vpi) | 45 |
| Icarus Verilog | 13.0 |
| Magic, for the layout | 8.3.629 |
| sky130A PDK under `$PDK_ROOT` | built by open_pdks 1.0.493, sky130_fd_pr afc63d2 |
| OpenROAD-flow-scripts under `$FLOW_HOME`, for the sequencer's flow | OpenROAD 26Q2 |
| Python 3 with numpy, scipy, pytest and matplotlib, and the klayout module for the layout pictures | 3.11 |

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`.

Read the 16 fuses of the readout bench at the typical corner and print each bit against
its fuse. On a fresh clone the target builds the co-simulation and the layout first. It
took 2.2 min on a fresh clone of an earlier commit, whose mux, latch and limit were still
simulated from their schematics:

    make read

Build everything and run the tests (this is what `.ci/run` calls before `signoff run`):

    make test

Run the trip model bench at one corner. It writes the model's parameter file into its
run folder, and `model/report.py` prints the model's figures and worst cases over the
parameter files of several corners:

    signoff sim signoff/culfuse.toml model --corner tt_27C_1v80 --samples 0
    python3 model/report.py build/signoff/culfuse/spec/model/*/parameters.toml

`make layout` draws every block into `build/gds`, one GDS a cell, then assembles the
macro into `build/gds/culfuse.gds` and writes its LEF to `build/lef/culfuse.lef`.
`signoff run signoff/core.toml` checks the DRC, LVS and extraction of each cell and of
the macro, holds each drawn cell to its own rows, and reads the whole extracted macro. `make plots` draws the datasheet's plots into doc from the last
whole `signoff run signoff/culfuse.toml` and from runs of its bitread, loop and short
benches (the read current against the fuse), and
`scripts/datasheet_tables.py` prints the datasheet's tables from the same run. `make
pictures` renders the layout pictures in doc from the GDS.

Read all 64 bits of the bank on transistors at the typical corner, with its sequencer in
co-simulation, and print each bit and the pair flags. It is kept outside CI, and it took
about 21 min of one thread at 9ab81bc (design notes, "Whole 64-bit read on transistors"):

    make bank-read

Three longer runs are kept outside CI, and their results are in the design notes: `make
crossings` runs the shortest bench of each block at the four crossings of the supply,
temperature and resistor ranges, `make trip200` bisects the trip of 200 mismatch samples
at each main corner, and `make sigma-split` runs 200 mismatch samples of each block
alone. Each takes `JOBS` cores (default 4). Two design benches run through
`benches/design.toml`: `make step` steps sense on the clamp loop at `CORNER` with a fuse
of `RFUSE`, and `make gmid` writes the gm/ID table of both devices at the typical corner
to `build/gmid/table.md`.

The co-simulation build refuses a project path with capital letters, because ngspice
lowercases the path that it hands to Icarus.

## Files

| Folder | Contents |
|---|---|
| cells | One SPICE subcircuit a block (`limit.spice` is the read current limit, `prebias.spice` the bank's first-read prebias), `culfuse.spice`, the macro's top level, and `culfuse64.spice`, the bank's, each of which holds its blocks only. `mux.spice` and the bank's `mux64.spice` are typed out by `mux_gen.py` and `mux64_gen.py` beside them |
| benches | ngspice decks of the sign-off benches, the shared bench rig, the benches' copy of the macro with estimated wire loads and latch input ammeters (`culfuse_wired.spice`), the bank's decks and its copy with wire loads (`bank/`, `culfuse64_wired.spice`), the shared trip search (`trip_search.ctl`), the block decks of the model bench (`model/`), and the configurations of the runs outside CI (`crossings.toml`, `split.toml`, `trip200.toml`, `design.toml`) with their decks |
| model | The trip model (`trip.py`), its parameter files (`parameters.py`), the model bench (`bench.py`) and the report over corners (`report.py`) |
| layout | One Magic script a cell, `common.tcl` with the procedures that several cells share, `draw.tcl`, which draws the cells and writes their GDS, and `culfuse.tcl`, which places the drawn cells, straps them into the macro and writes its GDS and LEF |
| rtl | Both sequencers (`culfuse_seq.sv`, `culfuse64_seq.sv`), their co-simulation wrappers, and behavioural views of the macro and the bank (`culfuse_model.sv`, `culfuse64_model.sv`) for the logic simulation of a chip that uses them |
| tests | pytest tests of the model, of every measurement that the benches and scripts make (against stand-in cells of known behaviour), the sequencer's Icarus bench, and the planted faults; their inputs are in `cases` |
| flow | The stock OpenROAD flow for either sequencer on sky130hd (`run.py --design`) |
| scripts | The gm/ID sweep, the co-simulation build, the layout pictures, the datasheet's plots and tables, the comparison of the wire-load estimates with the extracted macro (`wire_loads.py`), and the fuse pattern of the bank's benches (`bank_pattern.py`) |
| signoff | The sign-off configurations (`culfuse.toml` for the read path, `core.toml` for the drawn cells and the assembled macro, `culfuse64.toml` for the bank), the locked limits and the pending list |
| doc | The datasheet, the design review, the design notes, the datasheet's plots and a picture of each drawn cell and of the macro |

## Run times

One trip sample reads seven fuses of 152 ns with a 2 ns output step: the two end points,
two estimates of the balance of the leg currents and three bisection steps (design
notes, "Trip search from the leg currents"). With eight running at once on the 8-core
machine, a sample took 9.7 to 12.8 s on average at the five corners of the 16-bit path and
18.2 to 35.4 s in the bank (CI run of 8a37425). The bank's netlist holds about 900 kit
devices, 129 of them the fuse pin pull-downs, and ngspice's subcircuit expansion grows
faster than the device count, so a bank run costs far more than a 16-bit one (design
notes, "Sign-off time with the bank"). The model bench took 60 s at tt_27C_1v80 on one
thread in an earlier run, a third of it in the whole-path trip (design notes, "Model bench
time").

`.ci/run` on a fresh clone of commit 8a37425, with an empty HOME and none of the project's
other processes running on the 8-core machine, ended with exit 0 in 35.8 min of wall time
and 191.8 min of user CPU time (`time bash .ci/run`). Both are over their aims, 30 min of
wall time and 150 min of CPU, and the overrun is listed in `signoff/pending` (ci_time). On
2 cores that CPU time would take about 96 min, inside the 120 min that CI allows but with
little to spare. The same benches took 44.6 min and 247.1 min of CPU on a fresh clone of
2d1ddc0, whose later commits changed only documents and a test, so the machine's speed
varies by a quarter or more between runs. The run ran its installs, `make read` first, `make test` (195 tests in
3.4 min), `signoff run signoff/core.toml` (SIGNOFF PASS, three planted faults in 1.8 min),
`signoff run signoff/culfuse.toml` (SIGNOFF PASS, seven planted faults in 2.3 min),
`signoff run signoff/culfuse64.toml` (SIGNOFF PASS, two planted faults in 0.7 min) and the
plots. The three tables are those above. Under the planted faults the Miller capacitor slip
took phase_margin to 22.5 deg (ff_125C_1v98, 50 kOhm), the bleed slip misread 3 bits of the
readout at typical, the replica switch slip took mux_replica_mean to 1761 Ohm
(ss_n40C_1v62, address 15), the floating clamp dummy and the macro's missing dref via
failed LVS, and the two bank sequencer slips failed 8817 and 16641 checks of its bench.
