# Design notes

Each failure met while building the read path is listed here with its cause and fix.
Figures of the read path name the bench or `signoff run` that made them. Figures of a
single block (latch, mirror, switch, OTA sizing steps) come from standalone block decks
that were run while sizing and are not kept in the project.

## Circuits

### Slew rate against crossover in the OTA
A plain differential pair has a slew rate over crossover of 4 pi / (gm/ID), so 30 V/us
at a 10 MHz crossover asks for gm/ID near 4. At ss, 1.62 V, -40 C the pair's sources
then rise into the tail's headroom. The tail is split in two with 12 kOhm of
res_high_po between the pair's sources, which sets the transconductance near 2/R
with no DC drop, and keeps the pair at gm/ID 15.

### bl overshoot at the start of a read
The first OTA let bl overshoot to 0.353 V with a 1 kOhm fuse at ss, -40 C. While vg
was parked, the first-stage output sat at vss, so vg rose freely on the second-stage
load until that output recovered. A source follower now holds the first-stage output
where the second stage carries 2 uA, so vg slews under Miller control from the start.
Tying the first-stage output to vg while parked was tried first and failed, because
the saturated first stage then pulled vg to vss.

### Second-stage load switch starved at slow corner
The power-down switch of the second-stage load sat on the drain side, where its
source was near 1.1 V at ss, 1.62 V, so it had little gate drive and dropped 84 mV.
It was moved to the source side, where its gate sees the full supply.

### Right-half-plane zero of the Miller compensation
With a 1.9 kOhm nulling resistor the zero stayed in the right half plane, and the
phase margin fell to 54.6 degrees at ff, 125 C with a 50 kOhm fuse. An 8 kOhm
resistor moves the zero into the left half plane, and the margin is now 74 degrees
or more at every corner and fuse (loop bench, whole `signoff run`).

### Open fuse overshoot at fast and hot
The first whole `signoff run` gave fuse_voltage 0.313 V at ff, 1.98 V, 125 C, on the
two 10 MOhm fuses of the readout pattern (limit 0.3 V). With an open fuse the clamp
carries only the bleed, 4 uA at first, but while vg slews it must also charge bl, about
25 uA. bl therefore lags vg by the extra Vgs of the clamp, and when bl reaches 0.2 V vg
is already about 70 mV past its final level. A sense-step deck of the clamp loop (as
`benches/step.sp`, with 50 fF on bl, vg, dfuse and dref) showed a 0.290 V peak with vg
slewing at 72 V/us. A larger Miller capacitor (0.65 pF) gave 0.275 V but slowed the
200 Ohm settling at ss, -40 C from 57 to 96 ns. The fix takes one of the three
second-stage load units out and raises each bleed from 4 to 12 uA. `benches/step.sp`
now gives a 0.250 V peak at ff, 125 C with 10 MOhm (vg slewing at 54 V/us) and 58 ns of
settling at ss, -40 C with 200 Ohm (29 V/us), and the whole `signoff run` gives
fuse_voltage 0.271 V at ff, 125 C. The bleeds still cancel at the trip point.

### Latch too slow at slow and cold
The first latch took 5.05 ns to resolve a 2 % current difference at 20 uA at
ss, 1.62 V, -40 C, against a 5 ns target. Its output gates used stacked 0.65/0.15
NMOS, so their threshold was near 1.4 V and a 20 uA input needed a long time to get
there. The gate NMOS were widened to 2/0.15, a separate low detector near 0.6 V on
the other input now blocks the losing side, and the cross-coupled pair went from 2/1
to 4/0.5 (same area, twice the gm). The same case now resolves in 2.9 ns at ss,
-40 C.

### Switch resistance is worst hot, not cold
The 9/0.15 pass switch measures 103 Ohm at ss, 1.62 V, -40 C but 112 Ohm at ff,
1.98 V, 125 C with bl at 0.2 V, because mobility falls with temperature faster than
the threshold does. The replica switch tracks it (111 Ohm at ff, 125 C), so the trip
is not moved, but any model of the trip must take R_sw at the hot corner from a run,
not from the cold one.

### First bit read before the bias was ready
With fuse 0 open, the bitread deck put 0.373 V on the fuse at ff, 125 C, and a 16-bit
read whose first fuse was open put 0.407 V on it (readout deck, schematic). ptail was
held at vdd in power-down and had to fall about 1 V on the 2 uA of its diode feed, which
took until about 70 ns after en. The catch stack and the park source hang from ptail,
so when sense rose 30 ns after en o1 was not caught and vg sat near vss. Every bias node
now starts from the side where its devices are strongly on. ptail and pload are held at
vss in power-down with their PMOS on a supply that en switches, and nbias is held at vdd
with its diode's source open. The tail diode carries 20 uA, the catch stack is 8/0.5 at
2 uA (a quarter of the gate area of the 4/1 stack it replaces, at the same level), and
vg is parked by a follower from the catch stack. On the extracted core the open_first
bench gives 0.201 to 0.226 V over the five corners of `signoff/culfuse.toml`
(`signoff sim signoff/culfuse.toml open_first`, work tree). At the first sense vg is within
5 mV of the level it parks at when sense comes 200 ns after en, except at ss, -40 C,
where it is 50 mV (8 %) short (scratch copies of the open_first deck, not kept).

### A faster tail bias alone moved the overshoot to ss
Giving the tail diode 20 uA, with nothing else changed, brought the open first bit at
ff down to 0.233 V but raised it at ss, -40 C from 0.199 to 0.303 V (scratch copies of
the bitread deck with fuse 0 open, not kept). At ss the OTA had been too weak at the
first sense to overshoot at all. With a working tail and a catch stack that still took
about 100 ns to charge on 1 uA, vg slewed from vss with o1 uncaught. The catch stack and
the park had to be made fast together with the bias.

### Park follower could not pull vg down
The first fast park was the follower alone, with a 2 uA sink on vg. A 200 Ohm fuse
leaves vg near 1.2 V, and the follower cannot pull it down, so the next fuse started
from there. The readout at typical put 0.373 V on a 10 MOhm fuse and 0.360 V on a
50 kOhm fuse read after 200 Ohm. The 60/0.5 clamp replica of the first cut was put back
on vg beside the follower, and pulls vg down to the same level.

### Park replica starved at slow and cold
On the extracted core the readout at ss, -40 C still put 0.333 V on the fuses read after
200 Ohm. With the new mirror units the 200 Ohm read leaves vg at 1.26 V there, and the
replica's NMOS switch sat at its drain, where it passed vg only while its gate led the
replica's node by a threshold. vg came down only to 0.79 V in the two cycles before the
next sense. The switch now sits at the replica's source, with the full supply on its
gate, and the same readout gives 0.219 V.

### Power-down current through the load bias
The first nbias held at vdd in power-down gave 101 uA of power-down current at ff,
125 C (idd bench). The load-bias sinks had been moved onto the diode's switched source
node, and with nbias high they conducted backwards into pload, which is held at vss. The
sinks went back to vss, where pload held at vss leaves them with no drain voltage, and
the power-down current fell to 0.017 uA.

### Wider mirror units slowed the latch near the trip
Mirror units of 125/1 gave 1.3 % one sigma at typical and 1.6 % at ss, -40 C in the
mirror row on the schematic, against 1.6 and 1.9 % for 62.5/1. With them, 4 of 40 trip
samples at typical gave no figure (`signoff sim signoff/culfuse.toml trip --corner
tt_27C_1v80 --samples 40 --at passes=1`, work tree). In the last bisection steps the two
currents differ by under 0.1 %, and the latch had not resolved at the capture 10 ns
after the strobe (qb at 0.59 V), because the wider output units add drain capacitance
to its inputs. The units went back to 62.5/1, whose output units load the latch as in
the first cut.

### Longer mirror units starved the 200 Ohm read
Mirror units of 62.5/1.5 keep the output drain capacitance of 62.5/1 and gave 1.2 % one
sigma at typical and 1.4 % at ss, -40 C in the mirror row on the schematic, and 2.7 %
trip sigma over 30 samples at ss, -40 C (`signoff sim signoff/culfuse.toml trip --corner
ss_n40C_1v62 --samples 30 --at passes=1`, work tree). But at ss, -40 C they found no
unity-gain crossing in the loop bench with a 200 Ohm fuse, so the phase margin row could
not be met. At 0.67 mA the longer diode's drop leaves the clamp too little headroom to
hold bl at 0.2 V, and the OTA's output saturates. The units stayed at 62.5/1.

### Trip spread above its budget
The plan budgets one sigma of trip resistance at 3 %. The first cut gave 5.4 % at
typical with seed 1 and 3.4 % with seed 7, and 200 samples of it gave 4.26 % (30-sample
slices of the same run ranged from 3.1 to 5.1 %), so 30 samples alone do not place a
design to better than about a quarter of its sigma (`signoff sim signoff/culfuse.toml
trip --corner tt_27C_1v80 --samples 200`, work tree, on the schematic with the first
cut's mirror, clamp pair and latch).

The spread was split with mismatch runs of each block alone, 200 samples at each main
corner (`make sigma-split`, work tree, extracted core). The mirror ratio and the latch
offset move the trip by 1.30 times their own size, because the bleeds and the keep-alive
sinks add to the currents that the latch compares (a 1 % wider fuse-side output unit
moved the nominal trip by 1.30 %). The clamp pair offset is taken against the 0.2 V read
level and the bleed difference against the 80 uA reference current.

| Block, one sigma | tt_27C_1v80 | ss_n40C_1v62 | ff_125C_1v98 |
|---|---|---|---|
| Mirror ratio, 62.5/1 units | 1.60 % | 1.93 % | 1.33 % |
| Latch offset | 0.59 % | 0.53 % | 0.60 % |
| Clamp pair offset | 0.85 mV (0.42 %) | 0.85 mV (0.42 %) | 0.84 mV (0.42 %) |
| Bleed difference | 0.37 % | 0.43 % | 0.32 % |
| Reference resistor | 0.49 % | 0.49 % | 0.48 % |
| Blocks in quadrature, with their weights | 2.34 % | 2.72 % | 2.03 % |
| Whole path, 200 samples (`make trip200`) | 2.89 % | 3.36 % | 2.56 % |

The mirror was the largest term. With the first cut's 62.5/0.5 units its ratio was
2.5 % at typical and 3.1 % at ss, -40 C, and the units went to 62.5/1. Two larger units
were tried and dropped, for the reasons in the two notes above.

The blocks account for about two thirds of the variance of the whole path. The rest,
1.6 to 2.0 % in quadrature, is not attributed to a block run. With the mirror's devices
made free of mismatch and everything else as drawn, the whole path gave 1.33 % at
typical over 40 samples (scratch copies of the trip decks with a mismatch-free copy of
the kit's pfet, not kept), so the mirror's part of the whole path is about 2.6 %, more
than the 2.1 % that its own row and weight predict. Without the mirror the other blocks
predict 1.06 %, against the 1.33 % measured, which is close to the sampling error of a
40-sample run.

The 200-sample runs were made with `--at passes=1` added to `make trip200`, to spare the
second bisection that the row trip_repeatable runs at typical. That left the row without
a figure and the target exiting with an error although every trip row was met, so the
target now keeps the second pass. The trip samples are the same either way.

After the resize the 200-sample 3-sigma bounds are 2.211 to 2.631 kOhm at typical, 2.408
to 2.948 kOhm at ss, -40 C and 2.016 to 2.352 kOhm at ff, 125 C, inside both the 1.7 to
3.5 kOhm window and the 2.0 to 3.0 kOhm stretch window. The 3 % aim is met at typical
and at ff, 125 C, and missed at ss, -40 C by 0.36 %. The whole `signoff run` gives 3.0 to
3.8 % over its 30 samples at the five corners, and the trip row at the low resistor
crossing is the closest to its limit, 1.806 kOhm against 1.7.

### Crossings of the ranges
`make crossings` (work tree, extracted core) ran open_first, bitread, loop,
loop_schematic, readout and a nominal trip once at each crossing of the specification's
ranges. Every row held at every crossing, and no block stopped working.

| Crossing | Trip | Fuse voltage | Open first bit | Phase margin | Read time | Bits misread |
|---|---|---|---|---|---|---|
| ss, 1.62 V, 125 C | 2.866 kOhm | 0.274 V | 0.222 V | 86.98 deg | 94.17 ns | 0 |
| ff, 1.98 V, -40 C | 2.026 kOhm | 0.260 V | 0.216 V | 80.20 deg | 93.10 ns | 0 |
| tt, 1.8 V, 125 C, resistor high | 2.878 kOhm | 0.270 V | 0.219 V | 88.13 deg | 94.07 ns | 0 |
| tt, 1.8 V, -40 C, resistor low | 2.019 kOhm | 0.225 V | 0.209 V | 78.69 deg | 93.27 ns | 0 |

The phase margin is the lowest of the extracted and schematic loops over the four fuses.
The nominal trip is highest with the resistor high at 125 C and lowest with it low at
-40 C, so those two crossings are corners of `signoff/culfuse.toml`, where every row
without corners of its own runs and the project row trip_resistance_crossings takes
30 samples. The first cut had put the low crossing's 3-sigma bound at 1.64 kOhm. The
whole `signoff run` now gives 1.806 kOhm there, the closest of all trip figures to the
1.7 kOhm limit.

## Benches

### Mismatch copies in one deck
The model bench takes each block's sigma from one deck that holds many copies of the
block, since every device instance draws its own mismatch. Separate decks would each
draw the same values, because the `.option seed` of signoff's header is read first and
a later one is ignored with a warning. Turning the kit's mismatch on after signoff's header
(`.param MC_MM_SWITCH=1`) works, since the last `.param` of a name holds. Parsing grows
faster than the number of copies: 10 muxes took 7.6 s and 40 took 108 s (scratch
copies of the bench's mismatch deck of mux and ref_res at tt_27C_1v80, one thread), so
the mux and reference resistor get 16 copies and the other blocks 30.

### Model bench time
The model bench first read each latch copy 38 ns after the strobe, like the latch split
bench, and its bisection of 30 copies took 103 s of the 160 s that the bench took at
tt_27C_1v80. Under the planted replica switch fault, signoff runs the bench at the five
corners one after another, which made that fault the longest part of the sign-off.
The copies are now read 10 ns after the strobe, where the sequencer captures q, and the
bench gave the same offsets to the last printed digit in 88 s at tt_27C_1v80 (`signoff
sim signoff/culfuse.toml model`, scratch copy of the work tree). At tt, 125 C with the
high resistor corner the nominal offset moved from -0.010 to +0.015 uA (0.1 % of the
latch input), because near a tie the latch is still deciding 10 ns after the strobe, and
the model's error there went from 0.51 to 0.66 % in the whole `signoff run`.

### Vector elements in alter
ngspice does not substitute `$&now[3]` in an `alter` line, and a vector of one element
is a scalar that cannot be indexed. The latch bisection of the model bench copies each
element to a scalar before its `alter`, and keeps at least two elements in its vectors.

### Repeat error tested at zero only
The stand-in tests give trip_repeat_kohm and repeat_error_pct a known answer of zero
alone. A stand-in cannot make the second bisection differ from the first without a
noise source, and trnoise is not seeded, so a doubled or sign-swapped repeat error
would not be caught by these tests.

### Comparison written as output redirection
In an ngspice `.control` block, `let bit = shadow_end > half` redirects the output of
`let` into a file named `half` instead of comparing. The first readout at typical
therefore counted 8 errors on a read whose 16 bits were all right. Every comparison
in the benches now uses `gt`, `lt`, `ge`, `le` and `ne`.

### Device currents lost after reset
The settling run of the bitread bench reruns the transient after `alterparam` and
`reset`. The reset drops the `save` list, so the latch hold-switch currents were
evaluated as a single operating-point value and the measure failed with "out of
interval". The `save` line is repeated after the reset. The deck also requires that
no latch output rises before the late strobe, so a strobe that did not move gives no
figure.

### Trip sample time set by the output step
One trip sample (13 transients of 162 ns) first took 80 s, because `tran 0.1n` also
caps the internal time step at 0.1 ns. With `tran 0.5n` the nominal trip at typical
is 2.3994 kOhm, the same to five digits as with 0.1 ns, in 32 s. With `tran 1n` it
moved to 2.4268 kOhm (1.1 %), so 0.5 ns is kept.

### Latch bisection on an exact tie
The latch offset bench bisects the difference of its two input currents. Its first
nominal run started the bisection at exactly zero, where the latch stayed undecided
past the sample time and the run gave no figure. The window is now off-centre, and
inside it the sign of q - qb decides, which is exact to one bisection step.

### Planted bleed fault no longer reached the netlist
The first planted circuit fault removed the bleeds from the clamp_pair schematic. Once
clamp_pair was drawn, every bench simulated its extracted netlist, so the patch changed
nothing that was simulated and the readout row still passed (whole `signoff run`, work
tree). The fault is now the same slip made in the layout: the gate contacts of the two
bleed switches are not drawn. Its extracted netlist misreads both open fuses of the
readout pattern at typical and at ff, 125 C.

## Trip model

### Model against the transistors
The model bench (`model/bench.py`) takes every parameter of the trip equation from
nominal block runs at the corner and bisects the whole path's nominal trip with the trip
bench's own deck. Over the five corners of the whole `signoff run` (work tree, extracted
core) the model was 0.43 to 0.66 % below the transistors, always on the same side,
against the 10 % of the row model_agreement.

| Corner | Model (kOhm) | Transistors (kOhm) | Error (%) | Model sigma (%) |
|---|---|---|---|---|
| tt_27C_1v80 | 2.401 | 2.413 | 0.49 | 2.06 |
| ss_n40C_1v62 | 2.654 | 2.667 | 0.47 | 2.44 |
| ff_125C_1v98 | 2.167 | 2.177 | 0.45 | 1.77 |
| tt_125C_1v80_rhigh | 2.859 | 2.878 | 0.66 | 1.92 |
| tt_n40C_1v80_rlow | 2.010 | 2.019 | 0.43 | 2.18 |

The block runs are DC operating points except the latch, which is bisected in transient
with ideal input currents and 100 fF on each input. The whole path strobes 60 ns after
sense, so its currents are not exactly those of the DC runs, and the latch compares
them as they charge the extracted mirror outputs. The remaining 0.5 % was not traced
further.

### Model sigma below the whole path's
The model's sigma is 1.77 to 2.44 % at the five corners, against 2.56 to 3.36 % from
200 whole-path samples at the three main corners (`make trip200`). The terms at
tt_27C_1v80 are, in % of the trip: mirror ratio 1.75, latch offset 0.70, keep-alive
sinks 0.54, bleeds 0.41, reference resistor 0.41, clamp pair 0.34 and switches 0.03.
The keep-alive sinks were inside the mirror row of the earlier split. The model
explains about half of the whole path's variance at typical; the rest is the
unattributed part already seen in the split by block, and the model's trip window rows
are therefore narrower than the binding transistor rows.

### Noise estimate dominated by the latch reset devices
The .noise run of the read path is taken with strobe low, because the latch has no
operating point while it regenerates. A scratch copy of the model bench's noise deck at
tt_27C_1v80 that wrote every device's part of the output noise (not kept) showed the
latch's two reset devices making 89 % of the output noise power in the band, and the
mirror's output and diode devices most of the rest. The reset devices are off while the
latch decides, so the estimate (about 1.1 uA rms in the fuse leg) is an upper bound, and
the decision noise is nearer a third of it. Even the upper bound leaves the 1 kOhm and
5 kOhm fuses hundreds of sigma from the trip current.

### Planted replica fault not confirmed
The first whole `signoff run` with the planted replica switch fault ended in SIGNOFF FAIL
with four of five faults caught. Under the fault the whole path trips above 5 kOhm at
ss, -40 C and at tt, 125 C with the high resistor corner, where the trip bench's
bisection between 1 and 5 kOhm reports itself invalid. The model bench then exited with
an error, so the row model_trip_high had no value at two corners and signoff could not
show it going from pass to fail. The model bench now still prints the model's figures
when the whole path has no trip in that window, and leaves only trip_error_pct out, so
model_agreement fails for want of a value while model_trip_high is judged. The next whole
run caught all five faults.

A run of the fault check alone (`signoff run --only faults -j 2`) first signs off the
whole clean configuration as its baseline, and on two cores that baseline did not
finish within the 60-minute time-out, so every fault ended in an error. The fault check
is judged from whole runs on eight cores.

### Noise band cut short by the sweep
The first noise run swept 20 points a decade from 1 kHz to 250 MHz. An ngspice decade
sweep stops at its last grid point below the stop frequency, here 223.9 MHz, so the
noise came out 5.4 % low. A stand-in test with one ideal resistor as the only noise
source found it against 4kT/R. The sweep now starts five decades below 250 MHz, so its
last point is the band's end, and the bench refuses a sweep that ends anywhere else.

## Timing

### Strobe margin
The first cut strobed the latch 10 cycles after sense. bitread with the strobe moved
earlier, at every main corner and at the four crossings (`signoff sim
benches/crossings.toml bitread --at strobe_shift=-40n,-60n,-75n`, extracted core), gave
settled_pct of 99.0 % or more 60 ns after sense and 96.0 % or more after 40 ns, the
lowest each time at tt, 125 C with the high resistor corner. After 25 ns it ranged from
88.5 to 229 %, so the mirror outputs were still moving.
The nominal trip bisected with the strobe 60 ns and 30 ns after sense (`--at
tsettle=60n,30n`) equals the one with 100 ns to the bisection's 0.1 % at all seven
corners. SETTLE is now 6 cycles, which keeps 30 ns over the earliest strobe at which the
trip still held, and the first bit reads in 92 to 94 ns, inside the 100 ns stretch row.
WAKE stays at 3 cycles, since bias, catch and park are ready within 25 ns of en.

## Logic and co-simulation

### Icarus and Yosys front ends
Icarus rejected a conditional operator between enum constants without a cast, so the
next-state logic uses if and else. Yosys's read_slang does not accept `$fatal` in an
initial block, so the parameter check is an elaboration-time `$error` in a generate
branch, which both tools honour.

### Co-simulation path is lowercased
ngspice lowercases the quoted `sim_args` path of d_cosim. A project folder with capital
letters made Icarus fail to open the compiled sequencer, and ngspice still exited 0
with every sequencer output low. The readout bench counts all 16 bits as wrong unless
done rises, so such a run can never pass, and the co-simulation build refuses a project path with
capital letters.

### Garbled derate read as its leading digits
The flow script read the derate of each `set_timing_derate` line up to its first
character that was not a digit, so a garbled `1.o5` became 1 and the derate figure 0.
The value now has to end the line, and a garbled line fails the bench.

### Slack by corner in OpenROAD
OpenROAD 26Q2 has no command for the worst slack of a named corner. The flow script
times each Liberty corner in its own OpenROAD session on the final database and
parasitics, with one corner loaded at a time.

## Layout

### Output track capacitance moved the trip
With the mirror drawn, the nominal trip at typical fell from 2.399 kOhm on the schematic
to 2.339 kOhm, and extracting the mirror alone made the whole 2.5 % of it (trip bench
with one drawn cell at a time on the schematic, scratch configurations not kept). The
mirror row saw no error, because its bench holds ofuse and oref at a fixed voltage. The
latch compares the rates at which ofuse and oref charge after the strobe, so it compares
current over capacitance, and the extracted ofuse carried 27.2 fF of wiring against
25.5 fF on oref. The ofuse and dfuse tracks lay beside the vdd band of the array and
the oref and dref tracks did not. A vdd shield track now runs outside oref and dref at
the same spacing, the two outputs carry 27.4 and 27.8 fF, and the extracted trip is
2.413 kOhm, 0.6 % from the schematic (`signoff sim signoff/culfuse.toml trip --corner
tt_27C_1v80 --samples 0`, work tree).

### Generator placement
The kit's MOS generator centres its cell on the poly, so a device with its gate contact
on one end only has its channel off the cell origin by half the difference of the two
poly ends, and the script places it by the channel. The res_high_po cell carries a fixed
bounding box, which puts an instance placed at the origin 0.265 um off, so resistors are
placed by their bounding box. Below a length of about 0.33 um the generator staggers the
gate contacts of a multi-finger device, so the short switches of the OTA are drawn as
separate fingers.

### Latch-up distance in the mirror row
The mirror's common-centroid row of 25 slots first failed the 15 um latch-up rule
(LU.3) at its middle pieces. An n-well tap column with a dummy on each side now sits at
the centre of the row, and a larger unit is drawn taller rather than in more fingers.
