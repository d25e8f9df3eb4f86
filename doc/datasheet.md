# culfuse datasheet

culfuse reads a bank of 16 one-time-programmable fuses at power-up, one fuse at a time, on
SKY130 at 1.62 to 1.98 V and -40 to 125 C. A fuse of 1 kOhm or less reads 0 and a fuse of
5 kOhm or more reads 1. The selected fuse is held at a 0.2 V read reference by a two-stage
OTA and an NMOS clamp, and its current is compared with the current of a res_high_po
reference leg of about 2.4 kOhm behind a replica switch and a replica clamp on the same
gate. Both currents are mirrored at 1:1 into a current-input latch, whose inputs are
cascoded so that it resolves within a few ns of the strobe. The nominal trip resistance
therefore follows the reference resistor, and switch resistance and clamp drop cancel to
first order. A current limit holds the fuse leg near 0.9 mA, so once the limit has settled
an unprogrammed or shorted fuse draws at most 2.5 mA. At the start of each read of a short
the supply current passes 2.5 mA for some nanoseconds before the limit takes hold. The
path has no trim, so every offset below is untrimmed.

A SystemVerilog sequencer (culfuse_seq) runs the read from a 100 MHz clock and fills a
16-bit shadow register. Every block of the analog path is drawn and extracted, and the
macro is assembled from the drawn blocks, DRC clean and LVS matched, with a LEF view for
the chip that places it (Layout and views). A 64-bit bank, culfuse64, reads 128 fuses in
redundant pairs through the same blocks behind a two-level mux (64-bit bank).

## Pins and timing

### Analog macro (culfuse)

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | Powers the path up; low is power-down |
| sense | input | Releases bl and sref and lets the clamp loop regulate; low holds both at vss |
| strobe | input | Releases the latch; q and qb are valid while it is high |
| a0 to a3 | input | Fuse address, a0 is the least significant bit |
| ibias | input | 10 uA bias current sunk by the host through an NMOS mirror output |
| vref | input | 0.2 V read reference (simulated through 1 kOhm) |
| q | output | High when the fuse current is the smaller, so the fuse reads 1 |
| qb | output | High when the fuse current is the larger, so the fuse reads 0 |
| fuse0 to fuse15 | analog | Fuse terminals; the other end of each fuse is at vss |

Both q and qb are low while strobe is low. They are held low for 1.4 to 3.3 ns after the
strobe on the drawn latch (design notes, "Latch drawn") while the latch nodes leave vss.
For a fuse near the trip, at 1.98 V and -40 C, q and qb can both rise briefly before the
latch resolves, so sample them only at the capture, 10 ns after the strobe, as culfuse_seq
does.

### Layout and views

The macro is 170.68 um wide and 188.0 um tall (32,088 um2), with its origin at the
south-west corner. The 16 fuse pins lie on the south edge on metal2, and every other pin
on the north edge on metal4. `make layout` writes the GDS to build/gds/culfuse.gds and the
LEF abstract to build/lef/culfuse.lef, in which each pin is its labelled rectangle and
the rest of the metal, down to the wells, is obstruction. Neither file is committed.

| Pin | Edge | Layer | x of the pin centre (um) | Width (um) |
|---|---|---|---|---|
| vref | north | metal4 | 2.0 | 0.4 |
| vdd | north | metal4 | 20.0 | 1.0 |
| vss | north | metal4 | 24.0 | 1.0 |
| sense | north | metal4 | 30.0 | 0.4 |
| en | north | metal4 | 40.0 | 0.4 |
| a0, a1, a2, a3 | north | metal4 | 45.0, 45.9, 46.8, 47.7 | 0.4 |
| q | north | metal4 | 62.465 | 0.4 |
| strobe | north | metal4 | 69.665 | 0.4 |
| qb | north | metal4 | 70.465 | 0.4 |
| ibias | north | metal4 | 100.0 | 0.4 |
| fuse0 to fuse7 | south | metal2 | 32.48 + 3.6 n | 0.5 |
| fuse8 to fuse15 | south | metal2 | 36.08 + 3.6 n | 0.5 |

Each pin is 0.5 um deep (1.0 um for vdd and vss). Every pin of the macro is on metal4 or
below, so metal5 is free over the whole macro.

![culfuse macro layout](layout_culfuse.png)

### Behavioural view

`rtl/culfuse_model.sv` holds a module named culfuse with the pins of the macro, in the
order of `cells/culfuse.spice`, for the logic simulation of a chip that uses the macro.
It simulates in Icarus (`iverilog -g2012`), and the sequencer bench (`make logic`) uses it
in place of the macro. vdd, vss, ibias, vref and the fuse pins are inout wires that the
view neither drives nor reads. Yosys's read_slang reads the view without options, but the
view is not meant to be synthesised, and read_slang ignores its resolution delay.

| Parameter | Default | Meaning |
|---|---|---|
| FUSES | 16'h0000 | Bit n is 1 for a blown fuse at address n, which reads 1 |
| RESOLVE_PS | 5000 | Time from the rising strobe to the resolved outputs, in ps |

q and qb stay low until a strobe resolves, and unlike the macro near the trip the view
never raises both at once, so sample them only at the capture. On a rising strobe with en
and sense high the view takes the address on a0 to a3, and after RESOLVE_PS it drives q to
the addressed bit of FUSES and qb to its complement. Both outputs fall as soon as strobe
or en falls, and a strobe that ends before the resolution time leaves them low. A strobe
without en and sense high leaves both low, as the macro does with no fuse current.

### Pin limits

Every device in the macro is a 1.8 V device of the PDK (nfet_01v8, pfet_01v8), and every
figure in this datasheet was simulated with the pins in the ranges below. Keep every pin
between vss and vdd, and vdd at 1.98 V or less. The fuse pins connect straight to the
drains of the mux's NMOS pass switches and of their pull-downs. A programming pulse for a
fuse must therefore reach it through an isolation switch outside the macro, which keeps the
fuse pin between vss and vdd whenever the macro is powered.

| Pin | Conditions of every row |
|---|---|
| vdd | 1.62 to 1.98 V |
| en, sense, strobe, a0 to a3 | driven from vdd by a sky130_fd_sc_hd__inv_1 each, 0.2 ns edges at the inverter input |
| ibias | 10 uA sunk by an nfet_01v8 mirror output of 4/1; released in power-down |
| vref | 0.2 V through 1 kOhm |
| q, qb | each loaded by one sky130_fd_sc_hd__inv_1 |
| fuse0 to fuse15 | a fuse to vss; the macro holds the selected pin at 0.2 V and every other pin at vss, and no pin goes more than 0.25 V above or below vss, overshoot included (row fuse_voltage_margin, and bank_fuse_voltage for the bank's fuse0 to fuse127) |

### Sequencer (culfuse_seq)

| Pin | Direction | Function |
|---|---|---|
| clk | input | 100 MHz |
| rst_n | input | Asynchronous reset, active low; powers the path down at once |
| start | input | A rising edge starts a read of all 16 fuses |
| q, qb | input | Latch outputs |
| en, sense, strobe, addr[3:0] | output | To the analog macro |
| shadow[15:0] | output | Fuse values, bit n from fuse n, valid while done is high |
| busy | output | High from the start of a read until power-down |
| done | output | High after a complete read, until the next start |
| read_error | output | High when q and qb were equal at the capture of any bit since the start, until the next start |

WAKE, FIRST_SETTLE and SETTLE are parameters of culfuse_seq. The values below are those
that were signed off (WAKE = 3, FIRST_SETTLE = 9, SETTLE = 6).

| Step | Clock edge | Action |
|---|---|---|
| Power-up | 0 | en rises, address 0 is applied |
| Sense | WAKE (3) | sense rises |
| Strobe | sense + FIRST_SETTLE (9) for the first bit, sense + SETTLE (6) for the others | strobe rises |
| Capture | strobe + 1 | q and qb are stored together in a two-bit capture register |
| Release | strobe + 2 | strobe and sense fall, and shadow[addr] and read_error are derived from the capture register |
| Next address | strobe + 3 | the address steps, with sense low |
| Next sense | strobe + 4 | sense rises for the next fuse |
| Power-down | after bit 15 is released | en falls and done rises |

The first bit is captured 13 cycles after en, each further bit takes 10 cycles, and a
complete read takes 165 cycles (1.65 us at 100 MHz) from en to done. The address never
changes while sense is high. Bits of the previous read stay in the shadow register until
they are overwritten, so the register is valid only while done is high.

rst_n is released through two flops, so the sequencer leaves reset at the second rising
clock edge after rst_n rises and samples start from the third edge on. A start pulse that
has ended by the third edge is ignored, and a start that is still high there begins a read
at that edge. Raise start after the second rising edge that follows rst_n and keep it high
for at least one clock cycle, or hold it high until busy rises. The sequencer bench
(`make logic`) raises start as rst_n rises and checks that a pulse over the first two
edges is ignored and one still high at the third edge begins a complete read.

### Read error

Exactly one of q and qb is high at the capture of a sound read. If both are low, the
latch had not resolved when it was captured, and the shadow bit would be a silent 0. If
both are high, the latch is faulty. In either case the sequencer raises read_error.

| Event | Clock edge | read_error |
|---|---|---|
| Start | the edge that raises en | falls |
| Release of a bit whose captured q and qb are equal | strobe + 2 | rises with the write of the bit |
| Further bits and power-down | | holds |
| rst_n low | asynchronous | falls |

q and qb are sampled once, on the capture edge, into one two-bit register, and both the
shadow bit and read_error are derived from that register on the next edge. A q edge that
arrives right at the capture edge is therefore seen the same way by both. It is either
stored as a valid bit with read_error low, or stored as 0 with read_error high.

read_error stays high through the rest of the read and after done rises, and a start
pulse while busy is high does not clear it. When done rises with read_error high, you
should treat the whole shadow word as invalid and read again. If the second read also
ends with read_error high, flag the part as failed. The readout bench holds read_error
low through its 16-bit pattern at every corner (readout_flag). The read_error bench
reads once with no bias current, where q and qb stay below 11 uV at every capture and
read_error rises, and then reads the pattern with bias, all bits right and read_error
low.

### Analog timing

WAKE, FIRST_SETTLE and SETTLE count clock cycles, while the macro needs the times below. The sequencer
meets them at any clock up to 100 MHz. A slower clock lengthens every interval, and the
read current and output rows hold sense 300 ns before the strobe, as a 20 MHz clock would.

```
clk      _|^|_|^|_|^|_|^|_|^|_|^|_|^|_|^|_|^|_|^|_|^|_|^|_|^|_
en       _|^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^
sense    _______________|^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^|______
strobe   _______________________________________|^^^^^^^|______
q or qb   _______________________________________/^^^^^^^\_____
capture                                                  ^
          |<- en to sense ->|<--- sense to strobe --->|<10 ns>|
```

| Interval | Sequencer at 100 MHz | What the macro needs | Worst corner |
|---|---|---|---|
| en to first sense | 30 ns (WAKE 3) | 20 ns, the shortest simulated. With sense 20 ns after en, a first read of 1 kOhm settles to within 3 % of its final current difference by a strobe 60 ns later | ss_n40C_1v62 |
| sense to strobe, first bit after en | 90 ns (FIRST_SETTLE 9) | 90 ns. An open fuse read first puts q up 4.7 ns after the strobe with 90 ns, and 10.55 ns after it with 60 ns, past the capture | ss_n40C_1v62 |
| sense to strobe, later bits | 60 ns (SETTLE 6) | 60 ns. A read of 5 kOhm still resolves right with less, but 9.7 ns after the strobe with 50 ns, at the capture, and 19.7 ns after it with 40 ns | ss_n40C_1v62 |
| strobe to q or qb valid | 10 ns (capture) | about 2 ns for fuses of 1 and 5 kOhm, and at most 7.3 ns at the five corners (row latch_decision) and 8.96 ns at ss_125C_1v62 (`make crossings`) for a fuse 0.5 % from the balance of the currents | tt_125C_1v80_rhigh, ss_125C_1v62 |
| sense low before and after an address change | 10 ns | 10 ns, in which the park returns vg from the top of its swing after a short (row fuse_voltage_margin, a short read before an open fuse) | all |

The first read after en is the slowest, because the mirror diodes start from vdd and the
leg currents must discharge their gates, about 8 pF each. At ss, 1.62 V, -40 C the
reference diode reaches its level about 60 ns after sense, so the first bit gets 90 ns.
The en to sense and later sense to strobe figures come from bitread runs with the sense
and strobe edges moved (`signoff sim signoff/culfuse.toml bitread --corner ss_n40C_1v62
--at twake=20n` and `--at strobe_shift=-20n,-10n`, 2026-12-26, with the mux, latch and
limit on their schematics). The first-bit figures come from bitread with 1 GOhm at
ss_n40C_1v62 on every block drawn, with the strobe 60 and 90 ns after sense (design notes,
"Open first bit decides late at slow and cold").

## Power-down

With en low no leg conducts. The OTA tail and bias input are switched off, the clamp
gate vg is held at vss, the mirror gates are pulled to vdd, the keep-alive sinks are off,
the latch inputs are held at vss, every mux switch is off and every fuse pin is held at
vss by its pull-down. bl and sref are held at vss whenever sense or en is low, so charge
left on the bitline by one fuse never reaches the next one, also after an asynchronous
reset. The ibias pin is released, so the host's sink pulls it to vss.

## Read current

The supply current during a read follows the fuse, because the mirror copies each leg at
1:1 into the latch and every microamp of the fuse leg counts twice. With a 1 kOhm fuse the
read draws 691 uA at tt_27C_1v80 (row read_current, limit 900 uA). An unprogrammed fuse of
100 to 200 Ohm draws 1.63 to 2.24 mA at the three main corners, and a blown fuse of
10 MOhm 220 to 254 uA.

Below about 200 Ohm the current limit holds the fuse leg. It copies the fuse diode at
about 1/100 into a sense node against an 8 uA sink and pulls the clamp gate down with the
excess, so once the limit has settled a short draws at most 2.31 mA at any of the five
corners (row read_current_short, limit 2.5 mA). At the start of each read of a short the
supply current passes 2.5 mA for some nanoseconds before the limit takes hold. The limit
settles within 30 ns and leaves no ripple on the fuse current (row limit_settling), and it
holds q and qb low until the strobe (row outputs_before_strobe). At ff, 1.98 V, -40 C a
200 Ohm fuse sits at the onset of the limit, with bl 4 mV below the read reference.

![Supply current during read against the fuse resistance](read_current.png)

The figures above come from the short bench, which averages the supply current with sense
held 300 ns before the strobe, as `make plots` runs it (`signoff sim signoff/culfuse.toml
short --at rfuse=...`) in `.ci/run` on a fresh clone of commit 8a37425, where it takes the
sign-off run's own short runs at the fuses that the rows use, and the row figures from that
sign-off run.

## Electrical characteristics

The figures below are those of `signoff run signoff/culfuse.toml` and `signoff run
signoff/core.toml` in the `.ci/run` on a fresh clone of commit 8a37425 (2026-12-27), whose
verdicts were both SIGNOFF PASS. The tables are printed from those runs by
`scripts/datasheet_tables.py`.
"Extracted blocks" means that the seven blocks are simulated from their extracted layouts
(C only), joined by the macro's schematic with an estimated wire load on each net between
them, and the kit's inverters of the bench from their schematics. "Extracted macro" means
the whole macro extracted as one netlist.
Rows with 3 sigma give the range of the mean less and plus 3 sigma of 30 fixed-seed
mismatch samples, and every other figure is the worst case over its conditions (fuses of
200 Ohm to 50 kOhm for the phase margin, 1 and 5 kOhm for the read time). An empty cell
is a corner at which the row is not specified. The crossings tt_125C_1v80_rhigh and
tt_n40C_1v80_rlow are typical process at 1.8 V with the resistor corner high at 125 C and
low at -40 C, where the nominal trip is highest and lowest.

### Read path

| Row | Limit | Unit | From | tt_27C_1v80 | ss_n40C_1v62 | ff_125C_1v98 | tt_125C_1v80_rhigh | tt_n40C_1v80_rlow |
|---|---|---|---|---|---|---|---|---|
| Trip resistance, mean and 3 sigma of mismatch | at least 1.7, at most 3.5 | kOhm | extracted blocks | 2.281 to 2.499 | 2.5 to 2.789 | 2.07 to 2.247 |  |  |
| Trip resistance, mean and 3 sigma of mismatch (stretch) | at least 2, at most 3 | kOhm | extracted blocks | 2.281 to 2.499 | 2.5 to 2.789 | 2.07 to 2.247 |  |  |
| Voltage across any fuse during a 16-bit read, overshoot included | at most 0.3 | V | extracted blocks | 0.2014 | 0.2026 | 0.2235 | 0.2178 | 0.2017 |
| Clamp-loop phase margin, fuse 200 Ohm to 50 kOhm | at least 50 | deg | extracted blocks | 83.93 | 91.73 | 74.65 | 87.92 | 77.88 |
| Clamp-loop phase margin on the schematic, fuse 200 Ohm to 50 kOhm | at least 50 | deg | schematic | 81.34 | 88.27 | 72.92 | 85.21 | 75.39 |
| One bit read, enable to latched output, fuse at 1 kOhm and 5 kOhm | at most 200 | ns | extracted blocks | 122.8 | 124.8 | 121.9 | 122.6 | 122.8 |
| One bit read, enable to latched output (stretch) | at most 100 | ns | extracted blocks | 122.8 | 124.8 | 121.9 | 122.6 | 122.8 |
| Bits misread in a 16-bit sequence with the sequencer acting, typical corner | at most 0 |  | extracted blocks | 0 |  |  |  |  |
| Bits misread in a 16-bit sequence with the sequencer acting | at most 0 |  | extracted blocks | 0 | 0 | 0 | 0 | 0 |
| Supply current during read, 1 kOhm fuse selected | at most 900 | uA | extracted blocks | 691.5 |  |  |  |  |
| Supply current of the analog path in power-down | at most 5 | uA | extracted blocks |  |  | 0.03689 |  |  |
| Model trip resistance against the transistors | at most 10 | % | model and extracted blocks | 0.08 | 0.1306 | 0.0383 | 0.1101 | 0.0813 |
| Sequencer self-checking bench failures | at most 0 |  | RTL in Icarus | 0 |  |  |  |  |
| Sequencer outputs unknown after reset | at most 0 |  | RTL in Icarus | 0 |  |  |  |  |
| Sequencer routed with the stock flow, DRC and antenna violations | at most 0 |  | routed sequencer | 0 |  |  |  |  |
| Worst setup slack at slow and fast corners, 5% derate | at least 0 | ns | routed sequencer | 4.915 |  |  |  |  |
| Worst hold slack at slow and fast corners, 5% derate | at least 0 | ns | routed sequencer | 0.159 |  |  |  |  |
| Sequencer clock period that the slack is timed at | at most 10 | ns | routed sequencer | 10 |  |  |  |  |
| On-chip variation derate used for the slack | at least 5 | % | routed sequencer | 5 |  |  |  |  |
| Second bisection of the same mismatch sample against the first | at most 0.1 | % | extracted blocks | 0 |  |  |  |  |
| Voltage across an open fuse read first after en, overshoot included | at most 0.3 | V | extracted blocks | 0.2008 | 0.2023 | 0.2235 | 0.2178 | 0.2013 |
| Voltage across any fuse during a 16-bit read, overshoot included, with 50 mV of margin | at most 0.25 | V | extracted blocks | 0.2014 | 0.2026 | 0.2235 | 0.2178 | 0.2017 |
| Sequencer read_error at the end of the readout, 1 if high | at most 0 |  | extracted blocks | 0 | 0 | 0 | 0 | 0 |
| Sequencer read_error after a read with no bias current, 1 if high | at least 1, at most 1 |  | extracted blocks | 1 |  |  |  |  |
| Sequencer read_error after a normal read that follows a starved one, 1 if high | at least 0, at most 0 |  | extracted blocks | 0 |  |  |  |  |
| Bits misread in the normal read that follows a starved one | at most 0 |  | extracted blocks | 0 |  |  |  |  |
| Supply current during read, shorted fuse selected | at most 2500 | uA | extracted blocks | 2143 | 1833 | 2306 | 2266 | 2003 |
| Ripple of the fuse current in the read current limit, peak to peak over the last 140 ns of sense | at most 1 | % | extracted blocks | 0.01396 | 0.01143 | 0.09732 | 0.7711 | 0.02024 |
| Higher of q and qb before the strobe, as a share of vdd | at most 10 | % | extracted blocks | 0.00174 | 0.0009495 | 0.001835 | 0.002535 | 0.001238 |
| Strobe to the right latch output at half vdd, fuse 0.5 % either side of the balance | at most 10 | ns | extracted blocks | 4.78 | 4.766 | 6.359 | 7.293 | 2.867 |
| Trip resistance at the resistor and temperature crossings, mean and 3 sigma of mismatch | at least 1.7, at most 3.5 | kOhm | extracted blocks |  |  |  | 2.722 to 2.978 | 1.903 to 2.101 |
| Model trip resistance, mean less 3 sigma of block mismatch | at least 1.7 | kOhm | model | 2.296 | 2.522 | 2.078 | 2.737 | 1.918 |
| Model trip resistance, mean plus 3 sigma of block mismatch | at most 3.5 | kOhm | model | 2.494 | 2.784 | 2.253 | 2.974 | 2.1 |

### Drawn cells and macro

Each drawn cell is held to its own rows on its extracted netlist, and the whole macro,
extracted as one flat netlist, to its read time and fuse voltages. The clamp pair offset,
the mirror ratio error, the replica switch difference and the latch offset are
untrimmed. The replica rows take the switch farthest from the replica (addresses 0 and
15), and the macro's fuse rows read an open fuse first and an open fuse just after a
short.

| Row | Limit | Unit | From | tt_27C_1v80 | ss_n40C_1v62 | ff_125C_1v98 |
|---|---|---|---|---|---|---|
| OTA open-loop DC gain at the read operating point | at least 60 | dB | extracted cell | 64.05 | 64.77 | 62.28 |
| Clamp pair bl to sref offset at 90 uA a leg, 3 sigma of mismatch | at least -3, at most 3 | mV | extracted cell | -2.197 to 2.21 | -2.205 to 2.218 | -2.185 to 2.199 |
| Reference resistance at the read current | at least 1.9, at most 3.2 | kOhm | extracted cell | 2.4 | 2.653 | 2.166 |
| Fuse to reference mirror ratio error at the trip current, mean and 3 sigma of mismatch | at least -4.5, at most 4.5 | % | extracted cell | -2.579 to 2.564 | -3.167 to 3.145 | -2.129 to 2.118 |
| Fuse to reference mirror ratio error at the trip current, mean of mismatch (stretch) | at least -1.5, at most 1.5 | % | extracted cell | -0.007645 | -0.01066 | -0.005614 |
| Replica switch resistance less the selected switch's at the trip current, mean and 3 sigma of mismatch | at least -13, at most 13 | Ohm | extracted cell | -2.306 to 1.92 | -3.058 to 2.547 | -2.432 to 2.023 |
| Replica switch resistance less the selected switch's at the trip current, mean of mismatch | at least -4.3, at most 4.3 | Ohm | extracted cell | -0.3041 to -0.193 | -0.4026 to -0.2553 | -0.3214 to -0.2043 |
| Latch input offset current at the trip current, mean and 3 sigma of mismatch | at least -2.3, at most 2.3 | uA | extracted cell | -0.8002 to 1.074 | -0.8379 to 0.9659 | -1.366 to 1.523 |
| One bit read on the extracted macro, enable to latched output, fuse at 1 kOhm and 5 kOhm | at most 200 | ns | extracted macro | 122.9 | 124.9 | 122 |
| One bit read on the extracted macro, enable to latched output (stretch) | at most 100 | ns | extracted macro | 122.9 | 124.9 | 122 |
| Voltage across an open fuse read first after en on the extracted macro | at most 0.3 | V | extracted macro | 0.1996 | 0.1997 | 0.2259 |
| Voltage across an open fuse read just after a shorted one on the extracted macro | at most 0.25 | V | extracted macro | 0.1994 | 0.1996 | 0.2265 |

### Offsets

The path has no trim, so its offsets are stated untrimmed. The OTA holds bl 0.6 to
1.1 mV below the 0.2 V reference (V_bl in the model parameters below), which moves bl
and sref together and so does not move the trip to first order. The clamp pair's bl to
sref offset is 0.91 to 0.92 mV one sigma, the fuse to reference mirror ratio 0.63 to
0.97 % one sigma, and the latch 0.28 to 0.60 uA one sigma at its 85 to 102 uA inputs
(model parameters below). Their effect on the trip at each corner is the table of terms under the trip
model.

## Trip model

The trip resistance is the fuse at which both latch inputs carry the same current:

    k_f (V_bl / (R_trip + R_sw) + I_bf + I_kf) = k_r (V_r / (R_ref + R_swr) + I_br + I_kr) + I_os

V_bl is the regulated bitline and V_r the replica clamp's source, k_f and k_r the mirror
ratios at the trip current, R_sw and R_swr the fuse and replica switch resistances,
R_ref the reference resistor, I_bf and I_br the bleeds on bl and sref, I_kf and I_kr the
keep-alive sinks on the mirror diodes, and I_os the latch offset (the fuse input current
less the reference input current at which the decision flips). The model bench takes
every parameter from nominal runs of the blocks at the corner, on the extracted blocks, and
every sigma from one run of 30 mismatched copies of each block (10 copies of the mux, and
30 lone reference resistors in the same deck). The latch copies are fed through the output
conductance, capacitance and coupling measured on the nominal mirror. The effect of each
term on the trip is found by moving it by one sigma in the equation. The terms are taken
as independent, except the mirror ratio and the keep-alive sinks: the mirror's fit puts
part of its threshold mismatch into the offset that stands for the sinks, so the two are
added with their measured correlation (mirror_correlation).

| Parameter | ff_125C_1v98 | ss_n40C_1v62 | tt_125C_1v80_rhigh | tt_27C_1v80 | tt_n40C_1v80_rlow |
|---|---|---|---|---|---|
| regulated bitline V_bl (bitline_v) | 0.1989 | 0.1994 | 0.1991 | 0.1992 | 0.1992 |
| replica clamp source V_r (replica_v) | 0.1989 | 0.1994 | 0.1991 | 0.1992 | 0.1992 |
| fuse switch R_sw (switch_ohm) | 111.3 | 103 | 122.4 | 95.95 | 74.3 |
| replica switch R_swr (replica_switch_ohm) | 111.3 | 103 | 122.3 | 95.95 | 74.32 |
| reference resistor R_ref (reference_ohm) | 2166 | 2653 | 2862 | 2400 | 2009 |
| fuse mirror ratio k_f (fuse_ratio) | 1.013 | 0.9969 | 1.009 | 1.005 | 1.002 |
| reference mirror ratio k_r (reference_ratio) | 1.013 | 0.9969 | 1.009 | 1.005 | 1.002 |
| keep-alive sink on dfuse (fuse_keepalive_ua) | 3.069 | 2.427 | 2.876 | 2.761 | 2.663 |
| keep-alive sink on dref (reference_keepalive_ua) | 3.076 | 2.427 | 2.876 | 2.761 | 2.663 |
| bleed on bl (fuse_bleed_ua) | 11.44 | 10.53 | 11.25 | 11.06 | 10.82 |
| bleed on sref (reference_bleed_ua) | 11.44 | 10.53 | 11.25 | 11.06 | 10.82 |
| latch offset I_os, fuse less reference input (latch_offset_ua) | 0.004456 | 0.003664 | 0.1334 | 0.1538 | 0.004715 |
| one sigma of k_r / k_f (ratio_sigma_pct) | 0.6329 | 0.9731 | 0.6664 | 0.7894 | 0.9025 |
| one sigma of V_bl - V_r (clamp_offset_sigma_mv) | 0.9084 | 0.9141 | 0.9214 | 0.9135 | 0.9062 |
| one sigma of the bleed difference (bleed_sigma_ua) | 0.2879 | 0.3687 | 0.2819 | 0.3323 | 0.379 |
| one sigma of the keep-alive difference (keepalive_sigma_ua) | 0.164 | 0.197 | 0.147 | 0.1763 | 0.2459 |
| one sigma of I_os (latch_offset_sigma_ua) | 0.5965 | 0.281 | 0.4252 | 0.281 | 0.2791 |
| one sigma of R_ref (reference_sigma_pct) | 0.4188 | 0.4279 | 0.4123 | 0.4247 | 0.4351 |
| one sigma of R_swr - R_sw (switch_sigma_ohm) | 0.4852 | 0.6096 | 0.574 | 0.4599 | 0.3537 |
| correlation of k_r / k_f with the keep-alive difference (mirror_correlation) | 0.4888 | 0.5253 | 0.3384 | 0.4514 | 0.6959 |
| fuse leg current noise from .noise, rms (estimate) (noise_ua) | 0.5462 | 0.3775 | 0.5467 | 0.4442 | 0.381 |
| upper end of the noise integral (noise_band_hz) | 2.5e+08 | 2.5e+08 | 2.5e+08 | 2.5e+08 | 2.5e+08 |

The trip spread by term, one sigma in % of the model trip:

| Term | ff_125C_1v98 | ss_n40C_1v62 | tt_125C_1v80_rhigh | tt_27C_1v80 | tt_n40C_1v80_rlow |
|---|---|---|---|---|---|
| mirror ratio | 0.776 | 1.192 | 0.840 | 0.961 | 1.068 |
| clamp pair offset | 0.480 | 0.476 | 0.482 | 0.476 | 0.472 |
| bleeds | 0.346 | 0.529 | 0.440 | 0.432 | 0.411 |
| keep-alive sinks | 0.197 | 0.283 | 0.229 | 0.229 | 0.267 |
| latch offset | 0.708 | 0.405 | 0.657 | 0.364 | 0.302 |
| reference resistor | 0.419 | 0.428 | 0.411 | 0.424 | 0.435 |
| switches | 0.022 | 0.023 | 0.020 | 0.019 | 0.018 |
| mirror ratio with keep-alive sinks | 0.889 | 1.362 | 0.943 | 1.084 | 1.268 |

The model's predictions:

| Figure | ff_125C_1v98 | ss_n40C_1v62 | tt_125C_1v80_rhigh | tt_27C_1v80 | tt_n40C_1v80_rlow |
|---|---|---|---|---|---|
| trip resistance (kOhm) | 2.166 | 2.653 | 2.856 | 2.395 | 2.009 |
| trip sigma (%) | 1.349 | 1.646 | 1.384 | 1.379 | 1.51 |
| largest fuse read as 0 (kOhm) | 1.986 | 2.402 | 2.601 | 2.197 | 1.836 |
| smallest fuse read as 1 (kOhm) | 2.379 | 2.959 | 3.163 | 2.63 | 2.216 |
| population misread rate, log10 | -334.1 | -171 | -162.5 | -280.7 | -337.2 |

The model's sigma is 1.379, 1.646 and 1.349 % at tt_27C_1v80, ss_n40C_1v62 and
ff_125C_1v98. Over 200 whole-path samples the trip spread 1.552 and 1.484 % at
tt_27C_1v80 and ff_125C_1v98 (`make trip200`, 2026-12-26, first bit strobed 60 ns after
sense) and 1.973 % at ss_n40C_1v62 (`make trip200` at that corner, at 0a645e7, first bit
strobed 90 ns after sense). The model is 11 %, 17 % and 9 % narrower than the whole path
there (Known limitations). The 30 samples of the trip rows spread 1.52, 1.82 and 1.37 %
(one sigma, from the 3-sigma bounds above). The transistor trip rows are the binding
ones.

## Noise (estimate)

ngspice has no periodic noise analysis, so the comparator noise is an estimate from a
.noise run of the whole read path at the operating point just before the strobe (en and
sense high, strobe low, fuse at the transistor trip). A test current is injected beside
the fuse, and its input-referred noise is integrated from 2.5 kHz to 250 MHz, which is the
noise bandwidth of a latch that integrates its input current for about 2 ns. The result
is referred to the fuse leg current.

| Figure | ff_125C_1v98 | ss_n40C_1v62 | tt_125C_1v80_rhigh | tt_27C_1v80 | tt_n40C_1v80_rlow |
|---|---|---|---|---|---|
| fuse leg current noise, rms (uA) | 0.5462 | 0.3775 | 0.5467 | 0.4442 | 0.381 |
| share of the output noise from ref_res (%) | 1.701 | 1.511 | 1.532 | 1.649 | 1.703 |
| noise alone, log10 misread at 1 kOhm | -6115 | -1.792e+04 | -8877 | -1.141e+04 | -1.206e+04 |
| noise alone, log10 misread at 5 kOhm | -1711 | -1691 | -571 | -1842 | -4755 |

With the earlier 1:4 mirror the latch's two reset devices, which hold its inputs at vss
until the strobe, made about 89 % of the output noise in that band at tt_27C_1v80 (a
scratch copy of the model bench's noise deck that wrote every device's part, not kept,
and not repeated with the 1:1 mirror). They are off while the
latch decides, so the estimate is an upper bound. Without them the noise would be about
a third as large. The reference resistor's res_high_po segments make noise in the run (their share
is printed), so poly resistor noise is included.

## Misread rate

A fuse misreads when its current lies on the wrong side of the trip current. The model
takes the decision as a normal variable in fuse current around the nominal trip current,
with the model's mismatch sigma and the noise estimate added in quadrature. The misread
rate of a population is the mean misread probability of 10^6 fuses drawn with a fixed
seed: half intact, log-normal around 150 Ohm (sigma of the logarithm 0.6) and limited to
1 kOhm, and half blown, log-uniform from 5 kOhm to 1 MOhm with a fifth of them open. The
largest fuse read as 0 and the smallest read as 1 are those with a misread probability of
10^-9.

The predicted population misread rate is between 10^-162 and 10^-337 at the five corners
(the model's predictions above). At every corner a fuse up to 1.836 kOhm reads 0 and a
fuse from 3.163 kOhm up reads 1, each with a misread probability of 10^-9 or less. The
trip is far from both read levels at every corner, so the misread rate is set by the
tails of the normal distribution and is far below any rate that a test could observe.
It holds only as far as mismatch and noise are normal and the model's sigma holds, and
the model's sigma is below that of the whole path's samples at every main corner (Trip
model).

## 64-bit bank (culfuse64)

culfuse64 reads 64 bits from 128 fuses. A bit is a pair of fuses that are programmed
together, and it reads 1 if either fuse reads 1, so a fuse that failed to blow is covered
by its twin. The bank uses the ota, clamp_pair, limit, mirror, ref_res and latch of the
16-bit macro, drawn and extracted as they are, behind a two-level mux (mux64). Eight
groups of 16 local switches join eight group nodes, and eight group switches join the
group nodes to bl. The reference leg has a local and a group replica switch in series, so
both switch resistances cancel at the trip as the single replica does in the 16-bit
macro. sref carries 7 off group switches and the replica's group node 15 off local
switches, which match the drains on bl and on the selected group node. A group node that
is not selected is held at vss, every fuse pin is held at vss by its own pull-down while
its local switch is off, and in power-down every switch is off.

A prebias cell at the bank's top level readies the first read. While en is high and
before the first sense, it connects each mirror diode gate to vss through its own 6 kOhm
res_high_po resistor, so both gates come down from vdd during the wake and the diodes take
over as they turn on. It is off from the first sense until en falls again. The wake
draws up to 848 uA (ff_125C_1v98), no more than a read (design notes, "First bit
behind the two-level mux"). mux64 and prebias are
simulated on their schematics and are not drawn.

### Pins (culfuse64)

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en, sense, strobe | input | As in the 16-bit macro |
| a0 to a6 | input | Fuse address; a3..a0 pick the fuse in its group and a6..a4 the group |
| ibias, vref | input | As in the 16-bit macro |
| q, qb | output | As in the 16-bit macro |
| fuse0 to fuse127 | analog | Fuse terminals; fuse n is in group n / 16 |

### Sequencer (culfuse64_seq)

| Pin | Direction | Function |
|---|---|---|
| clk, rst_n, start, q, qb | input | As for culfuse_seq |
| en, sense, strobe, addr[6:0] | output | To culfuse64 |
| shadow[63:0] | output | Bit values, each the OR of its twins, valid while done is high |
| busy, done, read_error | output | As for culfuse_seq |
| pair_mismatch | output | High when the twins of any bit read differently since the start, until the next start |
| mismatch_index[5:0] | output | The bit of the first pair whose twins disagreed, held with pair_mismatch |

culfuse64_seq has the parameters and the step sequence of culfuse_seq, with
FIRST_SETTLE = 6 by default, since the prebias lets the first fuse settle as fast as the
others. It reads both fuses of each bit, twin 0 first. Read k (0 to 127) is of bit b = k / 2 and twin
t = k mod 2, at the fuse address {group, local} with group = b[2:0] XOR {t, 0, 0} and
local = {b[5:3], t}. The twins of a bit therefore sit four groups apart, so a fault of
one group never takes both, every read changes the group, and the first 16 reads visit
each group twice.

| Read | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Bit, twin | 0, 0 | 0, 1 | 1, 0 | 1, 1 | 2, 0 | 2, 1 | 3, 0 | 3, 1 | 4, 0 | 4, 1 | 5, 0 | 5, 1 | 6, 0 | 6, 1 | 7, 0 | 7, 1 |
| Fuse | 0 | 65 | 16 | 81 | 32 | 97 | 48 | 113 | 64 | 1 | 80 | 17 | 96 | 33 | 112 | 49 |

A read of 64 bits takes 128 reads of 10 cycles, and en stays high for 1282 cycles
(12.82 us at 100 MHz) with WAKE = 3, FIRST_SETTLE = 6 and SETTLE = 6. The first bit is
captured 10 cycles after en, and it reads in under 95 ns from en at every corner
(bank_read_time).

Twin 0 writes its value into shadow[b], and twin 1 ORs its value in. Both are derived
from the two-bit capture register, as read_error is, so no q edge at the capture edge is
seen two ways.

| Event | pair_mismatch and mismatch_index |
|---|---|
| Start | pair_mismatch falls and mismatch_index clears |
| Release of twin 1 whose value differs from twin 0's | pair_mismatch rises, and mismatch_index takes b if pair_mismatch was low |
| Further bits and power-down | hold |
| rst_n low | clear, asynchronously |

A test program reads the bank once after programming and uses pair_mismatch and
mismatch_index to find a fuse that did not blow. A set pair_mismatch with read_error
low is a valid read, since the OR already covers the fuse that did not blow.

### Bank characteristics

The figures below are those of `signoff run signoff/culfuse64.toml` in the same CI run
of 8a37425, whose verdict was SIGNOFF PASS, printed by `scripts/datasheet_tables.py bank`.
"Extracted blocks, mux64 schematic" means that the blocks of the 16-bit macro are
simulated from their extracted layouts and mux64 and prebias from their schematics, with
the bank's estimated wire loads. Every row runs at the five corners unless it names
fewer. The trip rows give the mean less and plus 3 sigma of 30 fixed-seed mismatch
samples, whose spread was 1.73 to 1.88 % (one sigma). The bank read rows come from the
first 16 reads of the bank's pattern with its sequencer acting, and the two series
switches cancel against the replica pair to within 0.3 mOhm at the first and last
address.

| Row | Limit | Unit | From | tt_27C_1v80 | ss_n40C_1v62 | ff_125C_1v98 | tt_125C_1v80_rhigh | tt_n40C_1v80_rlow |
|---|---|---|---|---|---|---|---|---|
| Bank trip resistance, mean and 3 sigma of mismatch | at least 1.7, at most 3.5 | kOhm | extracted blocks, mux64 schematic | 2.283 to 2.533 | 2.521 to 2.821 | 2.052 to 2.293 | 2.714 to 3.029 | 1.904 to 2.131 |
| Bank trip resistance, mean and 3 sigma of mismatch (stretch) | at least 2, at most 3 | kOhm | extracted blocks, mux64 schematic | 2.283 to 2.533 | 2.521 to 2.821 | 2.052 to 2.293 |  |  |
| Voltage across any fuse during the bank's first 16 reads, a short before an open fuse in another group included | at most 0.25 | V | extracted blocks, mux64 schematic | 0.2048 | 0.2013 | 0.2295 | 0.2213 | 0.2033 |
| Bits misread in the bank's first 16 reads with its sequencer acting | at most 0 |  | extracted blocks, mux64 schematic | 0 | 0 | 0 | 0 | 0 |
| Bank pair_mismatch after the first 16 reads, whose bit 3 has a short and an open twin, 1 if high | at least 1, at most 1 |  | extracted blocks, mux64 schematic | 1 | 1 | 1 | 1 | 1 |
| Index of the first disagreeing pair that the bank's sequencer reports | at least 3, at most 3 |  | extracted blocks, mux64 schematic | 3 | 3 | 3 | 3 | 3 |
| Bank read_error after the first 16 reads, 1 if high | at most 0 |  | extracted blocks, mux64 schematic | 0 | 0 | 0 | 0 | 0 |
| Bank sequencer self-checking bench failures, whole 64-bit reads | at most 0 |  | RTL in Icarus | 0 |  |  |  |  |
| Bank sequencer outputs unknown after reset | at most 0 |  | RTL in Icarus | 0 |  |  |  |  |
| Bank sequencer routed with the stock flow, DRC and antenna violations | at most 0 |  | routed bank sequencer | 0 |  |  |  |  |
| Worst setup slack of the bank sequencer at slow and fast corners, 5% derate | at least 0 | ns | routed bank sequencer | 2.991 |  |  |  |  |
| Worst hold slack of the bank sequencer at slow and fast corners, 5% derate | at least 0 | ns | routed bank sequencer | 0.131 |  |  |  |  |
| Bank sequencer clock period that the slack is timed at | at most 10 | ns | routed bank sequencer | 10 |  |  |  |  |
| On-chip variation derate used for the bank sequencer's slack | at least 5 | % | routed bank sequencer | 5 |  |  |  |  |
| Model trip resistance against the bank's whole path | at most 10 | % | model and bank's blocks | 0.04 | 0.1089 | 0.1531 | 0.078 | 0.1741 |
| Bank model trip resistance, mean less 3 sigma of block mismatch | at least 1.7 | kOhm | model and bank's blocks | 2.292 | 2.516 | 2.073 | 2.731 | 1.914 |
| Bank model trip resistance, mean plus 3 sigma of block mismatch | at most 3.5 | kOhm | model and bank's blocks | 2.498 | 2.79 | 2.258 | 2.98 | 2.103 |
| Replica pair resistance less the selected pair's at the trip current | at least -4.3, at most 4.3 | Ohm | mux64 schematic | 3.67e-06 to 3.671e-06 | 7.453e-06 to 7.453e-06 | 0.0002248 | 4.403e-05 to 4.403e-05 | 2.168e-06 to 2.17e-06 |
| Highest unselected group node, 10 to 40 ns after its group was deselected | at most 1 | mV | mux64 schematic | 0.002772 | 0.004034 | 0.01215 | 0.001956 | 0.003575 |
| Clamp-loop phase margin behind the two-level mux, fuse 200 Ohm to 50 kOhm | at least 50 | deg | extracted blocks, mux64 schematic | 79.68 | 88.11 | 69.57 | 84.04 | 73.04 |
| First bit read after power-up, enable to latched output, fuse at 1 kOhm and 5 kOhm | at most 100 | ns | extracted blocks, mux64 schematic | 92.79 | 94.75 | 91.99 | 92.59 | 92.84 |
| Supply current during read, 1 kOhm fuse selected | at most 900 | uA | extracted blocks, mux64 schematic | 654 |  |  |  |  |
| Supply current during read, shorted fuse selected | at most 2500 | uA | extracted blocks, mux64 schematic | 2147 | 1863 | 2193 | 2034 | 2026 |
| Ripple of the fuse current in the read current limit, peak to peak over the last 140 ns of sense | at most 1 | % | extracted blocks, mux64 schematic | 0.004025 | 0.0318 | 0.1496 | 0.3433 | 0.1847 |
| Higher of q and qb before the strobe, as a share of vdd | at most 10 | % | extracted blocks, mux64 schematic | 0.001925 | 0.001049 | 0.002031 | 0.002805 | 0.001368 |
| Supply current of the bank's analog path in power-down | at most 5 | uA | extracted blocks, mux64 schematic |  |  | 0.04129 |  |  |

The whole 64-bit read at typical (`make bank-read`, outside CI, about 21 min of one thread on the
circuit and benches of 9ab81bc) read all 64 bits right, with pair_mismatch high at index 3,
read_error low and no fuse more than 0.2048 V from vss.

### Misread rate of a bit

A 0 bit misreads if either twin reads 1, with probability 1 - (1 - q_a)(1 - q_b), about
twice an intact fuse's rate, and a 1 bit only if both twins read 0, with probability
p_a p_b. The bank model bench takes q and p from the trip model of each corner, with both
switches in series on each leg, over the fuse population of the Misread rate section, and
draws the two twins of a pair independently. The twins are read through the same path,
whose mismatch moves both trips together on one die, so p_a p_b is a lower bound on the
rate of a 1 bit. The rates below are log10 of the mean misread probability.

| Population | ff_125C_1v98 | ss_n40C_1v62 | tt_125C_1v80_rhigh | tt_27C_1v80 | tt_n40C_1v80_rlow |
|---|---|---|---|---|---|
| single fuse, half intact and half blown | -307.40 | -160.41 | -144.97 | -262.92 | -323.27 |
| intact fuse | -935.41 | -1435.73 | -1856.36 | -1403.55 | -730.09 |
| 0 bit, either twin reads 1 | -935.11 | -1435.43 | -1856.06 | -1403.25 | -729.79 |
| blown fuse | -307.11 | -160.13 | -144.68 | -262.63 | -322.99 |
| 1 bit, both twins read 0 | -614.52 | -320.23 | -289.39 | -525.58 | -646.16 |

## Known limitations

- The path has no trim, so every offset and the trip spread are untrimmed.
- The read path rows simulate the drawn blocks on their extracted netlists joined by the
  macro's schematic, with an estimate of each net's wiring between the blocks that is at
  least its extracted value (design notes, "Macro assembled"). The whole extracted macro
  is held to its own rows of read time and fuse voltage at the three main corners.
- Wire resistance is not extracted. The drawn widths put 0.5 to 3.6 Ohm more metal in the
  reference leg than in the fuse leg, which would raise the trip by under 0.2 % (design
  notes, "Wire loads and resistance of the mux").
- The first bit after en reads in 122 to 125 ns, inside the specification's 200 ns but
  over its 100 ns stretch row, because its mirror diodes start from vdd (Analog timing).
- The trip rows are searched on the first read after en, which settles 90 ns from sense
  to strobe in the 16-bit macro. At ss_n40C_1v62 its 30 samples spread 1.82 % (one sigma), near the
  1.95 % that 30 samples gave with the strobe 200 ns after sense, and three sigma lies
  inside the 2.0 to 3.0 kOhm window there.
- The model's sigma is 17 % below that of 200 whole-path samples at ss_n40C_1v62 (1.645
  against 1.973 %), and the aim of 15 % is open in signoff/pending (model_sigma_ss).
- At ff, 1.98 V, -40 C a 200 Ohm fuse reads at the onset of the current limit, with bl
  4 mV below the read reference (short bench with 200 Ohm, design notes, "Limit against a
  200 Ohm fuse"). It still reads 0 with a wide margin.
- Sense must lead the strobe by 90 ns on the first read after en, and by 60 ns on the
  others (Analog timing).
- The noise figure is an estimate from .noise (Noise).
- The crossings ss_125C_1v62 and ff_n40C_1v98 and the 200-sample trip runs are outside the
  sign-off run (`make crossings`, `make trip200`), and their last results are in the design
  notes.
- In the 64-bit bank, mux64 and the prebias cell are simulated on their schematics and
  are not drawn, so the bank's wire loads on bl, sref and the group nodes are estimates
  that no extraction has checked (design notes, "64-bit bank").
- The bank's whole 64-bit read on transistors is run outside CI, at typical only
  (`make bank-read`), and CI reads the first 16 fuses at every corner.

## Plots

The plots are drawn by `scripts/datasheet_plots.py` (`make plots`) from the same
sign-off run, whose bitread, loop and short runs it takes where the rows made them, and
from further short runs on the extracted blocks. The bitread and loop benches write their
waveforms with wrdata. The plots in this folder are those of the CI run of 8a37425.

![Trip resistance of the 30 mismatch samples at each corner](trip_histogram.png)

![Misread probability against fuse resistance, from the model](misread.png)

![One read of a 1 kOhm fuse after enable](bitread_1000.png)
![One read of a 5 kOhm fuse after enable](bitread_5000.png)

![Clamp-loop gain and phase at tt_27C_1v80](loop_tt_27C_1v80.png)
![Clamp-loop gain and phase at ff_125C_1v98](loop_ff_125C_1v98.png)

The drawn cells, from their GDS (`make pictures`):

![OTA](layout_ota.png) ![clamp pair](layout_clamp_pair.png)
![mirror](layout_mirror.png) ![reference resistor](layout_ref_res.png)
![mux](layout_mux.png) ![latch](layout_latch.png) ![current limit](layout_limit.png)
