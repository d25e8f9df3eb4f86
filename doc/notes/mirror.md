# Mirror ratio and trip spread

## Circuits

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

### Levers not taken
Wider (125/1) and longer (62.5/1.5) units were dropped before, for the latch near a tie
and for the 200 Ohm read at ss, -40 C (design notes "Wider mirror units slowed the latch
near the trip" and "Longer mirror units starved the 200 Ohm read"). A 1:2 ratio (four
diode and two output units) would give 0.77 of the 1:4 sigma and was not run, since 1:1
met the goal at both screened corners with every locked row held. res_high_po
degeneration was not tried, because it costs headroom at 200 Ohm, where the 62.5/1.5
units had already run out.

## Split by block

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
path after is the 30-sample trip rows above, not a 200-sample run. At 1:1 the blocks in
quadrature account for the whole path to within the sampling error of 30 samples, where
at 1:4 they left 1.6 to 2.0 % unexplained.

## Locked rows on the 1:1 mirror

Every row was run on the extracted 1:1 mirror in this work tree: `signoff sim
signoff/culfuse.toml bitread loop loop_schematic readout idd open_first --samples 0 -j 3`
at the rows' own corners (the three main corners and the two crossings), and `signoff sim
signoff/culfuse.toml trip -j 3` with 30 samples a corner. Before is the whole `signoff
run` of the 1:4 design.

| Row | Limit | Before (1:4) | After (1:1) | Where, after |
|---|---|---|---|---|
| Trip, 3-sigma bounds at the main corners | 1.7 to 3.5 kOhm | 1.985 to 2.979 | 2.081 to 2.820 | ff_125C_1v98, ss_n40C_1v62 |
| Trip, stretch window | 2.0 to 3.0 kOhm | missed (1.985) | met (2.081) | ff_125C_1v98 |
| Trip at the crossings, 3-sigma bounds | 1.7 to 3.5 kOhm | 1.806 to 3.158 | 1.914 to 3.009 | tt_n40C_1v80_rlow, tt_125C_1v80_rhigh |
| Second bisection against the first | at most 0.1 % | 0 | 0 | tt_27C_1v80 |
| Phase margin, extracted | at least 50 deg | 77.65 | 77.73 | ff_125C_1v98, 50 kOhm |
| Phase margin, schematic | at least 50 deg | 76.22 | 76.28 | ff_125C_1v98, 50 kOhm |
| One bit read | at most 100 ns | 94.20 | 93.02 | ss_n40C_1v62, 5 kOhm |
| Bits misread | 0 | 0 | 0 | five corners |
| Fuse voltage in a 16-bit read | at most 0.3 V | 0.2704 | 0.2707 | tt_125C_1v80_rhigh |
| Open fuse read first | at most 0.3 V | 0.2262 | 0.2289 | ff_125C_1v98 |
| Read current, 1 kOhm fuse | at most 900 uA | 467.5 | 697.1 | tt_27C_1v80 |
| Power-down current | at most 5 uA | 0.0171 | 0.0199 | ff_125C_1v98 |

The trip sigma of those 30-sample runs is 1.65 % at typical, 1.89 % at ss, -40 C, 1.45 %
at ff, 125 C, 1.74 % at the low resistor crossing and 1.55 % at the high one. The fuse
voltage in a 16-bit read rose by 0.3 mV at its worst corner, which was already above the
0.25 V aim, and the open first bit by 2.7 mV at ff, 125 C. The larger gate area on dfuse
and dref is the likely cause, and it was not traced further. The 200-sample runs (`make
trip200`) were not made on the 1:1 design.

The trip rows at the main corners and at the low crossing came from the trip bench before
its decision was changed (below). Every sample of those runs gave a figure, so each step
there had exactly one output high, and the new decision gives the same trip. The high
crossing was run again with the new bench (`signoff sim signoff/culfuse.toml trip
--corner tt_125C_1v80_rhigh --samples 30 --at passes=1 -j 3`), which gave the bounds in
the table.

## Benches

### Trip bench decides on q alone
In the first 30-sample run of the 1:1 design, sample 15 at tt_125C_1v80_rhigh gave no
trip, because in one bisection step both outputs were still below half the supply at the
capture (q at 46 uV and qb at 18 uV). The two currents there differ by under 0.1 %, and
the latch had not yet resolved. The sequencer stores q alone at that edge, so an
undecided latch reads 0 in the product. The bench now decides each bisection step the
same way, prints the number of undecided steps (undecided_steps), and still refuses a
sample whose end points read wrong or whose two outputs both rose. With it the sample
gives 2.8955 kOhm with one undecided step, and no sample of the rerun had more.

## Layout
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

## Trip model bench
The model bench no longer runs. `model/parameters.py` accepts fuse_ratio and
reference_ratio only from 0.1 to 0.5, and the 1:1 mirror gives 0.996 to 1.011 over the
five corners, so every corner ends with "fuse_ratio = 1.00292285 outside 0.1 to 0.5" (at
tt_27C_1v80) and the rows model_agreement, model_trip_low and model_trip_high have no
value (`signoff sim signoff/culfuse.toml model --samples 0 -j 3`, work tree). The bench's
own mirror deck holds ofuse and oref at 0.5 V and takes the latch input as the ratio
times the diode current, so only the range check stands in the way.

With the range widened to 0.1 to 1.5 in a scratch copy of the work tree (same command),
all three rows were met at the five corners. The model lay 0.24 to 0.27 % below the
transistors (0.43 to 0.66 % at 1:4), its 3-sigma bounds were 1.923 kOhm at the low
crossing and 2.977 kOhm at the high one, and its sigma was 1.38, 1.60 and 1.21 % at tt,
ss and ff, against 1.65, 1.89 and 1.45 % from the 30-sample trip rows.

## Review rows

| # | Failing case | Severity | Fix | Covered by |
|---|---|---|---|---|
| M1 | Trip sigma above the 2 % goal: 2.89 / 3.36 / 2.56 % at tt / ss / ff over 200 samples with the 1:4 mirror, the mirror about 2.6 % of it at typical | Serious | Mirror outputs at 1:1 with four output units, latch at 95 uA | trip rows at five corners, 40-sample screens at tt and ss, `make sigma-split` |
| M2 | A latch still deciding at the capture left a trip sample without a figure (tt_125C_1v80_rhigh, sample 15, 1:1 mirror) | Moderate | The trip bench reads q alone at the capture, as the sequencer stores it, and counts undecided steps | trip rows, undecided_steps |
| M3 | The trip model refuses a mirror ratio above 0.5, so its three rows have no value with the 1:1 mirror | Serious | Range of fuse_ratio and reference_ratio in the model's parameter check to be widened (not done here) | model rows at five corners |
| M4 | Read current rises with the 1:1 mirror, 697 uA at typical with a 1 kOhm fuse | Minor | None, the limit is 900 uA | row read_current |
