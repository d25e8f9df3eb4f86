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

### Miller capacitor left charged by a low fuse
A shorted fuse asks the clamp loop for about 2 mA, which the mirror diode cannot carry.
bl stays below 0.2 V (0.174 V at ss, 1.62 V, 125 C) and vg is still rising when sense
falls, at 1.31 V there against 0.756 V for an open fuse. The park then brings vg down to
0.6 V within 4 ns, but the Miller capacitor between comp and o1 holds 0.62 V at that
moment (0.89 V at ff, 1.98 V, -40 C), against about 10 mV in a settled park. Its charge can only leave through the
8 kOhm zero resistor into vg and through the catch follower into o1, and as each of them
nears its level its current falls away. When sense rose again 20 ns later the capacitor
still held 0.157 V, vg was 46 mV above its level and o1 33 mV below. The loop starts from
that state, vg slews up at 80 mV/ns in place of 50, and the open fuse read next saw
0.296 V. An open fuse read first after en saw 0.222 V at the same corner. A 200 Ohm fuse
leaves the same charge, only smaller, which is why an open fuse after 200 Ohm already
reached 0.274 V.

| State at the rising sense, ss, 1.62 V, 125 C | vg | o1 | comp | comp - o1 | Open fuse read next |
|---|---|---|---|---|---|
| First read after en | 0.483 V | 0.463 V | 0.472 V | 0.009 V | 0.222 V |
| After a short | 0.529 V | 0.430 V | 0.587 V | 0.157 V | 0.296 V |
| After a short, comp switched to vg | 0.516 V | 0.437 V | 0.518 V | 0.081 V | 0.260 V |
| After a short, comp switched to o1 | 0.478 V | 0.456 V | 0.457 V | 0.001 V | 0.222 V |

These come from scratch copies of the readout deck (extracted ota of the work tree, a
read of open and shorted fuses in turn, waveforms of vg, o1, comp, dfuse, bl, catch and
the park nodes written out, not kept). Both switches were tried as a 2/0.15 device added
to the extracted netlist by hand. At ff, 1.98 V, 125 C the same deck gave 0.261 V before
the change and 0.223 V with comp switched to o1.

A switch from comp to vg (2/0.15, gate on park) was tried first. It removes the 8 kOhm
from the discharge path, but o1 is still pulled down to 0.23 V through the capacitor
when vg falls, the catch follower has to lift it back, and the catch node itself is
pulled down to 0.97 V by the follower's gate charge. The open fuse after a
short still saw 0.260 V at ss, 1.62 V, 125 C and 0.243 V at ff, 1.98 V, 125 C.

The fix shorts the Miller capacitor while vg is parked: an NMOS of 1/0.15 (XK13) from
comp to o1 with its gate on park. The capacitor's charge is then shared between comp and
o1 at once, o1 is never pulled under its catch level, and the first stage brings both
down to where the catch follower holds o1. At the rising sense after a short the
capacitor holds 1 mV at ss, 1.62 V, 125 C and at ff, 1.98 V, -40 C, as after en. The swing
of vg is not cut, so the 200 Ohm read keeps its full headroom at ss, -40 C. In a read the
switch is off, and the phase margin is 76.2 deg or more at every corner and fuse (table
below).

### Address edge spike on a high fuse at fast and cold
At ff, 1.98 V, -40 C the readout puts 0.265 V on the 50 kOhm fuse at address 12 and
0.256 V on the one at address 13 (`make crossings JOBS=2`, work tree), over the 0.25 V of
the row fuse_voltage_margin. The loop plays no part. The peak lasts about 30 ps and comes
10 ns before sense rises, when the address changes and the new pass switch's gate rises
in about 0.1 ns with bl held at vss. The gate couples onto the fuse pin through the
switch's gate capacitance before the channel forms, and a 50 kOhm or open fuse cannot
hold the pin (scratch copy of the readout deck with fuse 3 shorted and 50 kOhm at
fuses 4 and 5, v(fuse4) and the gates of switches 3 and 4 written out, not kept). The
open fuse 0 reaches 0.230 V at 56 ns, before the first sense. The earlier crossings table
had 0.260 V at this crossing, with a 50 kOhm fuse at address 12 as well, which is likely
the same spike but was not traced. The fix is in the mux.

The spike of row 19 is in the mux. The switch drivers were 2/0.25 over 1/0.15, and a pass
switch's gate rose in 0.11 ns at ff, 1.98 V, -40 C. Before the channel forms, that edge
couples onto the fuse pin through the switch's gate capacitance, and a 50 kOhm fuse
cannot hold the pin. A scratch deck of the mux alone (address step from 0 to 1, bl held
at vss through 1 Ohm, 50 kOhm on fuse 1, not kept) gave a 0.274 V peak on the pin at
ff, -40 C, 0.205 V at ss, 1.62 V, -40 C and 0.184 V at ss, 1.62 V, 125 C.

Two fixes were tried in scratch copies of the work tree, each with the readout at
ff_n40C_1v98 (`signoff sim benches/crossings.toml readout --corner ff_n40C_1v98`):

| Mux | Gate rise, 10 to 90 %, ff / ss, -40 C | Pin peak, mux alone, ff, -40 C | Readout fuse_v_max |
|---|---|---|---|
| As drawn before | 0.11 / 0.21 ns | 0.274 V | 0.265 V |
| 32 fF MIM capacitor on each fuse pin and on rtop | not measured | not measured | 0.201 V |
| Driver pull-up 0.42/1 | 1.4 / 3.0 ns | 0.155 V | 0.209 V |

The slower pull-up was kept, because it needs no capacitor on each pin and no load on
bl. With it the switch is fully on about 4 ns after the address at ss, -40 C, one cycle
before sense rises. The replica switch's driver is the same, so both gates still follow
the same edge.

### Kick below vss from a falling switch gate
The fuse voltage rows took only the positive peak of each pin, so no bench saw what a
pass switch leaves on its fuse pin when its gate falls. The pin holds only the switch's
own junction, and the gate overlap couples the falling edge onto it after the channel has
gone. An open or high fuse cannot take that charge away, so the pin stays below vss until
its switch turns on again, which in the 16-bit macro is the next power-up. In the bank
every read turns on the local switch of its index in all eight groups, so each falling
local line kicks eight pins, seven of them behind held group nodes. The earlier fix for
the address edge spike slowed only the rising edge. With the benches taking the largest
magnitude of either sign, power-down included, the bank read gave 0.314 V at
tt_27C_1v80 and the readout 0.258 V there, over the 0.25 V rows (`signoff sim` of
bank_read and readout at tt_27C_1v80, work tree at a789701).

The fix was sized on the mux alone in a scratch deck (not kept): the address stepped
0, 1, 2 (0, 17, 2 in the bank) and en fell, through kit inverters, with 1 GOhm on every
pin, bl and sref held at vss by 4/0.15 devices and 200 fF, at a fixed 0.01 ns step. The
table gives the most negative pin.

| Mux | tt_27C_1v80 | ss_n40C_1v62 | ff_n40C_1v98 | tt_n40C_1v80_rlow |
|---|---|---|---|---|
| 16-bit, as drawn before | -0.317 V | -0.299 V | -0.373 V | -0.338 V |
| Bank, as before | -0.330 V | -0.307 V | -0.391 V | -0.351 V |
| 16-bit, driver pull-down 0.42/1 | -0.233 V | | | |
| 16-bit, driver pull-down 0.42/4 | -0.189 V | | | |
| 16-bit, 0.42/0.15 pin pull-downs | | -0.141 V | -0.152 V | -0.157 V |
| 16-bit, 0.65/0.15 pin pull-downs | | -0.104 V | -0.121 V | -0.119 V |
| 16-bit, 1/0.15 pin pull-downs | -0.090 V | -0.076 V | -0.106 V | -0.091 V |
| Bank, 1/0.15 pin pull-downs | -0.082 V | -0.066 V | -0.093 V | -0.077 V |

A slower falling edge helps only while the channel still conducts, and the coupling of
the rest of the edge remains. Each fuse pin now has a 1/0.15 pull-down whose gate is the NAND output of its
switch's driver (the local line's NAND in the bank), so it turns on as the switch gate
falls, takes the kick, and holds the pin at vss whenever the switch is off, power-down
included. An off copy on rtop keeps the reference leg's junction and leakage equal to the
selected pin's. In the 16-bit layout each pull-down sits in the gap east of its switch
under the column's gatebar track, with a metal2 strap to the fuse side, and the cell's
outline, pins and LEF are unchanged. With the pull-downs, the readout at tt_27C_1v80 put
at most 0.073 V below vss on any pin and the bank read 0.080 V (the scratch copies
below), and at ff_n40C_1v98 the readout 0.081 V, the macro's open fuse after a short 0.086 V, the bank 0.085 V and the
open first fuse 0.065 V (`signoff sim` of readout, macro_fuse in a scratch copy of the
core configuration with that corner, bank_read in one of the bank's, open_first through
benches/crossings.toml, work tree). The largest magnitude on every bench is again the
positive read peak. In the CI run of 8a37425 the deepest pin was 0.070 to 0.079 V below
vss on the readout, 0.050 to 0.070 V on the open first fuse (at power-down), 0.050 to
0.079 V on the macro and 0.065 to 0.086 V on the bank read, over the corners of each.

That run's bank trip rows spread 1.73 to 1.88 % (one sigma of 30 samples) against 1.27 to
1.50 % before. The pull-downs move every later mismatch draw in the netlist, so the 30
samples are another draw: over 100 samples at tt_27C_1v80 (seed 11, work tree) the bank
trip spread 1.68 % with the pull-downs and 1.74 % with the mux64 of 7b7616d.

The benches run at their old output steps with ngspice's truncation error tolerance at
0.5 in place of 7. Against a fixed 0.02 ns step at tt_27C_1v80 (scratch copies of each
run), every pin's minimum and maximum agreed within 0.004 V on the readout and within
0.011 V on the bank read, in 89 s against 431 s and 119 s against 514 s. A fixed 0.01 ns
step stopped both the readout and the bank read with a timestep too small, and such a
run now prints no figure. A transient that stops short used to leave bit_errors at 0.

### Mirror outputs at 1:1
The mirror now copies each leg at 1:1. Each side has four diode units and four output
units of 62.5/1, so the variance of the ratio goes from 1/4 + 1 to 1/4 + 1/4 of a unit's
and its sigma falls to 0.63 of the 1:4 figure. The units themselves are unchanged, so the
diode drop at 0.67 mA (200 Ohm) and the clamp's headroom at ss, 1.62 V are as before. The
latch now takes about 95 uA at the trip in place of 24 uA, and each latch input carries
226 fF of the extracted mirror at typical in place of 56 fF (217 to 233 fF over the three
main corners, scratch AC deck on the extracted mirror with ofuse held at 0.5 V). The rate
at which the inputs charge is therefore about the same as at 1:4. Every sample of the
40-sample screens gave a trip, and one of the 153 samples of the trip rows did not (see
"Trip bench decides on q alone"). The read current with a 1 kOhm fuse rose from 467 to
697 uA at typical (limit 900 uA).

The whole path's trip sigma fell by more than the mirror's own share predicts. Over the
same 40 samples (default seed) it went from 3.19 to 1.68 % at typical and from 3.71 to
1.92 % at ss, -40 C, where the mirror's share alone, scaled by 0.63, predicts about 2.1
and 2.3 %. The part of the variance that no block run had explained at 1:4 (1.6 to 2.0 %
in quadrature in the split by block) went with it. The latch compares the rates at which
its inputs charge after the strobe, and that comparison now runs at four times the
current. The cause was not traced further.

| Run (40 samples, `--at passes=1`, default seed) | tt_27C_1v80 | ss_n40C_1v62 |
|---|---|---|
| 1:4, units 62.5/1, as signed off | 3.19 % | 3.71 % |
| 1:1, units 62.5/1 | 1.68 % | 1.92 % |
| 1:1, keep-alive sinks at 1.25 uA | 1.77 % | 2.04 % |

The runs were `signoff sim signoff/culfuse.toml trip --corner C --samples 40 --at
passes=1 -j 3 --out build/NAME`, each on a scratch copy of the work tree with its own
layout built. The 1:4 row is the design as signed off. Its 40-sample figures sit above
its 200-sample ones (2.89 and 3.36 %), within the sampling error of 40 samples (about 11
% of the sigma), so the 40-sample figures compare designs with each other and not with
the 200-sample goal.

### Keep-alive sinks at half current, dropped
The keep-alive sinks carry 2.5 uA each, and the trip model puts their mismatch at 0.54 %
of the trip at typical. Halving their current (keepbias 1/1 in place of 2/1) should halve
that term and take about 0.1 % off the whole path. Over 40 samples it gave 1.77 % at
typical and 2.04 % at ss, -40 C, against 1.68 and 1.92 % without it (table above). The
two runs do not draw the same mismatch (their trips correlate at 0.8 sample by sample),
so a gain of 0.1 % cannot be seen at 40 samples. Every locked row held with it (nominal
run at the five corners, scratch copy). It was dropped, since it showed no gain.

### Wider mirror units at 1:1
With 62.5/1 units at 1:1 the 200-sample runs gave 1.92 % at typical, 2.20 % at ss, -40 C
and 1.69 % at ff, 125 C, so the 2 % goal was still missed at ss (table in "Trip spread
at 1:1"). The mirror and its keep-alive intercept were still 1.74 % of the 2.02 % that the
model put together at ss, -40 C. Wider units were dropped at 1:4 because the latch was
still deciding at the capture near a tie. Since the trip bench decides on q alone, as the
sequencer does, that case reads 0 and no longer costs a sample, and a latch that is slow
only within a fraction of a percent of the trip is what any current comparator does.

A paired screen of 40 samples at ss, -40 C on the schematic (`signoff sim
signoff/culfuse.toml trip --corner ss_n40C_1v62 --samples 40 --at passes=1 --schematic
-j 2`, two scratch copies of the work tree that differed only in the mirror units, same
draws) gave 2.57 % with 62.5/1 and 2.11 % with 125/1, 18 % less. The diode's drop at
0.67 mA falls with the wider units, so the 200 Ohm read keeps its headroom, and the cost
is the capacitance on dfuse, dref, ofuse and oref. On the extracted 125/1 mirror every
row held at the five corners (`signoff sim signoff/culfuse.toml loop loop_schematic bitread
open_first idd readout --samples 0 -j 4`, scratch copy): phase margin 76.3 deg or more, read
time 95.11 ns at worst against 93.02 ns (ss, -40 C, 5 kOhm), fuse voltage 0.224 V, no bit
misread, read current 697.8 uA. `signoff run signoff/core.toml` ended SIGNOFF PASS with the
mirror at 7082 um2 in place of 4451 um2. The units went to 125/1.

### Latch slower near the trip with the wider units
The 125/1 units double the capacitance on ofuse and oref at the same current, so the
latch takes longer to resolve a small difference. In the nominal trip bisection at ss,
1.62 V, 125 C (`make crossings`, work tree) both outputs were still low at the capture
for every fuse from 2.875 to 2.965 kOhm, five of the eleven steps, and at 3.0 kOhm q had
reached only 1.11 V. Those fuses read 0, as the sequencer reads them, so the trip there is
2.966 kOhm against about 2.87 kOhm for the balance of the two currents. The 200-sample runs
had 1 to 3 undecided steps a sample at typical, 1 to 5 at ss, -40 C and 1 to 2 at ff,
125 C, and the trip rows of the whole `signoff run` up to 5 at tt, 125 C with the high
resistor corner. The undecided band moves the trip up by a few tenths of a percent at the
main corners and by about 3 % at ss, 1.62 V, 125 C. It is the likely reason, not traced
further, that the model lies 1.0 to 1.1 % below the transistors at ss, -40 C and at tt,
125 C with the high resistor corner, against 0.2 % or less elsewhere (whole `signoff
run`). A 1 kOhm or 5 kOhm fuse still decides within about 5 ns of the strobe at every
corner (read time rows). A stronger cross-coupled pair or a later capture would narrow the band, and neither
was tried.

### Mirror levers not taken
Longer units (62.5/1.5) were dropped before for the 200 Ohm read at ss, -40 C (design
notes "Longer mirror units starved the 200 Ohm read"). A 1:2 ratio (four diode and two
output units) would give 0.77 of the 1:4 sigma against 0.63 for 1:1, and was not run.
res_high_po degeneration was not tried, because it costs headroom at 200 Ohm, where the
62.5/1.5 units had already run out.

### Trip spread at 1:1
Each row below is 200 samples at each main corner, one bisection pass, default seed,
extracted core in the work tree. The 1:4 row is the design note above ("Trip spread above
its budget"). The 62.5/1 runs were the three corners of the earlier `make trip200`, which
then ran the culfuse configuration's trip bench: at typical it was stopped after its 200
samples, while it repeated them with the second bisection pass of the row
trip_repeatable, and its sigma is that of the 200 samples' trip_kohm; at ss, -40 C it was
stopped after 192 samples when the units were widened. The 125/1 runs are `make trip200`
as it now stands, whose three corners were run side by side (`signoff sim
benches/trip200.toml trip_spread --corner C --samples 200 -j 2`).

| Mirror | tt_27C_1v80 | ss_n40C_1v62 | ff_125C_1v98 |
|---|---|---|---|
| 1:4, 62.5/1 | 2.89 % | 3.36 % | 2.56 % |
| 1:1, 62.5/1 | 1.92 % | 2.20 % (192 samples) | 1.69 % |
| 1:1, 125/1 | 1.68 % | 1.76 % | 1.53 % |

With 125/1 units the 3-sigma bounds of the 200 samples are 2.282 to 2.525 kOhm at
typical, 2.536 to 2.819 kOhm at ss, -40 C and 2.068 to 2.267 kOhm at ff, 125 C, inside
the stretch window of 2.0 to 3.0 kOhm, and the 2 % goal is met at every main corner. The
whole `signoff run` of the tables (`.ci/run` on a fresh clone) gives 2.080 kOhm as the
lowest 3-sigma bound at the main corners and 1.913 kOhm at the low resistor crossing,
against 1.985 and 1.806 kOhm with the 1:4 mirror.

#### Split by block, 62.5/1 units at 1:1
Before is the split recorded with the 1:4 mirror (`make sigma-split`, 200 samples of each
block alone, extracted core, work tree before this change, design notes "Trip spread
above its budget"). After is the 1:1 mirror in this work tree. The latch bench now feeds
95 uA into 270 fF on each input in place of 24 uA into 100 fF, which are the currents and
the extracted mirror capacitance of the 1:1 path, and its offset is taken against 95 uA.
The weights of 1.30 for the mirror and the latch are those of the 1:4 split.

| Block, one sigma | tt_27C_1v80, before | after | ss_n40C_1v62, before | after | ff_125C_1v98, before | after |
|---|---|---|---|---|---|---|
| Mirror ratio | 1.60 % | 1.03 % | 1.93 % | 1.24 % | 1.33 % | 0.85 % |
| Latch offset | 0.59 % | 0.44 % | 0.53 % | 0.44 % | 0.60 % | 0.45 % |
| Clamp pair offset | 0.42 % | not rerun | 0.42 % | not rerun | 0.42 % | not rerun |
| Bleed difference | 0.37 % | not rerun | 0.43 % | not rerun | 0.32 % | not rerun |
| Reference resistor | 0.49 % | not rerun | 0.49 % | not rerun | 0.48 % | not rerun |
| Blocks in quadrature, with their weights | 2.34 % | 1.64 % | 2.72 % | 1.88 % | 2.03 % | 1.44 % |
| Whole path | 2.89 % (200) | 1.65 % (30) | 3.36 % (200) | 1.89 % (30) | 2.56 % (200) | 1.45 % (30) |

The after runs were `signoff sim signoff/core.toml cell_mirror --samples 200 -j 3` and
`signoff sim benches/split.toml split_latch --samples 200 -j 3`, the two benches of `make
sigma-split` whose block or input changed. The latch run was made with the current,
capacitance and window written into the deck. They are now parameters whose defaults keep
the 1:4 values that the measurement tests expect (24 uA, 100 fF), and `make sigma-split`
passes `--at itrip=95u --at cinput=270f --at window=12u`, which gave the same offsets on
the first three samples at typical. The clamp pair, bleeds and reference resistor are
drawn and benched as before, so their 1:4 figures stand in the after columns. The whole
path after is the 30-sample trip rows of a `signoff sim` run with the same design. Against
the 200-sample figures of the table above (1.92, 2.20 and 1.69 %) the blocks in quadrature
account for about three quarters of the variance at 1:1 (1.64 of 1.92 % at typical),
where at 1:4 they accounted for about two thirds.

#### Split by block, 125/1 units at 1:1
The model bench of the same whole `signoff run` gives the split by block of the final
design, each term from 30 mismatched copies of its block in % of the trip. The mirror's
ratio and its keep-alive intercept are added with their measured correlation.

| Term, one sigma | tt_27C_1v80 | ss_n40C_1v62 | ff_125C_1v98 |
|---|---|---|---|
| Mirror ratio with keep-alive intercept | 1.09 % | 1.36 % | 0.89 % |
| Latch offset | 0.58 % | 0.64 % | 0.58 % |
| Clamp pair offset | 0.48 % | 0.48 % | 0.48 % |
| Bleeds | 0.43 % | 0.53 % | 0.35 % |
| Reference resistor | 0.42 % | 0.43 % | 0.42 % |
| Switches | 0.02 % | 0.03 % | 0.03 % |
| Model, in quadrature | 1.46 % | 1.72 % | 1.29 % |
| Whole path, 200 samples | 1.68 % | 1.76 % | 1.53 % |

The mirror is now under the plan's 1.3 % at typical and at ff, 125 C, and over it at ss,
-40 C. The latch is at its 0.6 % and the bleeds over their 0.4 % at ss, -40 C. `make sigma-split` now feeds the latch bench 410 fF, the 369 fF that the model bench
measured on each output of the extracted 125/1 mirror at typical plus the 44 fF of latch
and wiring, and it was not run again with the 125/1 units.

`make trip200` now runs the trip deck under a bench name of its own in
`benches/trip200.toml`, so the second pass of trip_repeatable is no longer repeated for
each of the 200 samples at typical. Its samples are the same draws as those of the trip
bench (the first three samples at typical gave the same trips to the last digit).

### Crossings of the ranges
`make crossings` ran open_first, bitread, loop, loop_schematic, readout and a nominal trip
once at each crossing of the specification's ranges. The final design was run as the
target's four `signoff sim benches/crossings.toml ... --samples 0 -j 1` commands in the work
tree, after the layout was built. Every row held at every crossing, including the project
row fuse_voltage_margin (0.25 V), and no block stopped working.

| Crossing | Trip | Fuse voltage | Open first bit | Phase margin | Read time | Bits misread |
|---|---|---|---|---|---|---|
| ss, 1.62 V, 125 C | 2.966 kOhm | 0.225 V | 0.225 V | 87.05 deg | 94.69 ns | 0 |
| ff, 1.98 V, -40 C | 2.021 kOhm | 0.209 V | 0.218 V | 80.28 deg | 93.46 ns | 0 |
| tt, 1.8 V, 125 C, resistor high | 2.898 kOhm | 0.221 V | 0.220 V | 88.20 deg | 94.49 ns | 0 |
| tt, 1.8 V, -40 C, resistor low | 2.013 kOhm | 0.201 V | 0.201 V | 78.77 deg | 93.75 ns | 0 |

The phase margin is the lowest of the extracted and schematic loops over the four fuses.
The nominal trips at ss, 1.62 V, 125 C and at the high resistor crossing had 5 and 4
undecided bisection steps ("Latch slower near the trip with the wider units"). Before the
margin work the same target gave 0.274 V on the fuses at ss, 1.62 V, 125 C and 0.270 V at
the high resistor crossing, with 1.806 kOhm as the low crossing's 3-sigma bound in the
whole run.

With the current limit, the cascoded latch and the 8/1 pair, `make crossings JOBS=6`
(2026-12-26, work tree at commit 0611eb7, which adds the short and decide benches to the
target) held every row at every crossing again:

| Crossing | Trip | Fuse voltage | Open first bit | Phase margin | Read time | Short | Ripple | Decision |
|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 125 C | 2.851 kOhm | 0.223 V | 0.223 V | 85.19 deg | 91.59 ns | 2.161 mA | 0.038 % | 4.71 ns |
| ff, 1.98 V, -40 C | 2.017 kOhm | 0.208 V | 0.218 V | 78.30 deg | 91.27 ns | 1.957 mA | 0.002 % | 2.39 ns |
| tt, 1.8 V, 125 C, resistor high | 2.862 kOhm | 0.217 V | 0.217 V | 86.31 deg | 91.47 ns | 2.267 mA | 0.692 % | 4.29 ns |
| tt, 1.8 V, -40 C, resistor low | 2.009 kOhm | 0.202 V | 0.201 V | 76.80 deg | 91.29 ns | 2.004 mA | 0.003 % | 1.27 ns |

No bisection step was undecided, and the trip at ss, 1.62 V, 125 C now lies at the balance
of the currents that the decide bench finds (2.851 kOhm). q and qb stayed below 0.0002 %
of vdd before the strobe for a short, 100 Ohm, 5 kOhm and an open fuse, and the readout
read every bit right with read_error low. The ripple at the high resistor crossing is a
slow rise of 0.7 % of a 100 Ohm fuse that sits at the onset of the limit, not a ringing.
The loop at ff, 1.98 V, -40 C with 200 Ohm, at the onset of the limit, has 160 deg of
margin on the extracted core and 175 deg on the schematic.

With every block drawn and the first bit settling 90 ns, `make crossings JOBS=8`
(2026-12-26, 9.8 min, work tree at ac66e7b) held every row at every crossing again, with
no undecided bisection step and every readout bit right with read_error low:

| Crossing | Trip | Fuse voltage | Open first bit | Phase margin | Read time | Short | Ripple | Decision |
|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 125 C | 2.846 kOhm | 0.223 V | 0.223 V | 84.22 deg | 124.50 ns | 2.152 mA | 0.038 % | 8.96 ns |
| ff, 1.98 V, -40 C | 2.014 kOhm | 0.201 V | 0.201 V | 77.01 deg | 121.73 ns | 1.956 mA | 0.011 % | 1.79 ns |
| tt, 1.8 V, 125 C, resistor high | 2.859 kOhm | 0.218 V | 0.218 V | 85.33 deg | 122.61 ns | 2.266 mA | 0.772 % | 7.29 ns |
| tt, 1.8 V, -40 C, resistor low | 2.007 kOhm | 0.202 V | 0.202 V | 75.55 deg | 122.84 ns | 2.003 mA | 0.014 % | 2.87 ns |

The decision 0.5 % from the balance is slower than before at the hot crossings (8.96 ns
against 4.71 ns at ss, 1.62 V, 125 C), 1 ns inside the capture. With the longer settling
the two latch inputs are nearer their final values at the strobe, so the latch starts
from the 0.5 % difference alone. The read time misses the 100 ns stretch row at every
crossing, as it does at the corners (Open first bit decides late at slow and cold).

The nominal trip is highest with the resistor high at 125 C and lowest with it low at
-40 C, so those two crossings are corners of `signoff/culfuse.toml`, where every row
without corners of its own runs and the project row trip_resistance_crossings takes
30 samples.

## Read current and the latch

### Read current without a bound
With the mirror at 1:1 the read current followed the fuse: the short bench (sense held
300 ns before the strobe) drew 4.0 mA at tt_27C_1v80, 2.66 mA at ss_125C_1v62 and
6.49 mA at ff_n40C_1v98 with a shorted fuse, and qb rose to the supply before the strobe
at all three. A short asks the loop for about 2 mA, which the switch's 100 Ohm still lets
it regulate, and the 3/0.15 reset devices of the latch could not hold that current at
vss. The cell limit now copies the fuse diode into a sense node against an 8 uA sink,
and the excess pulls vg down. The reset devices are 8/0.15.

### Limit that relaxed
The first limit mirrored the excess onto vg at 16:1. A short then oscillated at about
130 MHz between 1.4 and 2.6 mA at ff_125C_1v98, and a 1/0.15 diode with a 16/0.15
pull-down relaxed at about 70 MHz at both -40 C corners. Each time the fuse current dipped
under the limit the sense node fell to vss, and the next rise had to charge it back from
there on a microamp. A 0.5/0.15 diode and a 5/0.15 pull-down settle at 125 C, but not
at -40 C. A 50 fF capacitor from vg to the sense node splits the poles of the limiting
loop, and a short or a 100 Ohm fuse then settles within 30 ns at every corner (short
bench, `--at rfuse=0.001,100`).

### Limit against a 200 Ohm fuse
A 200 Ohm fuse draws 794 uA at ff_n40C_1v98 with the limit removed (short bench, sense
device shrunk to 0.42/4 in a scratch copy). The narrow 0.5 um diode makes the pull-down
about 20 times stronger than its nominal 10:1 at -40 C and 17 times at 125 C, so the
limit rose from 0.74 mA at ff, -40 C to 0.87 mA at ff, 125 C with a 4.7/1 sense device,
and the 200 Ohm read at ff, -40 C was held at bl = 0.182 V. A 4.2/1 sense device moves
the limit to 0.83 to 0.96 mA, where a short draws 1.84 to 2.31 mA at the five corners of
culfuse.toml and the 200 Ohm read at ff, -40 C sits at the onset with bl at 0.196 V. A
larger sense device would clear that read fully, at about 50 uA more with a short at
ff, 125 C for each 1 % of limit.

### Latch undecided near the trip
At ss_125C_1v62 the latch took 13 ns from the strobe for a fuse 0.5 % above the balance
of the currents (decide bench), so the 10 ns capture stored it as an undecided 0, and at
ss_n40C_1v62 it took 10.5 ns. The 125/1 output units put about 370 fF on each latch input,
which had to charge to the pair's threshold on about 70 uA before the pair regenerated.
A PMOS cascode at each input, its gate at vss, keeps that capacitance off the latch nodes,
and a fuse 0.5 % from the balance now decides within 5 ns at every corner.

### Both outputs high after the strobe
Behind the cascodes both latch nodes rose from vss in under 1 ns, faster than the low
detectors fell, and q and qb both pulsed to 1.3 to 1.8 V for about 0.3 ns at
tt_27C_1v80 and ss_125C_1v62 (decide bench, wrongmax). The outputs are now NOR gates
with hold, which follows reset at once and falls about 1 ns after the strobe through a
0.42/1 pull-up.

### Latch offset after the cascodes
With the fast latch nodes the 4/0.5 pair regenerated before the inputs could integrate
their difference, and the model bench's latch offset rose from 0.48 to 1.27 uA one sigma
at ff_125C_1v98, which took the model's trip sigma there to 1.89 %. An 8/1 pair halves
the offset (0.63 uA, trip sigma 1.37 %) and decides at most 0.8 ns later (decide bench at
ss_125C_1v62 and ff_125C_1v98).

### Balance search that stalled
The decide bench first found the balance by four secant steps on the current difference
at the strobe. At ss_n40C_1v62 the difference is curved, the search stopped 2 uA away,
and the read 0.5 % below the balance went the wrong way. The search now keeps the balance
bracketed and halves the kept end's difference when one end is kept twice (false position
with the Illinois step), seven steps after the two ends. The ends were first 2 and 3 kOhm,
only 0.4 % below the balance at ff_n40C_1v98 (2.016 kOhm), so they are now 1.5 and
4 kOhm, and a run whose ends do not bracket the balance prints no figure. The stand-in's
tracking gain was cut from 1 mA/V to 0.1 mA/V so that its hold currents stay positive at
the wider ends. Every corner gave the same decision times to four digits.

### Cascode off at ss, -40 C on the first read
The first read after en finds the mirror diodes at vdd, so the output units carry nothing
and the mirror outputs sit near 0.48 V, where a cascode with its well at vdd is off at
ss_n40C_1v62. A first read of 5 kOhm with the strobe 40 ns after sense then resolves
19.7 ns after the strobe, and with 50 ns 9.7 ns after it (bitread, `--at
strobe_shift=-20n,-10n`). Holding the mirror outputs
at vdd in power-down, with each cascode in a well tied to its source and its gate on an
inverted en, was tried. The 10/0.15 cascodes then sat off across vdd in power-down and
leaked 3.27 uA at ff_125C_1v98 (limit 5 uA), and the 5 kOhm read gained only 3 ns, so the
change was taken back. Sense to strobe stays 60 ns, which SETTLE 6 gives at 100 MHz.

### Test stand-ins without the limit
The measurement and model bench tests build the loop and the whole path from stand-in
cells, and their configurations had no limit cell, so the loop and trip decks failed with
an unknown subcircuit. Each now has a stand-in limit that draws nothing from vg.

## Benches

### Shorts in the readout pattern
Bits 9 and 11 of the readout pattern are now shorts of 1 mOhm, with an open fuse (1 GOhm)
at bit 10 between them and the 50 kOhm fuse at bit 12 after them. The open fuse still
comes first, 200 Ohm still comes before 50 kOhm and before the 10 MOhm fuse, and 1 kOhm
before 5 kOhm. The expected bits are unchanged. Both shorts are read by the second read,
after the reset in the middle of bit 7. The stand-in readout tests now count three 1 kOhm
fuses and two 5 kOhm fuses. Under the planted bleed fault the new pattern misreads 3 bits
at tt_27C_1v80 and at ff_125C_1v98, so the row readout still catches it (`signoff sim
signoff/culfuse.toml readout` on a scratch copy of the work tree with the patch applied
and `make layout`, not kept).

### Trip bench decides on q alone
In the first 30-sample run of the 1:1 design, sample 15 at tt_125C_1v80_rhigh gave no
trip, because in one bisection step both outputs were still below half the supply at the
capture (q at 46 uV and qb at 18 uV). The two currents there differ by under 0.1 %, and
the latch had not yet resolved. The sequencer stores q alone at that edge, so an
undecided latch reads 0 in the product. The bench now decides each bisection step the
same way, prints the number of undecided steps (undecided_steps), and still refuses a
sample whose end points read wrong or whose two outputs both rose. With it the sample
gives 2.8955 kOhm with one undecided step, and no sample of the rerun had more.

### Loop gain lost by the sparse solver
The first whole `signoff run` after the 1:1 mirror and the Miller switch failed
phase_margin_schematic at ss, 1.62 V, -40 C with a 50 kOhm fuse: -0.0057 deg, with a
crossing at 562 kHz. The loop gain above 500 kHz read exactly 0 dB at phases of -540 and
-1260 deg, which is a failed solution, not a loop. The operating point was the same as in
a plain ngspice run, and the same deck gave 91.15 deg without signoff's `.spiceinit`
(ngbehavior=hsa) or with either the old mirror or the old OTA, so the 1 kH break and the
1 kF injection capacitor had left the default sparse solver near a singular pivot. With
`.options klu` the deck gives 91.13 deg, and the other 39 loop figures of the five
corners moved by under 0.05 deg (`signoff sim signoff/culfuse.toml loop loop_schematic
--samples 0`, work tree). Both loop decks now solve with KLU.

### Trip histogram over the plot size limit
The first `.ci/run` after the mirror change ended with exit 1 in `make plots`, because
the trip histogram came out at 61056 bytes against the plot script's limit of 60000 for
a committed picture. Both sign-off runs had passed. The script now writes its PNG files
with Pillow's optimizer and draws the histogram 4.6 in tall in place of 5 in, which gave
55.6 kB from the same run.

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
The bench spent most of its time in the latch bisection and the parsing of 16 muxes.
Three changes took it from 139 s to 60 s at tt_27C_1v80, measured one after the other on
the shared machine (`time signoff sim signoff/culfuse.toml model --corner tt_27C_1v80
--samples 0`, a scratch copy of the previous commit and the work tree). An earlier run of
the previous commit, on a less loaded machine, took 95 s.

| Run | Before (s) | After (s) |
|---|---|---|
| Mux and reference resistor copies | 21.2 | 6.3 |
| Clamp pair copies | 8.3 | 5.5 |
| Mirror copies | 3.6 | 2.5 |
| Latch bisection, 30 copies | 69.0 | 16.9 |
| Whole-path trip | 23.7 | 18.5 |
| Nominal blocks and noise | 7.0 | 5.5 |

- The latch copies are strobed at 1 ns and simulated to 12 ns with a 0.1 ns step. The
  shorter window gave the same offsets as the 17 ns one, and the longer step moved single
  copies by at most one bisection step (0.028 uA) with the same sigma to 1 %.
- The mismatch bisection is centred on the nominal offset and reads no end points. A copy
  whose six steps all read the same way fails the run, since it may have its decision
  outside the window. The offsets came out within 0.001 uA of the run with both ends read.
  The nominal run still reads both ends first, so a latch that never decides stops the
  bench there.
- The mux gets 10 copies, the least that a spread is taken from, because its switch term
  is under 0.03 % of trip. The reference resistor is measured in 30 lone copies in the
  same deck, which took 6.3 s in all.

The whole-path trip is the trip bench's own deck and now takes a third of the bench.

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

### Sign-off time with every block drawn
With the mux, the latch and the limit extracted and the first bit settling 90 ns, the
whole `signoff run signoff/culfuse.toml` took 29.7 min of wall time and 164.7 min of CPU
on the 8-core machine (commit 75d7618 with the bitread change of this section not yet
made), against 19.7 min before. A trip sample took 33 s against 20 s, and the benches'
CPU went mostly to the 153 trip samples (85 min), bitread (16 min, three quarters of it
in the run with the strobe 1 us late), readout (14 min) and decide (14 min). The planted
replica fault alone held the faults for 9.5 min, since its row model_trip_high runs the
model bench at five corners. Four changes bring it back:
- Both configurations solve with KLU, which ran a trip sample in 20.6 s against 25.7 s
  with the same trip to six digits (ff_125C_1v98, sample 1, alone on the machine).
- decide searches the balance with a 0.5 ns output step and stops once the difference
  is under 10 nA, which took its typical run from 168 s to 35 s and moved the balance by
  0.004 % and the decision time by 0.002 ns.
- bitread runs the 1 us settled read only on request (Strobe margin).
- The replica fault is judged by the mux's row mux_replica_mean in the core
  configuration, which reads the replica against a switch directly.
- The trip bench bisects 1.5 to 4 kOhm in ten steps (2.4 Ohm, 0.1 % of the trip) in place
  of 1 to 5 kOhm in eleven (2.0 Ohm), inside its end-point reads at 1 and 5 kOhm. A trip
  outside the bracket ends at its end and still fails the trip rows, whose limits lie
  inside it.

The first run with KLU failed every model row: ngspice has no noise analysis under KLU,
so the model bench's noise deck stopped. That deck now sets the sparse solver after the
configuration's options.

With them the whole run took 17.5 min of wall time and 114 min of CPU at 0a645e7, where
a trip sample took 27.8 s, readout 160 s, decide 39 s and bitread 19 s.

### Trip sample time set by the output step
One trip sample (13 transients of 162 ns) first took 80 s, because `tran 0.1n` also
caps the internal time step at 0.1 ns. With `tran 0.5n` the nominal trip at typical
is 2.3994 kOhm, the same to five digits as with 0.1 ns, in 32 s. With `tran 1n` it
moved to 2.4268 kOhm (1.1 %), so 0.5 ns is kept.

With every block drawn and the first bit settling 90 ns, the same comparison came out
the other way. `tran 2n` gave the nominal trip at tt_27C_1v80, ff_125C_1v98 and both
resistor crossings to the last digit of the 0.5 ns runs (2.3972, 2.1628, 2.8586 and
2.0066 kOhm), and over eight mismatch samples at ss_n40C_1v62 five trips were equal and
three one bisection step (2.4 Ohm) lower. A sample took 13 s in place of 21 s, so the
trip bench now steps at 2 ns. The other long transients were compared at the corner
where their row is tightest and now step as follows:

| Bench | Output step | Figure with the old step | With the new step | Run time |
|---|---|---|---|---|
| readout | 0.1 to 0.25 ns | fuse_v_max 0.223279 V at ff_125C_1v98 | 0.22323 V | 150 to 89 s |
| read_error | 0.1 to 0.25 ns | same pattern of reads as readout | | |
| idd | 0.1 to 0.5 ns | off_ua 0.036811, read_ua 718.48 at ff_125C_1v98 | 0.036892, 718.48 | 78 to 25 s |
| short | 0.1 to 0.25 ns | ripple_pct 0.77232 at tt_125C_1v80_rhigh, 100 Ohm | 0.77121 | |

At 0.5 ns the readout's fuse_v_max was 0.2232 V in 77 s. The read_error pattern was not
compared on its own, and its rows are read at typical alone.

### Trip search from the leg currents
Each trip sample read ten bisection steps of 1.5 to 4 kOhm after its two end reads. The
end reads now also keep both latch input currents at the strobe, and ln(I_fuse / I_ref)
falls almost linearly with ln R. Interpolating it between the end points put the balance
3.0 % high at tt_27C_1v80 and 1.4 % low at ss_n40C_1v62, so that estimate is read, and a
second one interpolates between it and the end point on the other side of the balance,
which is within 0.07 % of the balance at both corners (nine fixed fuses read at each,
scratch run). The latch offset then leaves the trip within 1.8 % of the balance at 3
sigma, and the search bisects 2.5 % of the second estimate, on the side that the estimate
read, first to 1/16 of that (3.7 Ohm at 2.4 kOhm). A bound that was never read is widened to
the nearest read before the result stands, so a trip farther out is still found. A
sample reads eight fuses in place of twelve.

Against the ten-step bisection with the same 2 ns step, the nominal trip moved by 2.1 Ohm
at tt_27C_1v80 and 0.3 Ohm at ff_125C_1v98, and over eight mismatch samples at
ss_n40C_1v62 by -2.9 to +4.7 Ohm (0.18 %), with no sample widened. Both searches stop at
a bracket of 2.4 to 3.7 Ohm, and near the balance the decision itself moves by a few Ohm
with the time steps that the solver takes. A sample took 9 to 11 s in place of 13 s.
Stand-in tests cover the estimate, the widening and the plain bisection that a path
without a current balance falls back to.

With the bank's configuration in CI, the first whole run took 159 min of CPU, over the
150 min that a 2-core machine gives CI (Sign-off time with the bank). Its trip samples took
11 to 15 s in the 16-bit configuration and 16 to 19 s in the bank's, with eight running at
once. The search now stops at 1/8 of the 2.5 % bracket (7.5 Ohm at 2.4 kOhm, 0.16 % either
side of the result), which saves one read of eight. That is an eighth of the smallest trip
sigma of any corner (1.27 % at ff_125C_1v98 in the bank).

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
bench's own deck. With the 1:4 mirror, over the five corners of the whole `signoff run`
(work tree, extracted core), the model was 0.43 to 0.66 % below the transistors, always on the same side,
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

### Where the whole path's variance goes
The runs of this section and the next three were made with the 1:4 mirror.
Each whole-path run below has 40 samples (seeds 1 to 40, one bisection pass) at one
corner, with every block but the named one free of mismatch. The decks are scratch copies
of the trip bench's deck and netlist from `signoff sim signoff/culfuse.toml trip --corner
C --samples 2 --at passes=1 -j 2` (work tree, 1:4 mirror). In the copies, the devices of the other
blocks use copies of the kit's pfet_01v8, nfet_01v8 and res_high_po with the mismatch term
removed (not kept). With every block quiet the copy gave 2.41309 kOhm at tt_27C_1v80, the
nominal trip to the last digit, so the copied models are otherwise the kit's.

| Blocks with mismatch | tt_27C_1v80 | ff_125C_1v98 | Model term before (tt) |
|---|---|---|---|
| Mirror alone | 2.46 % | 2.10 % | 1.83 % (ratio 1.75, keep-alive 0.54 in quadrature) |
| Latch alone | 1.09 % | 1.16 % | 0.70 % |
| All but the mirror (design notes, "Trip spread above its budget") | 1.33 % | not run | 1.06 % |
| All, 200 samples (`make trip200`) | 2.89 % | 2.56 % | 2.06 % in all |

The mirror and the latch account for the shortfall. The other blocks (clamp pair, bleeds,
reference resistor, switches) make about 0.63 % together in the model, which the earlier
run without the mirror's mismatch agreed with.

### Mirror ratio and keep-alive sinks correlated
The mirror's sigma terms come from a two-point fit of each copy (output against input at
0.95 and 1.05 times the operating input). The kit's mismatch is a threshold shift, and
in moderate inversion a threshold shift moves both the slope and the intercept of that
fit. Over the 30 copies of the model bench at tt_27C_1v80, k_r / k_f and the keep-alive
difference had a correlation of 0.917 (0.935 at ss_n40C_1v62 and 0.912 at ff_125C_1v98),
and the output ratio at the operating point spread 1.84 % against 1.43 % for the slope
alone. Added in quadrature, the two terms gave 1.83 % of trip; with the correlation they
give 2.25 %.

The parameter file carries the correlation as mirror_correlation in [sigma]. The trip
sigma adds the two signed terms with it, the drawn trip mixes the keep-alive draw with
the ratio draw, and the bench prints the pair's joint term beside the single terms.

### Mirror ratio at the latch's voltages
The mirror's output ratio over the 30 copies of the model bench's mismatch deck was the
same with the outputs held at 0.05, 0.5 and 1.0 V: 1.821, 1.823 and 1.825 % at
tt_27C_1v80, and 1.478, 1.480 and 1.481 % at ff_125C_1v98 (scratch copies of the deck).
The outputs stay in saturation over the latch's swing, so the mirror bench keeps its
0.5 V level.

### Latch fed through the mirror
The latch copies of the model bench were fed from ideal current sources with 100 fF on
each input. Scratch copies of its mismatch deck at tt_27C_1v80 (30 copies, same
bisection, the last two rows with the 0.1 ns step below) gave these offsets:

| Latch inputs | One sigma (uA) | Against ideal sources, same draws |
|---|---|---|
| Ideal sources, 100 fF | 0.134 | |
| Ideal sources, 40 fF | 0.145 | correlation 0.988 |
| A mismatch-free copy of the mirror cell | 0.174 | 1.2 times the 0.143 uA of ideal sources in a deck of the same instances, correlation 0.994 |
| Ideal sources with 55 fF, 3.6 fF between the inputs and 1.76 MOhm | 0.159 | 1.17 times, correlation 0.995 |
| Ideal sources, 100 fF, 3.6 fF between the inputs | 0.142 | 1.05 times |

The mirror's output network gives most of the difference. Each part of it adds a little:
40 fF in place of 100 fF gave 1.08 times the spread, the coupling alone 1.05 times, and
capacitance, coupling and conductance together 1.17 times. Feeding every
latch copy through a copy of the mirror cell cost 9.4 s for each transient against 2.7 s,
so the bench takes the network instead. The nominal mirror run measures the output
admittance at the operating input with one output driven and the other held: the
conductance at 1 MHz, and at 100 MHz the capacitance and the coupling. At tt_27C_1v80 these
are 0.603 uS, 55.4 and 55.7 fF and 3.47 fF. The latch fixture's current sources carry the
conductance about the mirror bench's 0.5 V level, so the currents at that level are
unchanged.

With the network, the latch term at tt_27C_1v80 went from 0.74 to 0.81 % of trip, and the
nominal latch offset from -0.01 to -0.11 uA. The second moved the model trip onto the
transistors: its error fell from 0.55 to 0.03 %, so the 0.5 % left untraced in "Model
against the transistors" came from the latch's input network.

Part of the latch's spread in the path is still not in the model. The latch alone gave
1.09 % of trip in the path at typical and 1.16 % at ff, 125 C, against 0.81 and 0.82 % in
the model. Sixty latch copies of the final bench's deck (scratch run of its latch runner
on the same netlists) gave 0.84 and 0.85 %, so the model's figure is not a low draw. The
path holds a third more than the mirror-fed copies explain, and it was not traced
further. The 10 fF of track on each latch input in the culfuse cell is not in the fixture,
but 40 fF in place of 100 fF moved the spread by only 8 %.

### Model sigma against the whole path
The model sigma below is that of the model bench in the whole `signoff run` of the tables
(`.ci/run` on a fresh clone), and the whole-path sigma that of `make trip200`, both on the
final design (1:1 mirror of 125/1 units). The 1:4 columns are the earlier model bench and
200-sample runs.

| Corner | 1:4, model (%) | 1:4, whole path (%) | Model (%) | Whole path, 200 samples (%) | Ratio | Model error (%) |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2.06 | 2.89 | 1.455 | 1.68 | 0.87 | 0.20 |
| ss_n40C_1v62 | 2.44 | 3.36 | 1.721 | 1.76 | 0.98 | 1.14 |
| ff_125C_1v98 | 1.77 | 2.56 | 1.285 | 1.53 | 0.84 | 0.05 |
| tt_125C_1v80_rhigh | 1.92 | not run | 1.384 | not run | | 1.04 |
| tt_n40C_1v80_rlow | 2.18 | not run | 1.575 | not run | | 0.01 |

The model is within 15 % of the whole path at tt_27C_1v80 and ss_n40C_1v62, and 16 %
below it at ff_125C_1v98, where the aim is missed by one point. A 200-sample sigma is
itself uncertain by about 5 % and each model term, from 30 copies, by about 13 %. Three
changes were made to close the gap, each recorded above: the mirror's ratio and keep-alive
terms with their correlation, the latch fed through the mirror's output admittance, and
the mirror checked at the latch's voltages (no effect). The latch's spread in the path is
still about a third above its copies' at ff, 125 C, and that was not traced. The miss
stays in signoff/pending with its figure. The trip window rows use the model's sigma:
model_trip_low is lowest at tt_n40C_1v80_rlow with 1.917 kOhm (limit 1.7) and
model_trip_high highest at tt_125C_1v80_rhigh with 2.986 kOhm (limit 3.5).

### Model sigma after the latch change
With the cascoded latch, the 8/1 pair and the current limit, `make trip200` (200
samples a corner, 2026-12-26) gave the whole-path sigma below, with no undecided bisection
step in any of the 600 samples. The model column is the model bench at each corner
(`signoff sim signoff/culfuse.toml model`, the same figures as the whole run of the tables).

| Corner | Model (%) | Whole path, 200 samples (%) | Ratio | Whole-path mean (kOhm) |
|---|---|---|---|---|
| tt_27C_1v80 | 1.386 | 1.552 | 0.89 | 2.401 |
| ss_n40C_1v62 | 1.625 | 1.359 | 1.20 | 2.648 |
| ff_125C_1v98 | 1.370 | 1.484 | 0.92 | 2.168 |

The aim of 15 % is now met at tt_27C_1v80 and ff_125C_1v98 and missed at ss_n40C_1v62,
where the model is the wider. The model's mirror fixtures hold the outputs at 0.5 V,
while the cascodes now hold them near 1.15 V at ss, -40 C. Moving the fixtures to 1.15 V
changed the model's sigma there from 1.6247 to 1.6254 % (one attempt, in a scratch copy),
because the output units stay saturated either way. The cause is the first read that the
trip bench makes: the mirror diodes start at vdd after en and are still settling at the
strobe, 60 ns after sense, at ss, -40 C. The same 30 samples bisected with the strobe 60 ns
and 200 ns after sense (`signoff sim benches/trip200.toml trip_spread --corner ss_n40C_1v62
--samples 30 --at tsettle=60n,200n`) gave 1.43 and 1.95 %, so the settled read
that the model describes is the wider one, and the model lies between the two. The model's block runs are all settled, and the
miss stays in signoff/pending with its figures.

### Model sigma after the first bit's longer settling
With the first bit strobed 90 ns after sense (Open first bit decides late at slow and
cold), 200 whole-path samples at ss_n40C_1v62 spread 1.973 % one sigma, with 3 sigma
from 2.495 to 2.809 kOhm and no undecided step (`signoff sim benches/trip200.toml
trip_spread --corner ss_n40C_1v62 --samples 200 -j 8`, 0a645e7). The 200 samples of the
60 ns first bit gave 1.359 %, so the settling mirror had hidden a third of the spread, as
the 30 samples with the strobe 200 ns after sense (1.95 %) had shown. The model gives
1.645 % there, now 17 % below the whole path in place of 21 % above it, and the aim of
15 % stays open in signoff/pending. tt_27C_1v80 and ff_125C_1v98 were not rerun with 200
samples.

### Quiet copies of a cell inside a mismatch run
A subcircuit that wraps a cell and sets `.param MC_MM_SWITCH=0` inside itself makes every
kit device below it free of mismatch, while the rest of the deck keeps its draws. A scratch
mirror deck with three wrapped copies gave three identical outputs. The bench does not use
this, but it is the cheaper way to take a block's mismatch out of a whole-path run than
copying the kit's models.

### Model bench failures met on the way
- The model bench exited with `ModuleNotFoundError: No module named 'scipy'` on this
  machine. It was installed with pip as the CI script does.
- `signoff sim ... trip --samples 1` is refused ("--samples 0, or 2 or more"), so the
  decks for the scratch whole-path runs came from a two-sample run.
- The first comparison of the mirror-fed latch with ideal sources gave a correlation of
  0.12 between the two decks' offsets, because the added bias and OTA devices changed the
  order of the mismatch draws. It was repeated with two decks of the same instances, the
  mirror outputs of one held at 0.5 V.
- In ngspice, `ac lin 2 1e6 1e8` gave one data row, and indexing its result failed with
  "indexing a scalar". The mirror bench runs one single-frequency ac at each frequency.
- Times on this machine move with the other work on it (load average 4.5 to 5.5 during
  these runs), so the before and after times were taken one after the other.
- With the 1:1 mirror the bench stopped at every corner with "fuse_ratio = 1.00292285
  outside 0.1 to 0.5", because the parameter check still bounded the mirror ratios for
  1:4. The bounds of fuse_ratio and reference_ratio are now 0.1 to 2.0.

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

### Noise band against the measured capacitance
The noise integral ends at 250 MHz, from a latch that integrates its input for about 2 ns
on 100 fF. With the 1:4 mirror the outputs measured 53 to 58 fF at the five corners,
which would have nearly doubled the band. With the 1:1 mirror each latch input carries
about 226 fF at four times the current, so the inputs charge at about the same rate and
the band stays near 250 MHz. The noise estimate is an upper bound hundreds of sigma away
from both fuse limits in either case.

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
trip still held. WAKE stays at 3 cycles, since bias, catch and park are ready within 25 ns
of en. The first bit after en later got 9 cycles of its own (FIRST_SETTLE), since its
mirror diodes start from vdd (Open first bit decides late at slow and cold).

bitread takes settled_pct from a second transient with the strobe 1 us late only when it
is run with `--at settled_run=1`. That run took three quarters of each bitread's 95 s,
and no row reads its figure, so the sign-off run leaves it out.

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

### Scratch decks lost the sequencer
The first scratch copies of the readout deck read no fuse at all, because ngspice lowers
the case of the path in `sim_args` and the sequencer's file was not found ("Unable to
open input file"), so en never rose. The scratch decks use a link with a lowercase name
and signoff's `.spiceinit`.

### Garbled derate read as its leading digits
The flow script read the derate of each `set_timing_derate` line up to its first
character that was not a digit, so a garbled `1.o5` became 1 and the derate figure 0.
The value now has to end the line, and a garbled line fails the bench.

### Slack by corner in OpenROAD
OpenROAD 26Q2 has no command for the worst slack of a named corner. The flow script
times each Liberty corner in its own OpenROAD session on the final database and
parasitics, with one corner loaded at a time.

### A q edge on the capture edge in Icarus
The bench's model latch can resolve exactly one clock period after the strobe, which puts
its q edge on the capture edge. In every such case Icarus ran the model before the
capture register, so the sequencer always took the resolved pair, and a read_error flag
that sampled q and qb apart from the shadow bit would have passed. The model can now wait
out the rest of that time step (`#0`) before it resolves. One case then misses the edge,
and the bench checks both outcomes against the shadow bit.

### Sequencer faults after the capture register
The planted sequencer patches stopped applying once q and qb were captured into a
register of their own, because their context lines had changed. They were written again
against the new source. The early-capture fault now moves the capture register onto the
edge that raises strobe, and the logic bench still fails under each of them.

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

### Mirror row at 1:1
The mirror row holds 43 slots: each half is a dummy, eight pieces, a dummy, a well tap, a
dummy, eight pieces and a dummy, and the right half is the left half reversed about a tap
in the centre, so all four devices share one centroid. Every unit is still drawn as two
half-width pieces. With twice as many pieces in a half row, the taps in the middle of
each half keep every piece within the 15 um latch-up distance. The extracted ofuse and
oref carry 63.3 and 63.9 fF to vdd and 15.0 and 14.9 fF to their own diode nets, so the
vdd shields still match the two outputs. `signoff run signoff/core.toml` (work tree) ends
SIGNOFF PASS with DRC, LVS and the planted layout fault, and its mirror rows give three
sigma of -3.71 to +3.50 % over 30 samples at the three main corners (6.15 % at 1:4) and a
mean of -0.11 to -0.08 %. The row mirror_ratio_mismatch now allows 4.5 % in place of 7.5
%, so a return to 1:4 fails it. At the budget of 1.3 % of the trip (1.0 % of the ratio at
the weight of 1.30, 3.0 % at three sigma) the mirror alone is still over at ss, -40 C,
and the whole path meets its 2 % because the rest of the spread fell with it.

### Mux drawn
The mux is drawn as one row of 32 nfets of 9/0.15 with a column of logic above each slot.
The row holds the 16 pass switches, the replica switch and the 15 dummies on sref, each
the same generated device with the same neighbours. The replica sits in slot 15, between
switches 7 and 8, so that a gradient along the row moves it with the middle of the
switches, and the farthest switches (0 and 15) are eight slots away. The dummies fill the
ends. Above each switch and the replica a column holds the driver, the NAND with en and
the row NOR, and the columns above the dummies hold the address buffers and the
predecoders. Every column routes its nets on four metal2 tracks, and en, the address
terms, lowsel, highsel and the supply rails run across the columns on metal3. Every
device and size is that of the schematic, so `cells/mux_gen.py` is unchanged.

The replica rows of `signoff/core.toml` take the replica's resistance less that of the
selected switch at 80 uA, with bl and sref held at 0.2 V and 2.4 kOhm on every fuse pin
and on rtop (`signoff sim signoff/core.toml cell_mux --samples 30 -j 2`, work tree). The
switch measures about 96 Ohm at typical, 103 Ohm at ss, -40 C and 111 Ohm at ff, 125 C.

| Corner | Switch 0, mean | Switch 0, mean and 3 sigma | Switch 15, mean | Switch 15, mean and 3 sigma |
|---|---|---|---|---|
| tt_27C_1v80 | -0.03 Ohm | -1.88 to 1.82 Ohm | -0.13 Ohm | -2.22 to 1.96 Ohm |
| ss_n40C_1v62 | -0.04 Ohm | -2.49 to 2.41 Ohm | -0.17 Ohm | -2.93 to 2.60 Ohm |
| ff_125C_1v98 | -0.03 Ohm | -1.99 to 1.93 Ohm | -0.13 Ohm | -2.34 to 2.07 Ohm |

The limits come from the trip budget, which gives the switches 0.2 % of the trip
at one sigma. At the lowest nominal trip (2.17 kOhm at ff, 125 C) that is 4.3 Ohm, the
limit of the mean, and three times that is 13 Ohm, the limit of the 3-sigma bounds. The
extraction holds no wire resistance and the kit's models no gradient, so the simulated
mean is that of the mismatch draws alone.

With the mux drawn, the trip, readout, open_first and bitread benches at the three main
corners match the runs with the mux on its schematic (`signoff sim signoff/culfuse.toml
trip readout open_first bitread --corner tt_27C_1v80,ss_n40C_1v62,ff_125C_1v98 --samples
0 -j 2`, work tree, with and without the mux's layout key):

| Corner | Trip, schematic / drawn | Readout fuse voltage | Open first bit | Read time, 5 kOhm |
|---|---|---|---|---|
| tt_27C_1v80 | 2.4014 / 2.4014 kOhm | 0.2014 / 0.2010 V | 0.2012 / 0.2009 V | 91.383 / 91.383 ns |
| ss_n40C_1v62 | 2.6475 / 2.6475 kOhm | 0.2028 / 0.2024 V | 0.2026 / 0.2021 V | 91.706 / 91.716 ns |
| ff_125C_1v98 | 2.1670 / 2.1670 kOhm | 0.2219 / 0.2233 V | 0.2219 / 0.2233 V | 91.388 / 91.388 ns |

No bit was misread and read_error stayed low at every corner. The open first bit at the
two crossings of `signoff/culfuse.toml` gave 0.2171 / 0.2179 V (resistor high, 125 C) and
0.2015 / 0.2011 V (resistor low, -40 C). The model bench on the drawn mux gave
model_trip_high 2.980 kOhm at worst (tt_125C_1v80_rhigh), as before.

### Open first bit decides late at slow and cold
At ss, 1.62 V, -40 C the open fuse read first after en took q past half the supply 9.8 ns
after the strobe with every block on its schematic, against the capture 10 ns after it.
The drawn mux (56 fF on en at first, 50.7 fF once its en line was shortened) and the
drawn latch (31 fF of wiring on each latch node) made it 10.55 ns, so the sequencer would
have stored both outputs low and raised read_error on a blown first fuse. The row
fuse_voltage_open_first did not show it, because the open_first deck's measure was named
after the figure and ngspice printed it whether or not the fuse read 1.

The cause is the reference mirror. Its diode gate carries the gates of eight 125/1 units,
about 8 pF, and sits at vdd until the first sense. The reference leg then pulls it down
at about 22 mV/ns, so the diode reaches its level (0.48 V) only about 60 ns after sense,
and until then the reference output sources under 1 uA into the latch (bitread with
1 GOhm at ss_n40C_1v62, nodes written with wrdata in a scratch copy). Later bits start
from diodes that the keep-alive sinks hold near their level.

The sequencer now gives the first bit after en 9 cycles from sense to strobe
(FIRST_SETTLE), and every later bit keeps 6. With the strobe 90 ns after sense the open
first fuse at ss_n40C_1v62 reads 1 with q up 4.7 ns after the strobe (bitread with 1 GOhm
and the strobe moved 30 ns later, work tree at 75d7618). A bit read takes 121.8 to
124.8 ns from en at the three main corners (`signoff sim signoff/culfuse.toml bitread
--corner tt_27C_1v80,ss_n40C_1v62,ff_125C_1v98 --samples 0`, same tree), inside the
specification's 200 ns and over its 100 ns stretch row, which the first bit met before
(91 to 94 ns). The deck now measures the peak under another name and prints fuse_v_max
only when the fuse read 1, and a stand-in test checks that an undecided first fuse prints
no figure.

### Wire loads and resistance of the mux
The extracted mux carries 68.7 fF of wiring on bl and 70.9 fF on sref, most of it on the
metal3 buses over the switch row and their runs to the north edge. The estimates of the
benches' copy of the macro stand for the wiring between the blocks only (Macro assembled).

Wire resistance is not extracted. From the drawn widths (125 mOhm a square on metal2, 47
on metal3) the fuse leg carries about 4.1 Ohm of metal from the bl pin to fuse 15 and 7.2
Ohm to fuse 0, and the reference leg about 7.7 Ohm from the sref pin through the replica
to the rtop pin. rtop runs 2 um wide to bring the two legs this close. The difference
would raise the trip by 0.5 to 3.6 Ohm, under the 4.3 Ohm that the mean row allows.

### Mux layout slips
- LVS first found 125 nfet bodies on an untied substrate. The metal1 stub from the vss
  strip ended at the p ring's corner, but the kit ring's metal1 starts 0.025 um inside
  it. The stub now runs 0.5 um into the ring's side.
- DRC found metal1 notches where a 0.23 um stub met a 0.26 um via pad next to a strip.
  Stubs are now as high as the via pads.
- The dummies' gate contacts are tied to the ring by local interconnect, which left their
  metal1 (0.067 um2) under the minimum area. It is widened to 0.4 by 0.26 um.

### Replica fault drawn too
The planted replica fault gave the replica the decoder's width in `cells/mux_gen.py`
alone, which a drawn mux would show as an LVS mismatch rather than as the circuit slip it
stands for. The patch now sets the same width in `layout/mux.tcl`, LVS still matches, and
its build is `make mux layout`. Under it the transistor trip at typical rises from 2.401
to 3.925 kOhm and model_trip_high reads 4.195 kOhm against 3.5 (`signoff sim
signoff/culfuse.toml model --corner tt_27C_1v80 --samples 0`, scratch copy of the work
tree with the patch applied). Since the mux has rows of its own, the fault is judged by
mux_replica_mean in the core configuration, where the replica is about 13 times as
resistive as a switch, and no longer by the model bench (Sign-off time with every block
drawn).

### Latch drawn
The latch is drawn in five rows, from north to south: PMOS logic, NMOS logic, the cross
pair, the reset devices and the cascodes. The logic rows mirror each other about the
centre, with the fuse side to the west and the reset and arm gates in the middle. The
cross pair is two fingers of 4/1 a side (ABBA), the reset devices and the cascodes four
fingers of 2/0.15 and 2.5/0.15 a side (ABBA ABBA), each row with a dummy at both ends. LVS
merges the fingers into the schematic's devices, which are unchanged.

In an ABBA row the two latch nodes have different neighbours, so the order of their
tracks in the four channels of the matched rows sets a systematic offset. Over the 16
orders the nominal offset at typical ranged from -0.65 to +1.45 uA, and the order kept
gives +0.12, +0.04 and +0.11 uA at tt, ss and ff (0.001 uA on the schematic). The two
nodes carry 30.7 and 31.5 fF of wiring.

Row latch_offset takes the input current difference at which q and qb change places,
with 95 uA and 370 fF on each input, by bisection over 6 uA with the outputs read 10 ns
after the strobe. The budget gives the latch 1 % of the trip at one sigma, and 1 uA moves
the trip 1.28 % at typical (1.42 % at ss and 1.17 % at ff), so 3 sigma is held to 2.3 uA.
A tighter 2.1 uA from the ss sensitivity would pass or fail on the draw alone: an earlier
layout gave 2.00 and 2.13 uA at ff over 30 samples, where 200 samples give about 1.6.

| Corner | Sigma, drawn (30 samples) | Sigma, schematic (30 samples) |
|---|---|---|
| tt_27C_1v80 | 0.312 uA | 0.339 uA |
| ss_n40C_1v62 | 0.301 uA | 0.277 uA |
| ff_125C_1v98 | 0.482 uA | 0.485 uA |

At ff, 200 samples give 0.502 uA and a range of -1.38 to 1.63 uA (`signoff sim
signoff/core.toml cell_latch`, work tree of the latch). The wiring on armed (about 8 fF)
slows the weak 0.42/1 pull-up, so hold now falls 1.99 ns after the strobe at tt, 3.30 ns
at ss and 1.41 ns at ff, against 0.73, 1.09 and 0.55 ns on the schematic. No row depends
on it, since q waits for the latch nodes longer.

### Limit drawn
The four 2/1 sinks sit in one row between two dummies on one nbias track, with the diode
and the pull-down in the same p-tap ring. The sense PMOS has its own n-well ring. The
first cut put vg's metal3 column 0.44 um from the capacitor's bottom plate, which both DRC
decks refused (1.2 um to the bottom plate, 1.34 um from capm). The column now sits 1.4 um
away. The MIM generator draws the bottom plate's metal4 strap on its east side whatever
its options say, so the capacitor is flipped to bring the top plate's strap to vg on the
free side. With the drawn limit the fuse-current ripple with 100 Ohm at
tt_125C_1v80_rhigh is 0.773 %, against 0.692 % with the limit on its schematic (limit 1 %),
and a short draws 1840 to 2307 uA at the three main corners.

### Macro assembled
`layout/culfuse.tcl` reads the seven GDS files and places the cells as they are, with the
latch flipped east-west so that its inputs face the mirror's outputs. The mux lies along
the south edge with its fuse pins on it. A south channel above it joins the mux, the
limit and the reference resistor below to the OTA, the clamp pair and the mirror above,
and a north channel joins the control pins. Straps run straight: metal3 east-west in the
channels, metal4 north-south over the cells, metal2 for short stubs. Every control, bias
and supply pin is on metal4 at the north edge. The macro is 170.68 by 188.0 um. DRC is
clean and LVS matches, and Magic writes the LEF with every pin on its label only and the
rest as obstruction.

Three slips met on the way:
- The mirror's west end is closed by a metal2 strap of vdd that runs across the ends of
  its drain and output tracks, so stubs drawn west from them shorted all four to vdd.
  The tracks are now taken up to metal3 just inside the end.
- The first ground contact on the mirror landed on the metal1 of a sink device, read
  from a merged bounding box instead of the label's own strip, and shorted dref to vss.
  It now lands on the ring strip at the south edge with an east-west pad.
- The first via for vref landed on a metal3 column of the OTA's hold net. It now drops
  between columns and steps west of the ibias column on metal4.

The macro's schematic holds the seven blocks only. The benches of the read path read
`benches/culfuse_wired.spice`, a copy with the same blocks, the estimated wire load of
each net and an ammeter in each latch input, since an extracted latch renumbers the
devices whose currents bitread and decide read before. A test keeps the copy's blocks equal
to the macro's. `scripts/wire_loads.py` takes each net's capacitance in the extracted
macro less that of the same net in the blocks extracted alone, coupling included. The
first estimates on vg (25 fF) and nbias (15 fF) were under their wiring, whose straps run
to the limit in the south-east corner, and they are now 40 and 30 fF. With them every
estimate covers its net (`signoff extract signoff/core.toml` of the macro and the seven
blocks, then `python3 scripts/wire_loads.py`, at 75d7618; the test
tests/test_wire_loads.py repeats it on every run):

| Net | Estimate (fF) | Macro (fF) | Blocks alone (fF) | Wiring (fF) |
|---|---|---|---|---|
| bl | 40.0 | 128.1 | 98.5 | 29.6 |
| sref | 40.0 | 109.0 | 94.4 | 14.6 |
| vg | 40.0 | 94.4 | 60.8 | 33.6 |
| nbias | 30.0 | 88.0 | 61.4 | 26.5 |
| dfuse | 20.0 | 277.1 | 260.1 | 17.0 |
| dref | 20.0 | 263.7 | 260.8 | 2.9 |
| ofuse | 10.0 | 159.0 | 158.1 | 0.8 |
| oref | 10.0 | 160.2 | 159.6 | 0.6 |
| rtop | 10.0 | 24.9 | 23.8 | 1.0 |

The loop bench keeps its own 50 fF on bl, vg, dfuse and dref, above each of these.

## 64-bit bank

### Bank sequencer configuration
The bank's logic bench and flow were first listed in a configuration of kind analog, which
signoff refused: there every command bench must name a cell and read its netlist. The
16-bit macro's configuration is of kind models for the same reason, so culfuse64.toml is
too, with its analog benches, the cells that they simulate and the logic rows in one file.

### Bank flow beside the 16-bit flow
The 16-bit flow script cleared all of build/flow before it ran, and the bank's work folder
sits inside it, so a 16-bit run would have wiped the bank's results. Each design now
clears only its own entries.

### Icarus on the bank's testbench
- Icarus 13 stopped with an internal assertion on a variable index into a member of a
  packed struct. The testbench copies the shadow word into a local first.
- `before` and `local` are keywords of SystemVerilog and gave syntax errors as names.
- `always_comb` over the pattern look-up was made sensitive to whole vectors. An explicit
  sensitivity list replaced it, and both twin words are set in one assignment, so the
  bench never looks up a half-changed pattern.
- The first check of the time that en is high took it at the clock edge after en fell,
  5 ns long. It now times en from its own edges: 1285 cycles, 12.85 us at 100 MHz with
  the signed-off parameters.

### Bank model stand-ins
- Once the bank's copy with wire loads came in, the model bench's stand-in tests stopped
  with a singular matrix at xdut.xmux.grp4. The copy loads every group node, and the
  stand-in mux left grp1 to grp7 without a DC path. They are now held at vss through
  1 kOhm.
- The bit rates printed with six significant digits showed the 0 bit and the intact fuse
  as equal (-531693 on the stand-ins), which hid the 0.30 between them in log10. The
  four bank rates print with two decimals.
- A test expected 1 - (1 - q)^2 to be exactly 2q at q = 10^-6 and missed by 2e-7 in log10.
  The exact value q (2 - q) is tested there, and 2q only below 10^-16.

### Leg currents of the mux cell bench
The first cell bench of mux64 took the leg currents from a transient. The current of the
ideal source on bl rang with the trapezoidal integration while every node voltage was
steady, and gave 137 to 543 Ohm for the same pair of switches. The resistances now come
from an operating point at each address, and the transient only checks the group nodes.

### Group hold not seen at DC
At DC the off local switches keep an unselected group node near vss even without its
hold device (0.071 mV at tt, 0.45 mV at ff), so a DC check could not tell a missing hold.
The cell bench now steps the address back from a group whose fuses are open. Without the
hold devices the deselected node stays at 172.5 mV, and with them at 5 uV. signoff read
those few uV, printed in mV, as a figure without its unit prefix, so the bench lists the
figure in as_printed.

### First bit behind the two-level mux
With the 16-bit macro's 90 ns from sense to strobe, the bank's first bit read in 121.8 to
124.8 ns at the five corners, over the bank's 100 ns row. With 60 ns alone, an open first
fuse at ss_n40C_1v62 decided 11.3 ns after the strobe, past the capture, because the two
mirror diode gates (about 8 pF each) start at vdd and the reference leg alone brings its
gate down in about 60 ns. The bank's top level has a prebias cell, and no block was
changed. A latch set while en is low and cleared by the first sense connects each diode
gate to vss through its own res_high_po resistor during the wake, so the diode takes
over as it turns on. Both sides are the same, and the sink is off from the first sense.

| Sink | Open first fuse at ss, -40 C, after the strobe | Supply during the wake at tt (average) | Note |
|---|---|---|---|
| none | 11.3 ns (0.7 uA of difference) | 132 uA | misses the capture |
| about 2 kOhm | 4.73 ns | 1.0 mA | |
| about 3 to 8 kOhm (13 to 35 um long) | 4.72 to 4.73 ns | 746 to 356 uA | |
| about 16 kOhm | reads right | | a 5 kOhm read still 57 % from its settled difference at 60 ns |
| about 6 kOhm, 26 um long (kept) | 4.73 ns | 405 uA (624 uA peak) | |

With the 6 kOhm sinks and 60 ns from sense to strobe, the first read took 91.8 to 94.8 ns
for 1 kOhm, 5 kOhm and an open fuse at the five corners and at ss, 125 C and ff, -40 C,
and an open first fuse put 0.2295 V on itself at ff_125C_1v98 (bank_bitread and the open
first deck, `--at tsettle=60n`, at 86d3fc7). Near the trip the current difference at 60 ns
was within 0.15 % of the settled one at tt, ss and ff. The wake draws at most 848 uA at ff,
and the read current row, taken during sense, does not change. The bank's sequencer now
strobes its first fuse 6 cycles after sense, as it does every other.

An attempt to take the open-first baseline with a 10 mm res_high_po switched off in place
of no sink put its own capacitance on the diode gates and a 4.6 mA spike at en, so the
bank without the cell served as the baseline.

### Open first fuse in the bank
The bank read's first fuse is open, and the row bank_fuse_voltage holds every fuse of the
first 16 reads at 0.25 V, so the bank has no separate open-first bench. Its early-output
row takes a short and 100 Ohm, where the bound is engaged, since the 16-bit row holds the
same latch with 5 kOhm and an open fuse.

### Prebias missing from the model bench's cell lists
Once the prebias was instanced in the bank's copy with wire loads, the CI run at 9bcdac9
stopped in `make test`: eight stand-in tests of the bank model bench failed with "unknown
subckt" for xprebias, because a command bench gets only the cells that its entry lists,
and neither the stand-in configuration nor culfuse64.toml listed prebias for the bank
model. Both lists now hold it, and the stand-ins have an idle prebias. When the new trip
search was merged with the bank model, the model bench's stand-in tolerance still named the
old eleven-step bisection. It passed by chance and now follows the search's last bracket.

### Sign-off time with the bank
Each `.ci/run` below ran on a fresh clone with an empty HOME on the 8-core machine, whose
speed varied from run to run by about a fifth for the same benches.

| Commit | Wall time | User CPU | What changed |
|---|---|---|---|
| f937519 | 27.8 min | 124.7 min | the bank added, trip search of eight reads at 2 ns, first bit of the bank 90 ns after sense (bank_read_time open) |
| 48363e1 | 30.8 min | 159.1 min | the prebias, the bank's first bit 60 ns after sense |
| 8542369 | 28.3 min | 144.3 min | trip search of seven reads, the bank's bit read ending after its capture |
| 409decf | 28.5 min | 145.9 min | the bank's trip row at all five corners, the plots taking the sign-off run's runs, the mux cell and loop rows at the ends of their ranges |
| 33f3aa5 | 27.3 min | 142.2 min | one function for the datasheet tables of printed figures |
| 8a37425 | 35.8 min | 191.8 min | fuse pin pull-downs in both muxes, the fuse voltage benches at a truncation error tolerance of 0.5, the bank read's reset and its stand-in tests |
| 2d1ddc0 | 44.6 min | 247.1 min | documents and one merged test only, on the same benches |

In the run at 48363e1 the benches took about 76 min of CPU in the 16-bit configuration
(trip 32, readout 9.5, model 7.7, decide 4.1), 68 min in the bank's (trip 26, model 10.7,
bank read 10.5, bit read 6.7) and 17 min in the core configuration. A bank run holds
793 kit devices, against 522 in the 16-bit path, and its subcircuit and parameter
expansion took 12.4 s against 3.9 s (ngspice's rusage on one sample's deck of each), so
every bank run costs about 10 s more than its transient.

The bank's trip row first listed no corners, and signoff runs a sampled row without its
own corners at the typical corner alone, so in the runs above the 1.7 to 3.5 kOhm row
held the bank at typical only and the stretch row at the three main corners. The row now
lists all five corners, which adds 60 samples. To pay for them, the plots take the
sign-off run's own bit read, loop and short runs where it made them (19 of the 31 runs),
the mux cell rows take the first and last address, and the bank's loop row the ends of
the fuse range, 200 Ohm and 50 kOhm.

The run at 8a37425 is over both aims. From the run folders' times its benches took about
168 min of CPU, of which the bank trip took 58.9 (150 samples, 18.2 to 35.4 s each by
corner), the 16-bit trip 28.3, the bank read 14.3 and the readout 11.5. The fuse pin
pull-downs add 129 kit devices to the bank's netlist of about 780, and ngspice's subcircuit
and parameter expansion grows with about the square of the device count (300, 600, 900 and
1200 lone nfet_01v8 took 1.4, 4.1, 9.5 and 20.5 s to expand in a scratch deck), while the
matrix gains about 650 equations. Run side by side on the work tree, eight bank trip
samples at once took 22.5 s each with the pull-downs against 19.6 s with the mux64 of
7b7616d at tt_27C_1v80, and 29.7 s against 20.4 s at tt_n40C_1v80_rlow. The 16-bit mux
adds 17 devices, and its trip samples took 9.7 to 12.8 s, as before. The truncation error
tolerance of the fuse voltage benches cost little: a bank read at tt_27C_1v80 took 114 s
with the default and 119 s with 0.5. No saving was found that does not take samples,
corners or devices out of a row, so the overrun is listed in signoff/pending (ci_time).

### Whole 64-bit read on transistors
`make bank-read` reads all 128 fuses of the bank's pattern at tt_27C_1v80 with the bank's
sequencer in co-simulation, outside CI. At 94597f1, before the prebias, all 64 bits read
right in 636 s of one thread. At 4a060a9, with the prebias and the first fuse strobed 60 ns
after sense, all 64 bits read right in 544 s, with pair_mismatch high at index 3 (bits 40
and 63 disagree too), read_error low and at most 0.2048 V on any fuse. With the fuse pin
pull-downs and the benches taking both signs (work tree of 9ab81bc), all 64 bits read right
in about 21 min of one thread, with the same flags and no fuse more than 0.2048 V from
vss. The truncation error tolerance of 0.5 and the larger netlist make it slower.
