# CPU time of the benches in CI

One whole `.ci/run` in a fresh clone (empty HOME, no $PYTHON_EXE, commit 4f87c5a, 2026-12-20) on 8 cores:
18.2 minutes of wall time and 129 minutes of CPU, ending in SIGNOFF OPEN for signoff/mdac.toml (its spec
check took 1064 s) and SIGNOFF PASS for signoff/ota.toml. Every stage bench simulates the extracted OTA.
Times below are per bench and corner, in seconds, taken from the run folders (first file written to
last); mismatch rows add up their samples.

| bench | runs at each corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| comp | 30 samples | 484 | 437 | 436 | 579 |
| ramp | 1, and 3 samples at tt | 233 + 725 | 226 | 225 | 237 |
| cmbias | 1 (three drive levels) | 285 | 261 | 280 | 290 |
| teststep | 1 (two decks) | 213 | 212 | 206 | 218 |
| startup | 1 (two decks) | 211 | 208 | 212 | 221 |
| settle | 1 | 184 | 182 | 171 | 184 |
| cmshift | 5 samples, tt only | 184 | | | |
| power | 1, tt only | 95 | | | |
| gain, loop | 1 and 10 samples each | 44 | 49 | 50 | 74 |
| dacctl | 1 | 11 | 12 | 15 | 12 |
| cmloop, boost, noise | 1 each | 10 | 18 | 22 | 27 |

The layout checks of signoff/ota.toml (DRC in both decks, LVS, extraction, its gain row and its fault)
take under half a minute.

A second `.ci/run` on commit 614e50c, where the two command benches share one module for their decks,
took 20.6 minutes of wall time and 149 minutes of CPU and gave the same figures to the last digit of
spec/values.csv.

## Shortened benches

Three benches take a longer maximum time step than the 50 ps they had, where no figure moved. Each was
compared on the same commit at tt, ss_cold and ff_cold (`signoff sim` of copies of the decks):

| bench | step | figures at 50 ps | the same at the longer step | time a corner |
|---|---|---|---|---|
| cmbias | 200 ps | follow error 2.204, -4.474, 1.874 mV; 0 bad conversions | 2.191, -4.467, 1.870 mV; 0 | 790 to 370 s |
| startup | 100 ps | 1, 6, 1 conversions; first error -10.954 mV at tt | 1, 6, 1; -10.959 mV | 430 to 270 s |
| teststep | 100 ps | step difference -0.00175, -0.01801, -0.00249 mV | -0.0017, -0.01804, -0.00249 mV | 350 to 265 s |

The ramp stays at 50 ps: at 100 ps its decisions and the stage's output moved by under 2 uV, but the
value held behind the bench's next-stage switch moved by 0.3 mV at tt (1.17 to 1.48 mV), because the
switch's charge injection depends on the step.

## Earlier runs

A first `.ci/run` of the drawn OTA, on commit 9015576, took 22.0 minutes (157 minutes of CPU, before the
time steps above were lengthened) and ended in SIGNOFF FAIL: one mismatch sample of the gain bench at
ff_cold latched in a false operating point of the bench (doc/failures.md). The bench's source on the CMFB
control node is clamped to the supply since then.

Before the OTA was drawn, a whole run on commit a3054be took 15.5 minutes of wall time and 115 minutes of
CPU, with fewer benches.
