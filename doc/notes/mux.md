### Address edge spike on a high fuse at fast and cold (fixed)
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
