# Noise of the stage

The noise bench (benches/noise.sp, read by measure/noise.py) estimates the stage's input-referred noise
from two .noise runs, because ngspice has no periodic noise analysis. The amplify phase is the output noise
of the closed loop at the end of P2. The sampling phase is the noise of the charge that the top plates hold
when P1E falls, carried to the output by Cf. Both are integrated from 1 kHz to 20 GHz and referred to the
input through the stage gain of 1.9. The lower edge is where the OTA's flicker noise is cut off. Nothing in
the stage removes it (the top plates are reset without storing the OTA's offset), so a converter that
averages over longer records than 1 ms sees more of it.

The held charge uses the corner's capacitances. Cs1/Cf and Cs2/Cf are 19/20 at every corner, because all
three are built from one unit. The top-plate parasitic Cp is measured at each corner by a differential AC
current into the floating top plates at 1 MHz, less what the array's units take. The sampling network
includes the testmux switch and the comparator's input pair, as in the stage.

## Before the redesign

OTA extracted from the layout of fcc0df2, noise bench of caf9040, one run a corner:

    signoff sim signoff/mdac.toml noise --corner tt --out build/lead-noise-tt
    (and ss_hot, ss_cold, ff_cold)

| corner | input, total | amplify | thermal | flicker | sampling | Cp a side | unit |
|---|---|---|---|---|---|---|---|
| tt | 186.3 uV | 168.9 uV | 142.2 uV | 91.2 uV | 78.6 uV | 178 fF | 50.0 fF |
| ss_hot | 205.3 uV | 186.3 uV | 161.6 uV | 92.7 uV | 86.3 uV | 176 fF | 57.9 fF |
| ss_cold | 155.1 uV | 137.0 uV | 107.8 uV | 84.5 uV | 72.8 uV | 183 fF | 57.9 fF |
| ff_cold | 177.0 uV | 161.1 uV | 130.7 uV | 94.2 uV | 73.3 uV | 181 fF | 42.8 fF |

All figures are input-referred. The five largest devices of the amplify phase are the same at every
corner: the input pair, the fixed bottom sources and one folding source.

| corner | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| tt | XM1 69.5 (flicker 47.4) | XM2 69.5 (47.4) | XMBP 55.3 (32.1) | XMBN 55.1 (32.1) | XMFP 48.5 (6.5) |
| ss_hot | XM2 74.8 (47.3) | XM1 74.8 (47.3) | XMBN 60.4 (32.2) | XMBP 60.4 (32.2) | XMFN 54.3 (7.6) |
| ss_cold | XM2 56.8 (43.9) | XM1 56.8 (43.9) | XMBN 46.5 (31.7) | XMBP 46.1 (31.6) | XMFN 37.3 (5.7) |
| ff_cold | XM1 67.8 (50.0) | XM2 67.8 (50.0) | XMBP 53.3 (33.3) | XMBN 53.2 (33.3) | XMFP 47.1 (6.0) |

Values in uV, devices of ota_core. Below the five, at tt, come the CMFB's bottom sources XMKP and XMKN
(about 42 uV each, 25 uV of it flicker), booster_p's sinks (21 uV each), the sw_cm switch (20 uV) and
booster_n's sinks (15 uV each).

The input pair gives a third of the amplify phase's power and the two bottom-source groups another third,
half of each as flicker noise. The folding sources give a sixth, almost all thermal. The sampling phase is
within 10 % of kT(Cs + Cf + Cp)/Cs^2, and the specified array leaves it where it is.

## The redesign

The resized OTA keeps its cells, ports and topology. Its noise is now set by the input pair and the
load, with the sources under the cascodes degenerated:

- The folding sources sit on 188 ohm (six 1.1 kohm units a side, 89 mV). The bottom sources are split
  into a fixed half and the CMFB's half, each on 608 ohm (two 1.2 kohm units, 85 mV). A degenerated source gives a noise current of about its current over
  the resistor's drop, against gm/Id times the model's excess noise factor for a bare transistor, and
  its flicker noise falls by (1 + gm R)^2. The degeneration also raises the folding node to 4.9 kohm.
- The input pair is 360/0.25 um at 190 uA a side (gm/Id 23). A larger pair lowers its own flicker
  noise but adds its gate to the top plates, which costs beta in the amplify phase and adds kT/C in
  the sampling phase (Cp is about 0.6 pF a side now).
- The tail is 390 uA and each folding source 474 uA, 1.22 to 1.26 times the tail at every corner, as
  finding R5 of the design review asks.
- Each output carries a 2.6 pF MIM load. The output noise of the closed loop falls with the load, and
  the larger input pair and tail hold the time constant to 5.1 ns at ss_hot.
- The boosters' pairs have twice their former current and about twice their gm (booster_p's is also four times wider),
  and their compensation is larger (520 fF for booster_n, 205 fF new for booster_p). A booster's noise
  moves the node under its cascodes, and that node's capacitance carries it to the output over the
  booster's bandwidth.
- The bias replicas of both sources are single fingers over series strings of the same resistor units,
  VRP sits 0.27 V below VDD and VRN at 0.22 V.

### Steps

Each step was run on the schematic at every corner:

    signoff sim signoff/mdac.toml noise gain loop boost cmloop --corner tt,ss_hot,ss_cold,ff_cold \
      --schematic --samples 0 -j 2 --out build/ota-noise/STEP

Settling and power, where the table gives them, come from

    signoff sim signoff/mdac.toml settle power --corner tt,ss_hot,ss_cold,ff_cold --schematic \
      --samples 0 -j 2 --out build/ota-noise/STEP_settle

The intermediate sizes were written by a scratch script and are not commits. Steps 13, 14 and 15 are
commits 798e341, 02ed0cd (the merge of the noise bench of caf9040) and b509b8e. The amplify phase is
input-referred, at tt and ss_hot. Before step 14 the bench's sampling phase took a fixed capacitance at
the top plates (0.2 pF, and 0.43 pF from step 10), so only the amplify phase is comparable across the
table. Current is the gain bench's
supply current at tt (OTA and bias, without the comparator). Gain and margin are the lowest of the four
corners; the boosters' share is of the amplify phase's power at ss_hot.

| step | change | amplify, tt / ss_hot | gain | main margin | boosters | current | settling, worst | power |
|---|---|---|---|---|---|---|---|---|
| 0 | before (fcc0df2) | 168.9 / 185.4 uV | 86.2 dB | 88.6 deg | | 800 uA | 0.035 mV | 1.57 mW (CI, extracted) |
| 1 | 0.6 pF loads alone | 155.1 uV (tt) | | | | 800 uA | | |
| 2 | input pair 160/0.5 um alone | 169.6 uV (tt) | 90.0 dB (tt) | | | 800 uA | | |
| 3 | tail 300 uA, pair 200/0.25 um, both sources degenerated by 0.1 V, 0.6 pF loads | 113.1 / 125.7 uV | 88.8 dB | 86.7 deg | 18 % (tt) | 926 uA | | |
| 4 | boosters' pairs at twice the current | 112.6 / 129.0 uV | 87.0 dB | 85.6 deg | 17 % (tt) | 949 uA | | |
| 5 | sources saturated again: VRP 0.27 V below VDD, 70 and 62 mV on the resistors | 110.4 / 120.8 uV | 93.9 dB | 86.9 deg | 7 % (tt) | 960 uA | | |
| 6 | tail 380 uA, folding sources 474 uA, pair 280/0.25 um, wider cascodes, 1.4 pF loads | 97.7 / 106.7 uV | 93.5 dB | 86.4 deg | 10 % (tt) | 1200 uA | 0.052 mV | 2.29 mW |
| 7 | pair 360/0.25 um, 1.7 pF loads, booster_n 350 fF | 93.5 / 102.2 uV | 93.6 dB | 86.1 deg | | 1200 uA | 0.055 mV | |
| 8 | tail 390 uA, 1.9 pF loads | 89.4 / 97.5 uV | 93.7 dB | 86.3 deg | | 1200 uA | | |
| 9 | booster_p's sense tail 40 uA, VRN 6 % lower (hand-written cells) | 89.4 / 97.4 uV | 93.7 dB | 86.3 deg | | 1204 uA | 0.058 mV | 2.30 mW |
| 10 | 2.3 pF loads | 85.8 / 93.5 uV | 93.7 dB | 86.7 deg | 11.2 % | 1204 uA | | |
| 11 | booster_n 460 fF | 85.1 / 92.6 uV | 93.7 dB | 86.6 deg | 10.1 % | 1204 uA | | |
| 12 | booster_n's sense devices 2/1 um (rejected) | 85.6 / 95.1 uV | 91.4 dB | 85.8 deg | 15.4 % | 1202 uA | | |
| 13 | booster_n 520 fF (798e341) | 84.8 / 92.3 uV | 93.7 dB | 86.5 deg | 9.7 % | 1204 uA | 0.072 mV | |
| 14 | noise bench of main (measured Cp, testmux and comparator on the sampling network) | 84.8 / 92.3 uV | | | | | | |
| 15 | 2.6 pF loads, CMFB offsets of the resized OTA (05b8c39, b509b8e) | 82.6 / 89.9 uV | 93.7 dB | 86.7 deg | | 1204 uA | | |

Step 14 gave 119.6 uV in all at tt and 129.5 uV at ss_hot, with the sampling phase at 84.3 and 90.9 uV.

Steps 1 and 2 show the two limits of the old core. More load helped only the thermal part. The larger
pair cut its own flicker noise at the output from 88 to 56 uV, but its gate lowered beta and every other
device's share grew, so the total rose. In step 3 the first degenerated core left the folding sources
0.13 V and the bottom sources 0.08 V, both near or in triode. A low folding-node impedance turns a
booster's own noise into output current, so booster_n's share did not fall in step 4 when its gm doubled,
and it fell to 7 % only once the sources were saturated again in step 5 (doc/failures.md has the
numbers). From step 6 on, noise was bought with current and load, up to 2.3 mW (we kept the redesign
under 2.5 mW against the limit of 3.5 mW), while the settling error stayed at 0.11 mV or less.

## After the redesign, as first measured

OTA resized and redrawn, extracted with its fingers merged, from the fresh-clone CI run of commit
9775eaa (`.ci/run`, `signoff run signoff/mdac.toml`, noise bench at every corner):

| corner | input, total | amplify | thermal | flicker | sampling | Cp a side | unit |
|---|---|---|---|---|---|---|---|
| tt | 118.4 uV | 83.0 uV | 72.5 uV | 40.4 uV | 84.4 uV | 641 fF | 50.0 fF |
| ss_hot | 128.7 uV | 90.8 uV | 80.8 uV | 41.3 uV | 91.3 uV | 623 fF | 57.9 fF |
| ss_cold | 105.9 uV | 68.9 uV | 58.6 uV | 36.3 uV | 80.5 uV | 654 fF | 57.9 fF |
| ff_cold | 111.9 uV | 78.3 uV | 66.0 uV | 42.1 uV | 80.0 uV | 662 fF | 42.8 fF |

The five largest devices of the amplify phase, input-referred, in uV (flicker part in parentheses):

| corner | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| tt | XM1 41.6 (25.3) | XM2 41.6 (25.3) | XRFP1-6 18.6 | XRFN1-6 18.6 | sw_cm NMOS 13.8 |
| ss_hot | XM1 44.9 (25.4) | XM2 44.9 (25.4) | XRFN1-6 20.7 | XRFP1-6 20.7 | XMFN 14.3 (2.1) |
| ss_cold | XM2 33.2 (23.1) | XM1 33.2 (23.1) | sw_cm NMOS 26.4 | XRFN1-6 13.8 | XRFP1-6 13.7 |
| ff_cold | XM1 40.1 (26.6) | XM2 40.1 (26.6) | XRFP1-6 17.8 | XRFN1-6 17.7 | XMFP 12.6 (1.8) |

XRFP1-6 and XRFN1-6 are the folding sources' six degeneration units a side, taken together. The input
pair now gives half of the amplify phase's power, and the bottom sources have left the five largest.
Both boosters together give 11.1 % of the amplify phase's power at tt, 13.2 % at ss_hot, 9.5 % at
ss_cold and 9.8 % at ff_cold, which is 5.5 % and 6.6 % of the whole stage's noise power at tt and
ss_hot. These shares come from the same runs' noise summaries, with each extracted device named after
its schematic device as in measure/noise.py.

The goal of the redesign, 120 uV in all and 90 uV for the amplify phase at tt, is met (118.4 and 83.0
uV), and the stretch row of 150 uV holds at every corner (128.7 uV at ss_hot). The price is power,
2.30 mW at tt against 1.57 mW before (the power row's limit is 3.5 mW), and settling: the worst error at
45 ns is 0.198 mV at ss_hot against 0.084 mV at ss_cold before, inside the 0.25 mV that the redesign
kept as its own bound (the row's limit is 0.5 mV). The sampling phase is now as large as the amplify
phase, because the input pair's gate adds about 0.45 pF to each side's top plate. In the amplify phase
at ss_cold the sw_cm switch, which shorts the Cs2 bottom plates during P2, is the third largest source. A further cut would have to come
from the sampling network (a larger array or a smaller input pair), which the specification fixes or
the amplify phase pays for.

The sampling-phase figures in this section came from the kit's switch models as they are, and they sit
below the network's own floor. The next section corrects them.

## The sampling phase's floor

A passive network that samples onto Cs cannot hold less noise than kT(Cs + Cf + Cp)/Cs^2 a side, referred
to the input. The kit's MOS models give a conducting switch at Vds = 0 less thermal noise than 4kT gds, so
the .noise runs undercount every switch. One switch onto 10 pF on the kit's models at tt integrates to
0.78 (nfet 18/0.15 um) or 0.85 (pfet 36/0.15 um) of kT/C in power, and a plain resistor to 1.00 (the review
of the low-noise OTA). tests/test_noise.py runs both switches and the resistor: each switch reads below
0.95 of kT/C as modelled and within 2 % of it once scaled, and the resistor within 1 %. In the run above
the sampling phase read 84.4 uV at tt, under its floor of 89.6 uV.

The noise bench (benches/noise.sp, measure/noise.py) now works in two parts:

- Sampling phase: the passive part (switches and the bench's source resistors) is the floor, with the
  corner's unit and the top-plate parasitic Cp that the bench measures, and the share of the active
  devices (the OTA and the comparator's input pair) is added in power. measure/noise.py
  refuses a sampling figure below its floor.
- Amplify phase: each conducting switch (the halves of sw_refp, sw_refn and sw_cm) is scaled to 4kT/R.
  The deck holds a copy of each half at the stage's levels, measures its resistance with a 1 A test
  current and its noise density at 1 Hz, and the ratio of the two gives the scale. Switches without a
  copy must carry under 0.5 % of the amplify phase's power, or the run fails (0.05 % at tt).

The copies' density over 4kT/R, at tt, is 0.84 (sw_cm, NMOS half), 0.86 (sw_refp, NMOS) and 0.81 (sw_refn,
NMOS). A half that barely conducts at a corner reads far from 1 (sw_refn's PMOS half 5.3 at ss_hot), but
its resistance is high and its share small.

Corrected, the OTA of 33a8d71 read 123.4 uV at tt (extracted, noise bench of 9b6270c): 83.3 uV from the
amplify phase and 91.1 uV from the sampling phase, which is its floor of 90.2 uV and 13.2 uV of active
devices. The 150 uV row still held, but the 120 uV goal at tt did not.

## Second resize

The amplify phase is the part that can move, because the specification fixes the array. The second
resize took the room that the PMOS cascodes had to spare at the high output and gave it to the low side
and to the folding sources' degeneration:

| block | before (33a8d71) | after (9f6361d, ef9f576) |
|---|---|---|
| folding sources | 474 uA, six 1.1 kohm units a side (89 mV) | 500 uA, five 1.68 kohm units a side (168 mV), ten units in the replica |
| tail | 390 uA | 410 uA |
| NMOS cascodes | 140/0.25 um | 180/0.18 um, for the least Vdsat at a 0.55 V residue |
| loads | 2.6 pF a side | 3.05 pF a side |
| sw_cm, sw_out, sw_refn | | wider, for their share of the amplify phase (ef9f576) |

Each step on the schematic, at tt and ss_hot, with the corrected bench:

    signoff sim signoff/mdac.toml noise --corner tt,ss_hot --schematic --samples 0 -j 1 --out build/steps_noise
    signoff sim signoff/mdac.toml gain --corner ss_hot,tt --schematic --samples 0 -j 1 --out build/steps_gain

| commit | change | input, tt / ss_hot | amplify | sampling | floor | gain at +/-0.55 V, tt / ss_hot |
|---|---|---|---|---|---|---|
| 4bac109 | the OTA of 33a8d71, corrected bench | 123.01 / 132.07 uV | 82.87 / 89.91 uV | 90.91 / 96.74 uV | 89.58 / 94.56 uV | 94.86 / 90.54 dB |
| 9f6361d | second resize | 118.38 / 126.46 uV | 76.23 / 82.55 uV | 90.57 / 95.79 uV | 89.61 / 94.58 uV | 97.13 / 93.56 dB |
| ef9f576 | sw_refn, sw_cm and sw_out wider | 118.14 / 126.13 uV | 75.98 / 82.36 uV | 90.47 / 95.52 uV | 89.61 / 94.58 uV | 97.13 / 93.56 dB |

The goal of 120 uV at tt was reached at the first try, so no further attempts were recorded. The
sampling phase now sets the total, and it is within 1 uV of its floor at tt. Only a larger array or a
smaller top-plate parasitic would lower it, and the specification fixes the array.

## After the second resize

The OTA redrawn (633a404) with the switches of ef9f576, extracted with its fingers merged, on the tree of
commit 91cc3b6 with the hold offsets of fed14c4:

    signoff sim signoff/mdac.toml gain_swing cmloop boost loop noise --corner tt,ss_hot,ss_cold,ff_cold \
      --samples 0 -j 2 --out build/ac_new

| corner | input, total | amplify | thermal | flicker | sampling | floor | active, sampling | Cp a side | unit |
|---|---|---|---|---|---|---|---|---|---|
| tt | 119.00 uV | 77.13 uV | 66.24 uV | 39.51 uV | 90.62 uV | 90.18 uV | 8.91 uV | 643 fF | 50.0 fF |
| ss_hot | 127.36 uV | 83.98 uV | 73.89 uV | 39.91 uV | 95.75 uV | 95.12 uV | 10.97 uV | 625 fF | 57.9 fF |
| ss_cold | 99.80 uV | 65.19 uV | 54.08 uV | 36.40 uV | 75.56 uV | 73.07 uV | 19.23 uV | 656 fF | 57.9 fF |
| ff_cold | 114.29 uV | 73.05 uV | 60.20 uV | 41.39 uV | 87.90 uV | 87.48 uV | 8.61 uV | 664 fF | 42.8 fF |

The input pair gives 56 % of the amplify phase's power at tt (XM1 and XM2, 40.7 uV each, 25.1 uV of it
flicker). The project row input_noise_tt holds the stage to 120 uV at tt, and input_noise_stretch to
150 uV at every corner. The CI run in runs/ci_times.md gives the same rows with the signed-off build.
