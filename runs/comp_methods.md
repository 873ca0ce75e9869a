# Comparator threshold in one transient

The comp bench (benches/comp.sp) finds the comparator's threshold with a successive-approximation
search inside a single transient. Before this change it searched by bisection, with `alterparam`, `reset`
and a fresh transient for each of its ten steps. That deck is kept as benches/comp_bisection.sp (bench
comp_bisection, read by no row) so that the two can be compared again.

## How the search works

The circuit is the bisection deck's: the comparator with the test mux, sampling switches, capacitor
array, top-plate switches, bias block and dacctl, driven through 50 ohm, with the same clocks (200 ps
edges, P1E falling every 40 ns, P2 from 3 to 8 ns after it). Only the input sources and the control
script change. The differential input is the voltage on a small search register built from ideal elements:

| node | what it holds | when it moves |
|---|---|---|
| next | est plus the step, down if d is high | while P2 is high (0.2 ns time constant) |
| est | the bisection's middle, 0 at the operating point | follows next while P1 is high (0.5 ns) |
| step | 12.5 mV, halved at every conversion, 0 after the tenth | at P1's rising edge |

After ten conversions est holds exactly the value the bisection deck would print for the same ten
decisions. The input moves at the start of the sampling phase and has settled about 30 ns before P1E
falls, so no conversion samples a moving input. The register's 10 fF capacitors hold less charge than
ngspice's charge tolerance, so they never set the time step, and they use no breakpoints of their own.

Four more conversions then give the other figures, as the bisection deck's two 50 ps runs did: 20 mV
below the threshold, 1 mV above it, 20 mV above, 1 mV below. Every figure keeps its name and meaning
(threshold_mv, tail_vds_mv, preamp_gain, decision_ns, d_valid_ns, comp_ua, kick_diff_mv, kick_cm_mv).
Both decks now also print preamp_zero_mv, the preamplifier's differential output at the operating point
with zero input.

The deck prints no threshold, with an ERROR line that voids the run, when:

- the input at a sampling instant differs from the bisection's middle by 1 uV or more,
- d is not at the same rail 4.9 ns after P1E falls (where the bisection deck reads it) and after P2
  falls (by which time next has taken its decision),
- all ten decisions point the same way, so that the threshold lies outside +/-25 mV,
- either 1 mV conversion decides wrongly, or d does not follow the strobe within 5 ns.

The first and third were exercised at commit 7825c88 on copies of the deck, at tt with the seed of
sample 1: 30 mV added to the source voltage tripped the input check, and 30 mV in series with one input,
beyond the source, the range check. The 1 mV check has not been exercised.

The bisection deck checks that the preamplifier's output at zero input is the same in every step,
because a reset that drew the mismatch anew would move it. The new deck reads the deck once and never
resets, so there is nothing to compare inside one run. The per-sample comparison below checks instead
that the two decks hold the same draw.

## Agreement with the bisection, tt, 30 samples

Both runs use the schematic. The bisection run was made at commit 50fced7, and its deck has not changed
since. The successive-approximation run is of commit 7825c88.

    signoff sim signoff/mdac.toml comp --corner tt --samples 30 -j 2 --out build/comp-new
    signoff sim signoff/mdac.toml comp_bisection --corner tt --samples 30 -j 2 --out build/comp-old
    python3 scripts/comp_methods.py build/comp-new/spec/comp build/comp-old/spec/comp_bisection

scripts/comp_methods.py pairs sample k of one run with sample k of the other. It refuses a pair unless
both run.sp files carry the same `.option seed` and tail_vds_mv and preamp_zero_mv agree within 1 uV,
and it exits 1 if two thresholds differ by more than 0.2 mV (`--tolerance`). Over the 30 samples
tail_vds_mv spans 567 to 578 mV and preamp_zero_mv -37.5 to +39.5 mV, and the two decks agree on them
to 0.47 uV and 0.05 uV (the bisection deck prints six digits), so every pair holds the same draw.

| sample (seed) | successive approximation (mV) | bisection (mV) | difference (mV) |
|---|---|---|---|
| 1 | -1.9287 | -1.9287 | 0 |
| 2 | 0.1221 | 0.1221 | 0 |
| 3 | -0.0244 | -0.0244 | 0 |
| 4 | 0.3174 | 0.3174 | 0 |
| 5 | 0.1221 | 0.1221 | 0 |
| 6 | 0.4639 | 0.4639 | 0 |
| 7 | -3.2471 | -3.2471 | 0 |
| 8 | -1.3916 | -1.3916 | 0 |
| 9 | -1.7822 | -1.7822 | 0 |
| 10 | -1.0498 | -1.0498 | 0 |
| 11 | -0.4150 | -0.4150 | 0 |
| 12 | -3.3447 | -3.3447 | 0 |
| 13 | -1.5869 | -1.5869 | 0 |
| 14 | -2.7100 | -2.7100 | 0 |
| 15 | 3.2959 | 3.2471 | +0.0488 |
| 16 | -1.3916 | -1.3916 | 0 |
| 17 | 0.6104 | 0.6104 | 0 |
| 18 | 1.3428 | 1.2939 | +0.0488 |
| 19 | 2.4658 | 2.4658 | 0 |
| 20 | -1.0498 | -1.0498 | 0 |
| 21 | 1.2451 | 1.2451 | 0 |
| 22 | 1.4404 | 1.4404 | 0 |
| 23 | 1.4404 | 1.4404 | 0 |
| 24 | 0.7080 | 0.6592 | +0.0488 |
| 25 | -0.0732 | -0.1221 | +0.0488 |
| 26 | 1.7334 | 1.7334 | 0 |
| 27 | 2.5635 | 2.5635 | 0 |
| 28 | 1.3428 | 1.3428 | 0 |
| 29 | 1.2939 | 1.2939 | 0 |
| 30 | 0.2197 | 0.1709 | +0.0488 |

The largest difference is 0.0488 mV, one step of the search, against the 0.2 mV allowed. 25 samples
agree exactly. In each of the five that differ, one decision on an input within 0.05 mV of both
thresholds went the other way (the tenth in samples 15 and 18, the ninth in samples 24, 25 and 30,
from the decided values that both logs print), and each time the new deck's threshold is one step
higher. We have not looked for the cause of that direction.

| method | mean (mV) | sigma (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) |
|---|---|---|---|---|
| successive approximation | 0.0244 | 1.6968 | -5.0660 | 5.1148 |
| bisection | 0.0163 | 1.6916 | -5.0584 | 5.0909 |

The row comparator_threshold reads 5.11 mV from the new run. The same statistic of the bisection run
is 5.09 mV. The specification's limit is 12 mV.

## CPU time

A sample costs one read of the deck, one operating point and 14 conversions. The bisection deck reads
the deck and then reloads it 12 times, solves 12 operating points and runs 24 conversions (two in each
of its 12 transients, the last two transients at 50 ps). The conversions are most of the cost. In
sample 1 at tt, with `rusage` after each analysis (ngspice -b on the deck signoff wrote, beside one
other run), the bisection deck took 44.5 s of CPU: 27.3 s in its ten search transients, 8.5 s in the
two 50 ps runs, and 8.7 s in reading the deck, the 12 reloads and the control script. Each search
transient took 2.1 to 3.2 s, so here the steps cost CPU in proportion, unlike the CI run in which 8
steps took as long as 10 (runs/ci_times.md).

The machine was shared with other simulations throughout, so the two decks were also timed side by side,
one core each, on the same three samples (`signoff sim ... --samples 3 -j 1`, commit 7825c88, user plus
system time of the whole command):

| corner | bisection, s a sample | one transient, s a sample | saved |
|---|---|---|---|
| tt | 41.5 | 24.8 | 40 % |
| ff_cold | 55.2 | 31.1 | 44 % |

The 30-sample runs above took 1242 s (bisection, 41.4 s a sample) and 777 s (one transient, 25.9 s a
sample) on two cores, at different times. In CI the bisection deck took 981 to 1454 s a corner
(runs/ci_times.md). Scaled by the savings above, an estimate and not a CI run, the new deck would take
about 590 to 820 s a corner, about 30 minutes of CPU less over the four corners.

## Time step

The new deck runs every conversion at a 0.2 ns maximum step. The bisection deck ran its two figure
runs at 50 ps, and a whole transient at 50 ps costs twice as much. Sample 1 at tt, the deck signoff wrote
for it, with only the `tran` step changed (ngspice -b in a copy of the run folder, commit 7825c88):

| figure | 0.2 ns | 50 ps | 20 ps | bisection deck (50 ps figures) |
|---|---|---|---|---|
| threshold (mV) | -1.9287 | -1.8799 | -1.8799 | -1.9287 |
| preamplifier gain | 10.047 | 10.053 | 10.053 | 10.056 |
| strobe to d at 1 mV (ns) | 1.060 | 1.040 | 1.035 | 1.050 |
| d valid (ns) | 98.713 | 98.694 | 98.692 | 98.704 |
| comparator supply (uA) | 49.67 | 49.62 | 49.64 | 49.63 |
| kickback, differential (mV) | 0.159 | 0.169 | 0.164 | 0.168 |
| kickback, common mode (mV) | 37.70 | 38.67 | 37.99 | 38.67 |
| CPU (s) | 29 | 58 | 118 | |

Against the 20 ps run, the decision time reads 2.4 % long at 0.2 ns (0.5 % at 50 ps), the kickbacks
are as close at 0.2 ns as at 50 ps (the common-mode one is the peak of a glitch of a few tens of
picoseconds), and the other figures move by 0.1 % or less. The tenth input of this sample lies 0.025 mV
from the threshold, so its threshold moves by one step with the time step.

## Without mismatch, every corner

Both decks with `--samples 0`, one core each, on the schematic (successive approximation at commit
7825c88, bisection at 50fced7, run at different times). The first-cut rows are runs/comp_results.md's
table, made on stand-ins for the input network and for pbc. The stand-ins are the likely reason its
common-mode kickback reads about a third of the present decks'.

    signoff sim signoff/mdac.toml comp --corner CORNER --samples 0 -j 1 --out build/nom-new-CORNER
    signoff sim signoff/mdac.toml comp_bisection --corner CORNER --samples 0 -j 1 --out build/nom-old-CORNER

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| threshold (mV), new / bisection | -0.024 / -0.024 | -0.024 / -0.024 | +0.024 / -0.024 | +0.024 / +0.024 |
| threshold (mV), first cut | 0.024 | -0.024 | 0.024 | 0.024 |
| preamplifier tail Vds (mV), new / bisection | 572.2 / 572.2 | 218.5 / 218.5 | 570.2 / 570.2 | 635.3 / 635.3 |
| preamplifier tail Vds (mV), first cut | 571 | 215 | 568 | 635 |
| preamplifier gain, new / bisection | 10.17 / 10.17 | 11.78 / 11.79 | 9.81 / 9.81 | 10.50 / 10.50 |
| preamplifier gain, first cut | 10.2 | 12.0 | 9.9 | 10.5 |
| strobe to d at 1 mV (ns), new / bisection | 1.01 / 1.03 | 1.38 / 1.41 | 1.02 / 1.05 | 0.99 / 1.03 |
| strobe to d at 1 mV (ns), first cut | 1.01 | 1.35 | 1.03 | 1.03 |
| d valid (ns), new / bisection | 98.66 / 98.68 | 99.29 / 99.32 | 98.97 / 98.99 | 98.45 / 98.49 |
| d valid (ns), first cut | 98.67 | 99.25 | 98.97 | 98.50 |
| comparator supply (uA), new / bisection | 53.4 / 53.3 | 47.9 / 47.7 | 54.3 / 54.2 | 53.1 / 52.9 |
| comparator supply (uA), first cut | 54 | 51 | 55 | 53 |
| kickback, differential (mV), new / bisection | 0.05 / 0.07 | 0.03 / 0.03 | 0.05 / 0.07 | 0.04 / 0.04 |
| kickback, differential (mV), first cut | 0.09 | 0.04 | 0.11 | 0.06 |
| kickback, common mode (mV), new / bisection | 37.3 / 38.5 | 25.2 / 26.6 | 29.6 / 28.7 | 42.1 / 42.1 |
| kickback, common mode (mV), first cut | 13.4 | 9.7 | 9.8 | 13.3 |
| CPU (s), new / bisection | 22.5 / 44.7 | 27.6 / 32.3 | 23.3 / 33.8 | 36.8 / 46.0 |

A threshold of exactly zero is not resolvable, so both decks read one step either side of it. Without
mismatch the new deck's decision times are 2 to 3 % shorter than the bisection deck's, while in sample 1
at tt they were 1 % longer. The decks differ in both the time step and the conversion before each
prime, and we have not separated the two. The CPU times are single runs on a shared machine.

At ss_hot the first conversion, at exactly zero input, was still resolving 2.8 ns after P1E fell. An
earlier version of the deck read d there and refused the run. It now reads d at 4.9 ns, as the
bisection deck does, and after P2 falls.

## Conversion period

The deck converts every 40 ns. The first 10.5 ns after each P1E fall hold the strobe, the reads of d
(4.9 ns after the fall and, after P2, 8.3 ns) and P2, and the remaining 29.5 ns are the sampling
phase. To save CPU we shortened the period to 30 ns in two ways, both keeping those first 10.5 ns as
they are, so that d is still read where the slow first decision at ss_hot needs it:

- 30 ns for every conversion, so the sampling phase is 19.5 ns throughout,
- 30 ns for the ten search steps only, with the four figure conversions left at 40 ns.

Both passed every check of the deck in every run below. Neither is kept and the deck stays at 40 ns,
because the first moves two figures, and the second, which keeps every figure, saves 5 % of a sample
at tt and almost nothing at ff_cold.

All runs are on the schematic (the bench holds no OTA). The 40 ns deck is that of commit 815e8ab, the
30 ns search that of commit 789893a, and 30 ns throughout is 789893a's deck with `figure_period` set to
30n, run from a working copy. Each corner was run with

    signoff sim signoff/mdac.toml comp --corner CORNER --samples 30 -j 2 --out build/RUN-CORNER
    python3 scripts/comp_methods.py --figures --names "30 ns" "40 ns" build/RUN-CORNER/spec/comp build/40ns-CORNER/spec/comp

where `--figures` compares every other figure the bench prints, sample by sample, besides the
threshold. In every pair tail_vds_mv and preamp_zero_mv agree to 1e-8 mV, so the draws are the same.

### Thresholds, 30 samples

| deck | corner | samples that differ from 40 ns | largest difference (mV) | mean -/+ 3 sigma (mV) | at 40 ns (mV) |
|---|---|---|---|---|---|
| 30 ns throughout | tt | 4, 21, 22, 28 | 0.0488 | -5.4701 / 5.1153 | -5.4540 / 5.0992 |
| 30 ns search | tt | 4, 21, 22, 28 | 0.0488 | -5.4701 / 5.1153 | -5.4540 / 5.0992 |
| 30 ns search | ss_hot | 28 | 0.0488 | -5.3874 / 5.0619 | -5.3904 / 5.0616 |
| 30 ns search | ss_cold | none | 0 | -5.3481 / 4.9835 | -5.3481 / 4.9835 |
| 30 ns search | ff_cold | 2, 4, 5, 14 | 0.0488 | -5.3418 / 4.9935 | -5.3597 / 5.0048 |

Every difference is one step of the search, against the 0.2 mV allowed. 30 ns throughout was run at
tt alone, since its search is the same as the 30 ns search's.

### Other figures, 30 samples at tt

Smallest to largest difference from the 40 ns deck over the 30 samples:

| figure | 30 ns throughout | 30 ns search |
|---|---|---|
| preamp_gain | -0.53 to -0.058 | -0.0039 to +0.0053 |
| comp_ua (uA) | +1.01 to +1.24 | -0.22 to +0.017 |
| kick_diff_mv | -0.045 to +0.006 | -0.045 to +0.002 |
| kick_cm_mv | -2.28 to +2.04 | -1.43 to +1.39 |
| decision_ns | -0.094 to +0.031 | -0.057 to +0.023 |
| d_valid_ns | -0.094 to +0.025 | -0.056 to +0.018 |

With 30 ns throughout, preamp_gain reads 0.6 to 4.5 % low in every sample, because the preamplifier
has not finished settling from the 21 mV step of the conversion before (0.05 mV of it,
input-referred, in sample 10 and 0.006 mV in sample 19). comp_ua is averaged from P2's fall to 5 ns
after the next P1E fall, a window 10 ns shorter at 30 ns, so it reads 2 % high. With the figure
conversions back at 40 ns both agree again.

With either deck the kickbacks and decision times still move, by up to 1.7 mV and 0.13 ns with the
30 ns search at the other corners. That is the 0.2 ns time step and not the period. The 40 ns deck of ff_cold
sample 21 gives decision_ns 0.899 ns at a 0.2 ns maximum step and 1.028 and 0.996 ns at 0.199 and
0.201 ns (ngspice -b on signoff's run.sp with its start-up file), and the 30 ns search gives 1.032 ns.

### Without mismatch, every corner

`--samples 0`, two runs at a time, the same commits. Each cell gives 40 ns / 30 ns search / 30 ns
throughout.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| threshold_mv | -0.024 / +0.024 / +0.024 | +0.024 / +0.024 / +0.024 | +0.024 / -0.024 / -0.024 | +0.024 / -0.024 / -0.024 |
| tail_vds_mv | 572.24 / 572.24 / 572.24 | 570.20 / 570.20 / 570.20 | 218.46 / 218.46 / 218.46 | 635.29 / 635.29 / 635.29 |
| preamp_gain | 10.171 / 10.167 / 10.045 | 9.810 / 9.810 / 9.468 | 11.780 / 11.780 / 11.488 | 10.503 / 10.503 / 10.476 |
| decision_ns | 1.008 / 1.006 / 1.042 | 1.024 / 1.025 / 1.028 | 1.377 / 1.380 / 1.382 | 0.995 / 0.998 / 0.996 |
| d_valid_ns | 98.660 / 98.660 / 98.691 | 98.968 / 98.968 / 98.971 | 99.282 / 99.285 / 99.287 | 98.452 / 98.456 / 98.454 |
| comp_ua | 53.40 / 53.40 / 54.57 | 54.28 / 54.30 / 55.39 | 47.88 / 47.88 / 48.87 | 53.10 / 53.21 / 54.40 |
| kick_diff_mv | 0.0502 / 0.0506 / 0.0565 | 0.0509 / 0.0511 / 0.0551 | 0.0320 / 0.0305 / 0.0304 | 0.0351 / 0.0361 / 0.0361 |
| kick_cm_mv | 37.35 / 36.92 / 39.95 | 29.64 / 29.64 / 29.65 | 25.25 / 25.25 / 25.25 | 42.14 / 42.14 / 42.14 |

preamp_zero_mv is below 2e-9 mV in every run. The thresholds sit one step either side of zero, as
before. The gain reads up to 3.5 % low (ss_hot) with 30 ns throughout.

### Settling in a 30 ns search step

The comparator's input has settled when P1E falls, but the preamplifier is still moving. In sample 1,
over the last 5 ns before the second step's P1E fall (a 12.5 mV step), we read (ngspice -b on
signoff's run.sp with its start-up file and a few added reads):

| corner | input 5 ns before, off the source's value, 30 ns / 40 ns (uV) | preamplifier output move in the last 5 ns, 30 ns / 40 ns (mV) |
|---|---|---|
| tt | 1.6 / 0.02 | 3.9 / 0.39 |
| ss_cold | 4.8 / 1.1 | 11.8 / 3.0 |
| ff_cold | 1.2 / 0.07 | 3.9 / 0.39 |

So at 30 ns each search decision carries four to ten times more of the step before it than at
40 ns. That share is of a step that halves each time, so it is smallest where the search is closest
to the threshold, which fits the thresholds above agreeing to one step.

### CPU time

ngspice -b on signoff's run.sp with its start-up file, each 40 ns run beside its 30 ns twin (one core
each), three times, user plus system time:

| deck | corner | 40 ns, s a sample | 30 ns, s a sample | saved | transient iterations saved |
|---|---|---|---|---|---|
| 30 ns throughout | tt, samples 1 to 3 | 6.39 | 5.76 | 10 % | 10 to 12 % |
| 30 ns throughout | ff_cold, samples 1 to 3 | 8.34 | 7.97 | 4 % | 1 to 5 % |
| 30 ns search | tt, samples 1 to 3 | 6.54 | 6.20 | 5 % | 7 to 8 % |
| 30 ns search | ff_cold, samples 1 to 3 | 8.59 | 8.54 | 1 % | -1 to +3 % |
| 30 ns throughout | tt, no mismatch | 6.55 | 5.75 | 12 % | 12 % |
| 30 ns search | ff_cold, no mismatch | 9.09 | 8.45 | 7 % | 6 % |

The transient is about 90 % of a sample (5.9 of 6.4 s at tt), and the 130 ns that 30 ns throughout
removes are quiet sampling phase, worth about 15 iterations a nanosecond against about 70 in the
10.5 ns after each P1E fall (tt, no mismatch). Two thirds of the transient's iterations are spent in
those 10.5 ns windows, so the period can save little. In the mismatch samples at ff_cold the shorter
decks also took more iterations in the conversions themselves, and the saving nearly vanishes. Whole
30-sample runs (`-j 2`, beside other simulations) took 181 to 247 s of CPU with the 40 ns deck and
166 to 262 s with the 30 ns search over the four corners. At ff_cold the search's two runs took 236
and 262 s against 247 s, so on this machine the difference is lost in the spread between runs. CI
was not run with either deck.

## Not run

Only tt was compared over 30 samples. The other corners were compared on three samples at ff_cold
(identical thresholds) and without mismatch. CI was not run, and there is no extracted comparator yet.
