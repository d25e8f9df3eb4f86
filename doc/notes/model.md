# Trip model notes

The model's sigma now takes the mirror's ratio and keep-alive terms together with their
measured correlation, and the latch offset is bisected with the latch inputs fed through
the mirror's own output admittance. Both were found by whole-path runs in which every
block but one was made free of mismatch. The model bench also runs in about 43 % of its
former time at tt_27C_1v80.

## Trip model

### Where the whole path's variance goes
Each whole-path run below has 40 samples (seeds 1 to 40, one bisection pass) at one
corner, with every block but the named one free of mismatch. The decks are scratch copies
of the trip bench's deck and netlist from `signoff sim signoff/culfuse.toml trip --corner
C --samples 2 --at passes=1 -j 2` (worktree model). In the copies, the devices of the other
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
The five corners were run with the final bench (`signoff sim signoff/culfuse.toml model
--corner tt_27C_1v80,ss_n40C_1v62,ff_125C_1v98,tt_125C_1v80_rhigh,tt_n40C_1v80_rlow
--samples 0 -j 2`, worktree model, extracted core with the mux and latch on the schematic).
The whole-path sigma is that of 200 samples (`make trip200`, design notes, "Trip spread
above its budget"), for which only the three main corners were run. The earlier model
sigma is that of the whole `signoff run` in the design notes, "Model against the
transistors".

| Corner | Model sigma before (%) | Model sigma (%) | Whole path, 200 samples (%) | Ratio | Model error (%) |
|---|---|---|---|---|---|
| tt_27C_1v80 | 2.06 | 2.49 | 2.89 | 0.86 | 0.03 |
| ss_n40C_1v62 | 2.44 | 2.99 | 3.36 | 0.89 | 0.05 |
| ff_125C_1v98 | 1.77 | 2.11 | 2.56 | 0.82 | 0.12 |
| tt_125C_1v80_rhigh | 1.92 | 2.27 | not run | | 0.17 |
| tt_n40C_1v80_rlow | 2.18 | 2.74 | not run | | 0.08 |

The model is within 15 % of the whole path at tt_27C_1v80 and ss_n40C_1v62 and 18 % below
it at ff_125C_1v98, where the aim is missed. At ff, 125 C the mirror pair gives 1.84 % and
the latch 0.82 %, against 2.10 and 1.16 % from the whole-path runs with each block alone.
Each model term comes from 30 copies, so each is itself uncertain by about 13 % (one
sigma). The model error against the nominal transistor trip is at most 0.17 %, against
the 10 % of the row model_agreement. The trip window rows and the misread rate use the new
sigma: model_trip_low is lowest at tt_n40C_1v80_rlow with 1.854 kOhm (limit 1.7) and
model_trip_high highest at tt_125C_1v80_rhigh with 3.068 kOhm (limit 3.5).

### Noise band against the measured capacitance
The noise integral ends at 250 MHz, from a latch that integrates its input for about 2 ns
on 100 fF. The mirror's outputs measure 53 to 58 fF at the five corners, which nearly
halves that time and would nearly double the band. The band was left as it is, since the
noise estimate is an upper bound hundreds of sigma away from both fuse limits.

### Model bench time
The bench spent most of its time in the latch bisection and the parsing of 16 muxes.
Three changes took it from 139 s to 60 s at tt_27C_1v80, measured one after the other on
the shared machine (`time signoff sim signoff/culfuse.toml model --corner tt_27C_1v80
--samples 0`, a scratch copy of the previous commit and worktree model). An earlier run of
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

### Quiet copies of a cell inside a mismatch run
A subcircuit that wraps a cell and sets `.param MC_MM_SWITCH=0` inside itself makes every
kit device below it free of mismatch, while the rest of the deck keeps its draws. A scratch
mirror deck with three wrapped copies gave three identical outputs. The bench does not use
this, but it is the cheaper way to take a block's mismatch out of a whole-path run than
copying the kit's models.

## Benches

### Failures met on the way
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

## Design review rows

| Finding | Failing case | Severity | Fix | Covered by |
|---|---|---|---|---|
| The model added the mirror's ratio and keep-alive terms as independent | tt_27C_1v80: correlation 0.917 between k_r / k_f and the keep-alive difference; in quadrature 1.83 % of trip, together 2.25 %, whole path with the mirror alone 2.46 % | Moderate | mirror_correlation in the parameter file, taken from the mirror copies, and the trip sigma and draw use it | test_mirror_terms_add_with_their_correlation, test_correlated_draw_matches_the_linear_sigma, model bench at every corner |
| The latch offset was taken with ideal sources and fixed 100 fF | tt_27C_1v80: 1.2 times the spread with a mirror-fed latch; nominal offset off by 0.1 uA, which was the model's 0.5 % error | Moderate | latch fixture carries the conductance, capacitance and coupling measured on the nominal mirror | test_mirror_output_capacitances_hold_the_coupling, row model_agreement |
| The latch's spread in the path is still above the model's | latch alone in the path: 1.09 % of trip at tt and 1.16 % at ff, 125 C; model 0.81 % | Moderate, open | not found; the model's sigma at ff_125C_1v98 stays below the 15 % aim | whole-path runs with the latch alone, recorded here |
