# Park after a shorted fuse

## Circuits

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
the same spike but was not traced. The fix belongs to the
mux (a slower switch gate edge, or the fuse pin held while its switch turns on), which
was not changed here, so the miss stands.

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

### Scratch decks lost the sequencer
The first scratch copies of the readout deck read no fuse at all, because ngspice lowers
the case of the path in `sim_args` and the sequencer's file was not found ("Unable to
open input file"), so en never rose. The scratch decks use a link with a lowercase name
and signoff's `.spiceinit`.

## Results

`signoff sim signoff/culfuse.toml loop loop_schematic bitread open_first idd readout
--corner tt_27C_1v80,ss_n40C_1v62,ff_125C_1v98,tt_125C_1v80_rhigh,tt_n40C_1v80_rlow
--samples 0 -j 2` (work tree, extracted ota, clamp_pair, mirror and ref_res):

| Corner | Fuse voltage | Open first bit | Phase margin, extracted | Phase margin, schematic | Read time | Bits misread | Read current | Power-down current |
|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 0.213 V | 0.201 V | 87.0 deg | 84.4 deg | 93.61 ns | 0 | 467 uA | 0.0020 uA |
| ss_n40C_1v62 | 0.205 V | 0.202 V | 91.1 deg | 90.7 deg | 94.20 ns | 0 | 445 uA | 0.0018 uA |
| ff_125C_1v98 | 0.223 V | 0.218 V | 77.9 deg | 76.2 deg | 93.46 ns | 0 | 484 uA | 0.0171 uA |
| tt_125C_1v80_rhigh | 0.220 V | 0.215 V | 90.9 deg | 88.1 deg | 94.07 ns | 0 | 453 uA | 0.0111 uA |
| tt_n40C_1v80_rlow | 0.227 V | 0.202 V | 81.2 deg | 78.7 deg | 93.27 ns | 0 | 485 uA | 0.0017 uA |

`make crossings JOBS=2` (work tree, extracted core):

| Crossing | Trip | Fuse voltage | Open fuse after a short | Open first bit | Phase margin | Read time | Bits misread |
|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 125 C | 2.866 kOhm | 0.223 V | 0.223 V | 0.220 V | 87.0 deg | 94.18 ns | 0 |
| ff, 1.98 V, -40 C | 2.026 kOhm | 0.265 V | 0.228 V | 0.200 V | 80.2 deg | 93.10 ns | 0 |
| tt, 1.8 V, 125 C, resistor high | 2.878 kOhm | 0.220 V | 0.220 V | 0.215 V | 88.1 deg | 94.07 ns | 0 |
| tt, 1.8 V, -40 C, resistor low | 2.019 kOhm | 0.227 V | 0.227 V | 0.202 V | 78.7 deg | 93.27 ns | 0 |

The phase margin is the lowest over 200 Ohm, 1 kOhm, 5 kOhm and 50 kOhm, in the crossings
table also over the extracted and schematic loops, and the read time is the longer of
1 kOhm and 5 kOhm. The open fuse after a short is bit 10 of the readout. The 50 kOhm fuse
after a short (bit 12) sees 0.202 to 0.220 V at the five corners and at three crossings.
At ff, 1.98 V, -40 C both it and the next 50 kOhm fuse take the address edge spike
described above, and the row fuse_voltage_margin is missed there (0.265 V). Every other
row holds at every corner and crossing. `signoff run signoff/core.toml -j 2` ends
SIGNOFF PASS on the redrawn ota, and the readout tests of the stand-ins pass
(`python3 -m pytest tests/test_measurements.py -k "readout or bit_errors"`, 4 tests).

Not run: the whole `signoff run signoff/culfuse.toml` (trip rows with 30 samples, the model
bench and the planted faults), `make trip200` and the rest of the test suite. The drawn
change adds one device to row D of the ota, and one more routing track makes the cell
0.5 um taller, 4357.4 um2 in place of 4336.2 (bounding boxes of the two GDS files).

## Review

| # | Finding | Failing case | Severity | Fix | Test or run that covers it |
|---|---|---|---|---|---|
| 17 | A shorted fuse drives vg to the top of its swing, and the fuse read next inherits the charge left on the Miller capacitor | Open and shorted fuses read in turn: 0.297 V on the open fuses at ss, 1.62 V, 125 C, 0.288 V at tt, 125 C with the high resistor corner and 0.261 V at ff, 1.98 V, 125 C; 0.283 V on a 50 kOhm fuse after a short at ss, 1.62 V, 125 C; without shorts, 0.274 V on an open fuse after 200 Ohm at ss, 1.62 V, 125 C (limit 0.3 V) | Serious | The Miller capacitor is shorted by a switch on park while sense is low, so every read starts from the state of the first read after en | readout pattern with a short before an open fuse and before a 50 kOhm fuse; rows fuse_voltage and fuse_voltage_margin (0.25 V) at the five corners; `make crossings` |
| 19 | The gate edge of a pass switch is coupled onto its fuse pin as the switch turns on, while bl is held at vss | ff, 1.98 V, -40 C: a 30 ps peak of 0.265 V on a 50 kOhm fuse whose address follows three toggled address bits, 0.256 V on the next 50 kOhm fuse and 0.230 V on an open fuse 0 at en (limit of fuse_voltage_margin 0.25 V); under 0.23 V at the five corners | Moderate | Open. A slower switch gate edge in the mux, or the fuse pin held while its switch turns on | `make crossings` (readout at ff_n40C_1v98) |
