# CPU time of the benches in CI

The last whole `.ci/run`, in a fresh clone (empty HOME, no $PYTHON_EXE) of commit ff8d647 with ../shared
beside it, took 11.9 minutes on the 8 cores of this machine (712 s). The spec check of signoff/mdac.toml
took 615 s and its four fault entries 27 s. signoff/mdac.toml ends in SIGNOFF OPEN, with overrange_mismatch
missed and the VRP fault's entry against the 80 dB row not caught, both on the pending list, and
signoff/ota.toml in SIGNOFF PASS. Its run folders, first file written to last, add up to 75 minutes, against
58 minutes in the run of 5a58d95 described below: the benches whose decks did not change took about a
third longer each (cmbias 210 to 228 s a corner against 157 to 168 s), which points to the machine's
speed; no side-by-side run was made. The new row ota_dc_gain_fast_hot_low adds one gain run of about 1 s,
and the new fault entry one more.

The run of daa6a12 took 9.3 minutes (557 s). It gave the same figures and verdicts as the runs of bae1075
and 5a58d95 (549 s each, 60 minutes of CPU). The spec check of signoff/mdac.toml took 473 s and its three
faults 22 s there. The run before them, of fad68da, took 531 s with the same figures and ended in SIGNOFF
FAIL, because two planted faults' patches no longer applied (doc/failures.md).

Times below are per bench and corner, in seconds, from the run folders of 5a58d95 (first file written
to last); mismatch rows add up their samples. Together they come to 58 minutes.

| bench | runs at each corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| comp | 30 samples, one transient each | 207 | 190 | 178 | 267 |
| cmbias | 1 (three drive levels) | 157 | 158 | 168 | 162 |
| teststep | 1 (two decks) | 95 | 96 | 91 | 101 |
| ramp | 1, and 3 samples at tt | 191 (all four) | 45 | 46 | 52 |
| model | 1 (four decks and Icarus) | 72 | 71 | 72 | 81 |
| startup | 1 (two decks) | 72 | 69 | 73 | 75 |
| settle | 1 | 44 | 46 | 44 | 45 |
| overrange | 3 samples, tt and ss_hot | 53 | 50 | | |
| cmshift | 5 samples, tt only | 65 | | | |
| flow | once (OpenROAD, 2 threads) | 60 | | | |
| gain, loop | 1 and 10 samples each | 32 | 26 | 31 | 53 |
| power | 1, tt only | 33 | | | |
| dacctl | 1 | 9 | 9 | 9 | 9 |
| gain_swing, cmloop, boost, noise | 1 each | 11 | 13 | 16 | 27 |
| logic | once (Icarus) | under 1 | | | |

The machine ran much faster than in the earlier runs below. The cmbias bench, whose deck and step did
not change, took 157 to 168 s a corner here against 615 to 652 s in the run of d29cb16, so most of the
drop from 30 minutes comes from the machine, and the share of the bench changes in it cannot be told from
these runs. Each change's own saving was measured side by side on one machine and is in the sections
below: the comparator's search in one transient (about 40 % of its CPU), the teststep search (21 %),
startup at 200 ps (37 %), and the ramp, power and cmshift steps. The spec check now holds the forced
over-range conversions and the gain at the swing's ends, which the earlier runs did not.

## The run of 6a73456

The last whole `.ci/run`, in a fresh clone (empty HOME, no $PYTHON_EXE) of commit 6a73456 with
../shared beside it, took 29.95 minutes on the 8 cores of this machine (1797 s), with 218 minutes of CPU.
Both configurations end in SIGNOFF PASS; the spec check of signoff/mdac.toml took 1658 s and its three
faults 34 s. Its figures are those of the run of d29cb16 below, whose design it shares (it changes only
tests, notes and the input check of the finger merge). It is within the 30 minute aim by 3 seconds. The
same design took 37.6 minutes in the run of d29cb16, and the design before the last CMFB change 33.6
minutes, so the aim holds only when the machine runs at its faster speed.

The run before it, of d29cb16, in the same way on the 8
cores of this machine: 37.6 minutes of wall time, ending in SIGNOFF PASS for signoff/mdac.toml (its spec
check took 2081 s, its three faults 41 s) and SIGNOFF PASS for signoff/ota.toml. This is over the aim of
30 minutes. Every stage bench simulates the extracted OTA with its fingers merged. Times below are per
bench and corner, in seconds, taken from the run folders (first file written to last); mismatch rows add
up their samples. Together they come to 275 minutes of CPU.

| bench | runs at each corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| comp | 30 samples | 981 | 1001 | 973 | 1454 |
| cmbias | 1 (three drive levels) | 625 | 615 | 652 | 652 |
| ramp | 1, and 3 samples at tt | 1227 (all four) | 336 | 349 | 319 |
| teststep | 1 (two decks) | 462 | 480 | 478 | 486 |
| startup | 1 (two decks) | 484 | 448 | 473 | 464 |
| model | 1 (four decks and Icarus) | 291 | 270 | 285 | 352 |
| settle | 1 | 162 | 171 | 169 | 173 |
| cmshift | 5 samples, tt only | 438 | | | |
| overrange | 3 samples, tt and ss_cold | 143 | | 151 | |
| power | 1, tt only | 213 | | | |
| flow | once (OpenROAD, 2 threads) | 147 | | | |
| gain, loop | 1 and 10 samples each | 78 | 70 | 65 | 85 |
| dacctl | 1 | 33 | 33 | 31 | 33 |
| cmloop, boost, noise | 1 each | 40 | 32 | 27 | 39 |
| logic | once (Icarus) | under 1 | | | |

The machine was slower during this run than during the run of commit 9775eaa 40 minutes earlier
(33.6 minutes, FAIL on cmbias_follow, 223 minutes of CPU): the comp bench, which holds no OTA and did not
change between the two, took 23 % more CPU. Scaled by that, this run's CPU is the same as the earlier
one's, and the settle bench's longer step (below) saved what the wider CMFB switches added. With perfect
packing on 8 cores the spec check cannot end before its CPU divided by 8, which was 28 minutes in the
earlier run, so the aim of 30 minutes for the whole of CI is not met on this machine. The comparator's
30-sample runs are a quarter of the CPU, and each spends most of its time outside the bisection's
transients: 8 bisection steps instead of 10 took the same time, so that change was not kept.

The layout checks of signoff/ota.toml (DRC in both decks, LVS, extraction, its gain row and its fault)
take under two minutes.

## Shortened benches

The same machine runs the same benches at different speeds from one run to the next: the first run with
the model bench, on commit 604db33, took 31.9 minutes (222 minutes of CPU), and its comp and cmbias runs
took 17 to 85 % longer than in the run of 4f87c5a. Time steps were then lengthened where no row
moved, each compared with `signoff sim` against the run at the shorter step:

| bench | change | what moved |
|---|---|---|
| model, step run | 20 ps to 600 ns, to 50 ps to 350 ns; final value 250 ns into the phase | tau 2.5272 to 2.5269 ns |
| model, ramp run | 100 ps to 200 ps | the stage's output by 10 uV or less, no decision |
| ramp | 50 ps to 100 ps | decisions and the stage's output by under 2 uV; the held value by 0.3 mV (1.17 to 1.48 mV) |
| settle (commit 9775eaa, OTA redrawn) | 20 ps to 50 ps | error 0.01017 and 0.01023 mV to 0.01018 and 0.01023 mV at tt, 0.1979 and 0.1700 mV to 0.1980 and 0.1700 mV at ss_hot; tau by 0.0003 ns or less |

The settle bench's runs went from 263 s at tt in CI to 158 s beside six other runs (25,800 points
instead of 62,000).

In CI the model bench went from 350 to 397 s a corner (604db33) to 155 to 196 s (5926df2), and the ramp
at the three other corners from 365 to 378 s to 187 to 247 s.

The held value behind the bench's next-stage switch depends on the step, because the switch's charge
injection does. It is printed (residue_error_peak_mv) but judges nothing. The model row compares with the
stage's own output, and the ramp's rows count wrong decisions and residues outside +/-500 mV.

Three benches had been lengthened earlier in the same way (commit 614e50c and before):

| bench | step | figures at 50 ps | the same at the longer step | time a corner |
|---|---|---|---|---|
| cmbias | 200 ps | follow error 2.204, -4.474, 1.874 mV; 0 bad conversions | 2.191, -4.467, 1.870 mV; 0 | 790 to 370 s |
| startup | 100 ps | 1, 6, 1 conversions; first error -10.954 mV at tt | 1, 6, 1; -10.959 mV | 430 to 270 s |
| teststep | 100 ps | step difference -0.00175, -0.01801, -0.00249 mV | -0.0017, -0.01804, -0.00249 mV | 350 to 265 s |

## Longer steps for the 25 minute aim

With the comparator's 30 mismatch samples cheaper (runs/comp_methods.md), three more benches were run at
a longer time step, each compared with `signoff sim` against the step in use, both decks side by side on
this machine on commit ef9f576 (the resized OTA, extracted; the rest schematic). A profile of the ramp
deck at 100 ps (ngspice's rusage) put 202 s of its 272 s of transient analysis into device evaluation,
with 36,462 accepted time points over 3,360 ns, nearly all at the maximum step, so the step sets the
cost of these benches.

| bench | change | what moved | CPU a run |
|---|---|---|---|
| ramp, tt | 100 ps to 200 ps | the stage's output by 2 uV or less, no decision; the held value by up to 0.66 mV | 275 to 210 s |
| ramp, ff_cold | 100 ps to 200 ps | the stage's output by 0.057 mV or less (peak error 0.103 to 0.061 mV), no decision; the held value by up to 2.1 mV; bad points 0 in both | 354 to 261 s |
| power, tt | 50 ps to 100 ps | 2.3627 to 2.3628 mW | 274 to 150 s |
| cmshift, tt, samples 1 and 2 | 50 ps to 100 ps | drift 3.212 and 3.305 mV to 3.289 and 3.267 mV | 120 to 73 s |
| startup, tt, ss_hot, ss_cold, ff_cold | start-up deck 100 ps to 200 ps, reference 50 ps to 200 ps | no count (2, 4, 8 and 1 conversions at both); first error 17.533 to 17.497, 17.204 to 17.197, -239.141 to -239.039 and -7.175 to -7.172 mV; the second conversion at tt by 0.31 mV (28.86 to 29.17 mV off), every later one by 0.018 mV or less; the settled value by 0.06 uV or less | 121, 111, 129 and 119 s to 72, 72, 73 and 88 s |
| model, step run, four corners | 50 ps to 100 ps | tau by 0.0009 ns or less (3.1802 to 3.1793 ns at ff_cold); the row 0.4792 to 0.4793 mV at ss_hot, unchanged at the others | 68 to 79 s to 64 to 73 s (the step run 11 to 13 s to 7 to 8 s) |
| model, ramp run, four corners | 200 ps to 300 ps | the row by up to 1.3 uV (0.0755 to 0.0742 mV at ff_cold, 0.4792 to 0.4799 mV at ss_hot), no decision | the ramp run 49 to 57 s to 40 to 44 s |
| model, ramp run, four corners | 200 ps to 400 ps | the row by up to 3.0 uV (0.0616 to 0.0646 mV at tt, 0.4792 to 0.4789 mV at ss_hot), no decision | the ramp run 35 to 40 s |
| comp, tt and ff_cold (not kept) | conversion period 40 to 30 ns | preamp_gain 0.6 to 4.5 % low and comp_ua 2 % high in 30 samples at tt; 4 of the 30 thresholds by one search step (0.049 mV) | 6.39 to 5.76 s a sample at tt, 8.34 to 7.97 s at ff_cold |

The ramp's rows count wrong decisions and residues outside +/-500 mV, whose largest is 454 mV, and the
held value moves with the bench's next-stage switch's charge injection, as it did from 50 to 100 ps. The
model row does not read the ramp bench (its own ramp already runs at 200 ps).

The startup and model rows were run later, on commit 815e8ab, with `signoff sim signoff/mdac.toml
startup --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 1` (and the same for model), the step in use
and the longer one side by side from two copies of the tree (OTA extracted with merged fingers, the rest
schematic). A run's CPU is its corner's time from the first deck written to the last file, on one
thread. The four start-up corners took 483 s of CPU at the old steps and 307 s at 200 ps. The startup
bench now runs both its decks at 200 ps.

A longer step in a start-up from zero could hide a false state, so we also compared every node that
the start-up deck writes on a 0.5 ns grid over the whole 3450 ns. At every corner vcmo, vcmi, both
booster common modes and ctl agree within 1.02 mV (booster_n_cm at tt, at 1058.5 ns), and the output
common mode and the differential output within 1.07 mV, so both steps take the same path. Note that
two counts sit at the edge of the 0.5 mV band at both steps. At ss_hot the fifth conversion is
0.4955 mV off (0.4954 mV at 200 ps), and at ss_cold the eighth is 0.5024 mV off (0.5025 mV), so a few
microvolts anywhere in the stage can move those counts by one without any change of path.

The model bench keeps 50 ps in its step run and 200 ps in its ramp run, because its row moved at every
longer step tried. The step run at 100 ps would save about 5 s a corner for a move of 0.1 uV.

The comparator's conversion period was tried later, on the schematic, against commit 815e8ab
(Comparator threshold in one transient, section Conversion period). 30 ns for every conversion leaves
the preamplifier unsettled before the figure conversions, hence the row above. With only the ten
search steps at 30 ns (commit 789893a) every figure agreed and every threshold was within one step at
all four corners, but a sample took 5 % less CPU at tt and 1 % less at ff_cold, so the bench stays at
40 ns. Two thirds of its transient iterations fall in the 10.5 ns after each strobe, not in the
sampling phases. A 30-sample run of the 40 ns deck took 181 to 247 s of CPU a corner on this machine,
far below the 981 to 1454 s in the table of d29cb16, which ran the bisection deck. CI has not been
run since, so the comp bench's present share of CI is not known.

### Threshold search of the teststep bench

The teststep bench finds the whole stage's threshold before its conversion deck runs 1 mV either side of
it. The search was a bisection: end checks at +6 and -6 mV and seven halvings of 12 mV, each a `reset`
and a fresh 120 ns transient at 50 ps. It now runs as nine conversions of one transient at 100 ps
(benches/teststep_search.sp), with the comparator bench's search register (Comparator threshold in one
transient, How the search works) driving the stage's input through 50 ohm. est holds the bisection's
middle, and an offset source adds +6 mV and then -6 mV for the end checks while the register's step is
zero. The step is then 3 mV and halves at every conversion. P1E falls at 17 ns and every 100 ns after,
and DOUT is read 18 ns after each fall, as in the bisection. The deck prints an ERROR line and exits 1,
so the bench fails, when:

- the input at a sampling instant differs from the bisection's value by 1 uV or more,
- DOUT is not within 20 % of a rail when it is read,
- the stage decides 0 at +6 mV or 1 at -6 mV.

On copies of the deck at tt, 10 mV in series with VINP tripped the +6 mV check (-10 mV) and the -6 mV
check (+10 mV), and 10 uV added to the source tripped the input check. The logic-level check was not
exercised.

The order of the end checks matters at ss_cold, because there the stage leans towards its previous
decision. We measured this with variants of the deck that take twelve halvings (1.5 uV), and with a
further variant that puts a conversion at est - 6 mV or est + 6 mV before every trial, so that each
trial follows a known decision. Thresholds in mV, all at 50 ps, with ngspice -b on decks assembled
against the header and netlist that signoff wrote for the bench:

| corner | bisection | one transient, -6 mV check first | one transient, +6 mV check first | after a 0 | after a 1 |
|---|---|---|---|---|---|
| tt | -0.0015 | -0.0015 | not run | -0.0015 | -0.0015 |
| ss_hot | -0.0015 | -0.0015 | not run | not run | not run |
| ss_cold | +0.0483 | -0.0015 | +0.0015 | +0.0513 | -0.0308 |
| ff_cold | -0.0015 | -0.0015 | not run | not run | not run |

At ss_cold the threshold after a 0 lies 82 uV above the one after a 1. Every bisection step starts
from the operating point with DOUT low, and the bisection's +0.0483 mV lies within 3 uV of the
threshold after a 0. With the -6 mV check first, the first trial (at 0 mV) follows a 1. The first seven
trials of that variant are the bench's own, and they put ss_cold at -0.0469 mV, one step below the
bisection's +0.0469 mV. The deck therefore runs the +6 mV check first, so the first trial follows a 0.
Later trials follow the previous trial, so the two searches can still differ by one step where the
stage's hysteresis is a large part of a step. We have not looked for the cause of the hysteresis.

The search at 100 ps took the same decisions as at 50 ps at all four corners, both in the deck and in
the twelve-halving variant (-6 mV check first). The conversion deck went from 100 to 200 ps. It has 16 %
fewer time points (28,848 instead of 34,423 at tt), because most of its points sit on the clock edges,
where its tolerances (reltol 1e-5) set the step.

Both benches side by side on this machine, one corner at a time, each on one core. The old one ran in a
copy of commit 815e8ab and the new one at commit 4962bbb, extracted OTA with merged fingers, the rest
schematic, no mismatch. CPU is user plus system time of the whole command.

    signoff sim signoff/mdac.toml teststep --corner CORNER --samples 0 -j 2 --out build/pair-old-CORNER
    signoff sim signoff/mdac.toml teststep --corner CORNER --samples 0 -j 2 --out build/pair-new-CORNER

| figure, old / new | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| threshold_found_mv | -0.0469 / -0.0469 | -0.0469 / -0.0469 | 0.0469 / 0.0469 | -0.0469 / -0.0469 |
| step_diff_mv | -0.00111 / -0.00111 | -0.01708 / -0.01702 | -0.00049 / -0.00047 | -0.00063 / -0.00065 |
| normal_step_mv | 949.88259 / 949.88265 | 949.23200 / 949.23320 | 949.77116 / 949.77127 | 949.87977 / 949.87979 |
| test_step_mv | 949.88148 / 949.88155 | 949.21492 / 949.21618 | 949.77067 / 949.77080 | 949.87914 / 949.87914 |
| normal_input_mv | -0.04688 / -0.04688 | -0.04688 / -0.04688 | 0.04688 / 0.04688 | -0.04688 / -0.04688 |
| s1_spread_uv | 0.08065 / 0.08276 | 1.63174 / 1.62543 | 0.18298 / 0.16741 | 0.04314 / 0.04305 |
| s2_spread_uv | 0.01084 / 0.01582 | 0.47749 / 0.47410 | 0.06245 / 0.04241 | 0.00562 / 0.03472 |
| forced low and high conversions | 3, 3 / 3, 3 | 3, 3 / 3, 3 | 3, 3 / 3, 3 | 3, 3 / 3, 3 |
| search deck (s) | 43 / 20 | 35 / 20 | 40 / 22 | 42 / 24 |
| conversion deck (s) | 92 / 78 | 88 / 76 | 87 / 79 | 90 / 84 |
| CPU of the bench (s) | 138.3 / 102.2 | 127.4 / 99.1 | 131.1 / 105.0 | 136.3 / 112.0 |

The deck times are wall times from the run folders' files. Commit 9667dbe changes only the search
deck's comments and one message, and at tt it gave the same figures in 99.3 s of CPU. The row figure
moves by 0.06 uV at most and the normal step by 1.2 uV, both from the conversion deck's step. Over the
four corners the bench takes 418 s of CPU instead of 533 s, 21 % less. CI was not run. In the last CI
run the bench took 462 to 486 s a corner, and the same saving there would be about 7 minutes of CPU,
under a minute of wall time on 8 cores. The conversion deck is now four fifths of the bench.

## Merged fingers

Magic writes each drawn finger as its own transistor, so the stage's transients evaluate every finger
of the OTA. scripts/merge_fingers.py writes the fingers that share drain, gate, source, bulk, length and
finger width as one finger with m and mult set to their count, and keeps every wiring capacitor;
signoff/mdac.toml simulates that netlist (`make extracted`). The kit's models are binned by the
instance's whole width, so nf with the summed width would move fingers under 7 um into another bin
(10 % more current for 5 um fingers at L 0.5, in a single-device run); m keeps the finger's own bin,
and mult scales the kit's mismatch as the fingers' total area does.

The settle bench at tt on the OTA as redrawn at commit 890f5bc (478 fingers into 78 devices), both runs
side by side on this machine with `signoff sim ... settle --corner tt --samples 0 -j 1`:

| netlist | wall time | error_mv | tau_ns | supply |
|---|---|---|---|---|
| Magic's, one device a finger | 729 s | 0.01047 to 0.01052 | 3.9161 to 3.9263 | 1265.4 uA |
| fingers merged | 220 s | 0.01046 to 0.01051 | 3.9159 to 3.9260 | 1265.4 uA |

## Earlier runs

| commit | wall time | CPU | verdict of signoff/mdac.toml |
|---|---|---|---|
| ff8d647 | 11.9 min | | OPEN: overrange_mismatch and the VRP fault's 80 dB entry pending; PMOS cascodes at L 0.18 um; signoff/ota.toml PASS |
| daa6a12 | 9.3 min | | OPEN: the same figures as 5a58d95; signoff/ota.toml PASS |
| bae1075 | 9.15 min | 60 min | OPEN: the same figures as 5a58d95; signoff/ota.toml PASS |
| 5a58d95 | 9.15 min | 60 min | OPEN: overrange_mismatch missed and pending; signoff/ota.toml PASS |
| fad68da | 8.85 min | 60 min | FAIL: two planted faults' patches no longer applied; spec OPEN with the same figures |
| 6a73456 | 29.95 min | 218 min | PASS, the same figures as d29cb16 |
| d29cb16 | 37.6 min | 275 min | PASS (the per-bench table above) |
| 9775eaa | 33.6 min | 223 min | FAIL: cmbias_follow -7.2 mV at ss_cold on the first extraction of the redrawn OTA (doc/failures.md) |
| a296f3b | 55.2 min | | FAIL: vcmo_hold 6.68 mV in a mismatch sample, and the booster fault's patch no longer applied to the redrawn layout script; spec took 3252 s with Magic's one-device-a-finger netlist of the redrawn OTA (213 fingers) and the new over-range row |
| 1b1da8c | 23.4 min | | PASS; spec/values.csv identical to the run of 5926df2 (the datasheet's reader and the command benches' figure reader changed) |
| 604db33 | 31.9 min | 222 min | PASS, over the 30 minute aim |
| 614e50c | 20.6 min | 149 min | OPEN (model, logic and flow not built) |
| 4f87c5a | 18.2 min | 129 min | OPEN (the same) |
| 9015576 | 22.0 min | 157 min | FAIL: one gain mismatch sample at ff_cold in a false operating point of the bench (doc/failures.md) |
| a3054be | 15.5 min | 115 min | before the OTA was drawn, with fewer benches |
