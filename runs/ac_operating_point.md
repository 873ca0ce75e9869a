# Operating point of the AC benches

The AC benches (gain, loop, noise, cmloop, boost) freeze the analog core in one clock phase, so the
capacitors that set its DC levels in a running stage hold no defined charge. Two bench-only paths set
those levels in benches/amplify.inc. The top plates go to VCMI, trimmed so that the differential output
stays at zero, and the CMFB control node (ctl) goes where the switched capacitors leave it. Both paths
run from controlled sources through 1 TH inductors, so they are shorts in the operating point and open
above a fraction of a hertz.

The ctl path adds a hold offset for each phase and corner, which benches/cm_hold.inc holds. `make
cm-hold` writes that file (scripts/cm_hold.py). It runs the block bench cm_hold (benches/block/cm_hold.sp,
40 conversions of the whole stage) at tt, ss_hot, ss_cold and ff_cold on the netlist that the stage's
benches simulate: the OTA extracted from layout/ota.py with its fingers merged
(build/extracted/ota_merged.spice) and every other cell on the schematic (cells/*.spice). It then runs the
gain bench at the same corners with the new offsets. The file records the sha256 of that netlist and of
the benches, the commit and both commands, and a table of the running stage's output CM and the gain
bench's. tests/test_cm_hold.py fails when either hash differs from what is built now, or when the gain
bench's output CM in P2 lies more than 10 mV from the running stage's at any corner. The run takes about
11 to 27 minutes on 2 cores in the two runs so far, mostly the four 40-conversion transients.

The hash is taken of the merged netlist itself. Magic's extraction and the merge gave byte-identical
files in four runs of `make extracted` with the same layout script: three in this tree (commits 33a8d71
and eed11ed) and one in a fresh copy of commit 74d8714 drawn by another Python, both with klayout
0.30.12. The GDS is not byte-identical, because its header carries the time it was written.

## The offsets in use

Made by `make cm-hold JOBS=4` on the tree of commit e1ea2bc with the PMOS cascodes at L 0.18 um (the OTA
of aa0141d, extracted, fingers merged, other cells schematic) and committed in aa0141d. The run took
3.3 minutes on 4 cores.

    signoff sim signoff/mdac.toml cm_hold --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 4 --out build/cm_hold/stage
    signoff sim signoff/mdac.toml gain --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 4 --out build/cm_hold/gain

The P1 column of the AC benches comes from the cmloop bench of the fresh-clone CI run of ff8d647, which
uses these offsets.

Output CM against VCMO, and the hold offsets, in mV:

| corner | hold, P2 | hold, P1 | running stage, P2 / P1 | gain bench, P2 | cmloop, P1 | gain bench less running stage, P2 | Cc's drift over the last 30 conversions |
|---|---|---|---|---|---|---|---|
| tt | -24.11 | -24.53 | 36.71 / 36.79 | 36.49 | 36.91 | -0.22 | -0.11 |
| ss_hot | -27.59 | -23.58 | 40.87 / 37.78 | 41.33 | 37.33 | +0.46 | -5.23 |
| ss_cold | -22.42 | -17.43 | 30.62 / 25.36 | 30.16 | 25.17 | -0.46 | 0.04 |
| ff_cold | -24.47 | -34.74 | 36.20 / 45.37 | 35.64 | 45.91 | -0.56 | -0.30 |

The AC benches sit within 0.56 mV of the running stage in P2 and within 0.54 mV in P1. The output CM sits
31 to 41 mV above VCMO in P2. At ss_hot Cc was still moving by 5.2 mV over the last 30 of the 40
conversions, so the offsets there are those of the 40th conversion rather than a settled level.

The transient benches start from the same offsets through the servo of benches/stage_bench.inc. Their
rows with these offsets are those of the CI run in runs/ci_times.md.

## The offsets of fed14c4

Made by `make cm-hold JOBS=2` on the tree of commit 815e8ab (the redrawn OTA of 633a404 with the switches
of ef9f576 and PMOS cascodes at L 0.15 um, extracted, fingers merged, other cells schematic), committed in
fed14c4 and in use until aa0141d. The run took about 11 minutes on 2 cores, beside other runs.

    signoff sim signoff/mdac.toml cm_hold --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2 --out build/cm_hold/stage
    signoff sim signoff/mdac.toml gain --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2 --out build/cm_hold/gain

The P1 column came from the cmloop bench of the same tree with these offsets (commit 91cc3b6, which
changes no bench or cell):

    signoff sim signoff/mdac.toml gain_swing cmloop boost loop noise --corner tt,ss_hot,ss_cold,ff_cold \
      --samples 0 -j 2 --out build/ac_new

Output CM against VCMO, and the hold offsets, in mV:

| corner | hold, P2 | hold, P1 | running stage, P2 / P1 | gain bench, P2 | cmloop, P1 | gain bench less running stage, P2 | Cc's drift over the last 30 conversions |
|---|---|---|---|---|---|---|---|
| tt | -24.29 | -24.61 | 37.04 / 36.99 | 36.85 | 37.33 | -0.19 | -1.27 |
| ss_hot | -27.85 | -23.88 | 41.34 / 38.29 | 41.83 | 37.87 | +0.49 | -6.38 |
| ss_cold | -22.55 | -17.60 | 30.85 / 25.65 | 30.45 | 25.50 | -0.40 | -0.28 |
| ff_cold | -24.61 | -34.43 | 36.54 / 45.09 | 35.91 | 45.72 | -0.63 | -2.01 |

The AC benches sit within 0.63 mV of the running stage in P2 and within 0.63 mV in P1. The redrawn OTA with
the wider sw_cm and sw_out switches of ef9f576 holds its output CM 31 to 41 mV above VCMO in P2, against 15
to 25 mV on the OTA of 33a8d71. At ss_hot Cc was still moving by 6.4 mV over the last 30 of the 40
conversions, so the offsets there are those of the 40th conversion rather than a settled level. No
operating point of the cmloop bench took the source-stepping fallback (below) in this run.

## The offsets of cf0db79

Made the same way on the OTA of 33a8d71, extracted (tree of eed11ed), and in use until fed14c4.

Output CM against VCMO, and the hold offsets, in mV:

| corner | hold, P2 | hold, P1 | running stage, P2 / P1 | gain bench, P2 | cmloop, P1 | gain bench less running stage, P2 | Cc's drift over the last 30 conversions |
|---|---|---|---|---|---|---|---|
| tt | -12.58 | -13.34 | 18.11 / 17.90 | 17.57 | 18.33 | -0.54 | 0.34 |
| ss_hot | -16.57 | -12.77 | 21.78 / 18.13 | 21.87 | 18.08 | +0.09 | -4.85 |
| ss_cold | -18.82 | -14.39 | 25.33 / 20.15 | 24.73 | 20.29 | -0.60 | 0.18 |
| ff_cold | -8.89 | -18.52 | 14.71 / 22.64 | 13.78 | 23.41 | -0.93 | 2.05 |

The AC benches sit within 0.93 mV of the running stage in P2 and within 0.77 mV in P1. At ss_hot Cc was
still moving by 4.85 mV over the last 30 of the 40 conversions, so the offsets there are those of the 40th
conversion rather than a settled level. The run starts from the offsets already in cm_hold.inc (the servo
of benches/stage_bench.inc), so a second `make cm-hold` would start closer and move ss_hot further.

The offsets in use before came from the schematic (commit d1c03ab, below), while the stage's benches
simulated the extracted OTA. With them the gain bench on the extracted stage read 5.99 mV at tt (commit
33a8d71, `signoff sim signoff/mdac.toml gain --corner tt --samples 0 -j 1 --out build/try/gain_tt`),
12.1 mV below the running stage's 18.11 mV, and the extracted stage holds its output CM 14.7 to 25.3 mV
above VCMO in P2 against 6.9 to 14.2 mV on the schematic.

With those offsets every AC row held. The run `signoff sim signoff/mdac.toml gain loop noise
cmloop boost --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/ac` on cf0db79 (extracted, with the
mismatch rows' 10 samples) gave:

| row | tt | worst, corner |
|---|---|---|
| OTA DC gain | 95.24 dB | 93.84 dB, ff_cold |
| main-loop phase margin | 87.12 deg | 85.81 deg, ff_cold |
| booster_n loop | 71.01 deg | 70.68 deg, ss_cold |
| booster_p loop | 77.66 deg | 76.90 deg, ss_cold |
| input-referred noise | 118.3 uV | 128.6 uV, ss_hot |
| OTA DC gain, 10 samples | | 90.31 dB, ss_hot sample 7 |
| phase margin, 10 samples | | 85.32 deg, ss_hot sample 8 |
| output CM loop (with the fallback, build/ac_op/cmloop) | 92.36 deg | 91.96 deg, ss_cold |

In that run the cmloop bench at ss_cold gave no value. Its operating point in the steered gap (the top
plates 0.18 V apart) fell back from Newton to gmin stepping, as every operating point of these benches
does, and landed in a second solution of the frozen bench with the outputs 0.64 V above VCMO and ctl at
1.46 V, where the loop gain is 0.003. With the P1 offset at -15 mV, the same configuration stepped up
from a smaller split in a copy of the deck stays on the normal branch (19.2 mV above VCMO at 0.175 V a
side), and of -16.2, -15, -14.39 and -13 mV only the old offset, -16.2 mV, avoids the latched state
(`--at hold_sampling_ss_cold=-16.2m,-15m,-14.39m,-13m`). benches/cmloop.sp now solves a point whose
output CM lies more than 0.2 V from VCMO again by source stepping, and fails the run if it is still
there. Source stepping for every point lost tt and ff_cold, so it stays a fallback. Only ss_cold's steered
gap takes that path, at 18.4 mV above VCMO.

With those offsets the transient benches gave, on commit 74d8714 (extracted):

    signoff sim signoff/mdac.toml cmbias --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2 --out build/check/cmbias
    signoff sim signoff/mdac.toml cmshift --corner tt --samples 5 -j 2 --out build/check/cmshift

cmbias_follow reads 3.40, 3.56, -3.64 and 3.05 mV at tt, ss_hot, ss_cold and ff_cold, cmbias_converts 0
at every corner, and vcmo_hold 3.55 mV in the worst of its 5 samples, against -3.6 and 3.6 mV at worst in
the CI run of 6a73456. The over-range row is in runs/overrange.md. The other transient benches (settle,
ramp, teststep, model, startup, power) were not run with those offsets.

## Levels

Nominal levels from the gain bench in V, with the offsets in use (build/cm_hold/gain, extracted):

| corner | folding nodes | NMOS cascode sources | PMOS cascode gates | NMOS cascode gates | ctl | VCMO | VCMI |
|---|---|---|---|---|---|---|---|
| tt | 1.466 | 0.241 | 0.745 | 0.976 | 0.787 | 0.651 | 1.279 |
| ss_hot | 1.246 | 0.275 | 0.653 | 0.977 | 0.775 | 0.618 | 1.210 |
| ss_cold | 1.305 | 0.246 | 0.342 | 1.038 | 0.841 | 0.700 | 1.435 |
| ff_cold | 1.667 | 0.209 | 0.909 | 0.956 | 0.795 | 0.674 | 1.317 |

ctl is 0.787 V at tt, within 7 mV of its level with the schematic's offsets (0.780 V), because the OTA
needs that level to balance its currents. The output CM moves instead, one for one with the offset.

## What was wrong

The benches used to hold ctl through 1 Gohm and the top plates through 1 Tohm. Both lost to leakage
(schematic, working tree on commit da69e95):

| corner | current into ctl against the 1 Gohm path | top plates minus VCMI with 1 Tohm |
|---|---|---|
| tt | 2.3 pA | -246 mV |
| ss_hot | 47.8 pA | +290 mV |
| ss_cold | 0.7 pA | -416 mV |
| ff_cold | 3.2 pA | -218 mV |

At 125 C the drain and source junctions of the CMFB's switches on ctl and on the small capacitors' top
plates (XM1 to XM8) leak into ctl. The PMOS halves' junctions feed in about 160 pA and the NMOS halves'
take out about 110 pA, which leaves 48 pA. Across 1 Gohm this is 48 mV, and that is how far the output
CM sat below its intended level at ss_hot (0.565 V against VCMO = 0.618 V). The top plates were held by
the leakage of the open sw_top switches rather than by 1 Tohm, so the OTA's input common mode was 0.2 to
0.4 V away from VCMI at every corner. In a running stage at tt it ends P2 6 mV below VCMI.

## The level that the CMFB holds

With ctl set exactly by the switched-capacitor relation (Cc charged to nbot minus VCMO) the output CM
still sits above what the whole stage shows in a transient. The CMFB's switches leave charge on ctl at
every edge, and over many conversions Cc settles some millivolts beyond nbot minus VCMO. The benches
therefore add a measured offset to the relation (hold_amplify while c2 is high, hold_sampling otherwise),
picked by supply and temperature in benches/cm_hold.inc. The block bench cm_hold measures it as Cc's
voltage beyond nbot minus VCMO after 40 conversions of the whole stage, the mean of the last two (one of
each input sign). The transient benches start from the same offsets through their servo.

## Earlier offsets

On an earlier drawing of the OTA, extracted, with the CMFB's precharge switches at 2/4 um, in mV (the
levels of this design came from the schematic, working tree on commit da69e95):

| corner | hold, P2 | hold, P1 | transient out CM - VCMO, P2 / P1 | AC benches out CM - VCMO, P2 / P1 |
|---|---|---|---|---|
| tt | 8.9 | 4.1 | -16.3 / -11.6 | -16.4 / -11.6 |
| ss_hot | 3.3 | 1.0 | -3.8 / -1.3 | -3.7 / -1.4 |
| ss_cold | 5.5 | 4.2 | -21.5 / -20.2 | -21.0 (gain), -21.6 (cmloop) / -20.3 |
| ff_cold | 10.9 | 1.6 | -23.6 / -14.3 | -23.6 / -14.3 |

Every AC bench sits within 0.6 mV of the settled transient. The output CM follows the offset about one
for one (schematic runs with the offsets at zero), so without them the gap would be up to about 11 mV
(ff_cold, P2).

Before the precharge switches were widened (0.5/1 um), they barely conducted at VCMO and nbot at ss_cold,
and the switched caps never reached nbot minus VCMO. On the schematic the running stage then held its
output CM 26, 13, 58 and 33 mV below VCMO at tt, ss_hot, ss_cold and ff_cold in P2, and the offsets were
19, 11, 40 and 22 mV. cmshift's five conversions fell short of the settled level by up to 18 mV at
ss_cold.

The OTA resized for noise (runs/noise.md) changed the offsets. Those in use until cf0db79 came from its
schematic, with the bottom sources' fixed and CMFB halves on separate resistors (commit d1c03ab). The
VCMO filter that changed after it does not move a steady state:

    signoff sim signoff/mdac.toml cm_hold --corner tt,ss_hot,ss_cold,ff_cold --schematic --samples 0 \
      -j 2 --out build/ota-noise/cmhold3
    signoff sim signoff/mdac.toml cmloop gain --corner tt,ss_hot,ss_cold,ff_cold --schematic --samples 0 \
      -j 4 --out build/acop          (commit 648531a)

| corner | hold, P2 | hold, P1 | transient out CM - VCMO, P2 / P1 | AC benches out CM - VCMO, P2 / P1 |
|---|---|---|---|---|
| tt | -1.0 | -18.0 | 6.9 / 22.2 | 6.0 / 23.0 |
| ss_hot | -9.6 | -17.8 | 12.6 / 19.4 | 11.9 / 20.3 |
| ss_cold | -8.9 | -16.2 | 12.5 / 18.3 | 11.4 / 18.7 |
| ff_cold | -5.2 | -40.2 | 14.2 / 47.2 | 13.1 / 48.0 |

The AC benches sit within 1.1 mV of the transient. The output CM sits above VCMO, by up to 48 mV in P1
at ff_cold. Cc had settled to within 0.7 mV over the last 30 of 40 conversions at tt, ss_cold and
ff_cold, and was still moving by 5.6 mV at ss_hot.

## Commands of the earlier runs

The AC benches, nominal and with the mismatch rows' samples, one run a corner:

    signoff sim signoff/mdac.toml gain loop noise cmloop boost --corner C -j 2 --out build/ac/final_C

The same with the inductors a thousand times larger:

    signoff sim signoff/mdac.toml gain loop noise cmloop boost --corner C --samples 0 -j 1 \
      --at dc_path_henry=1e15 --out build/ac/henry15_C

The offsets, on the extracted OTA:

    signoff sim signoff/mdac.toml cm_hold --corner tt,ss_hot,ss_cold,ff_cold -j 4 --out build/cmhold

and the AC benches' levels with them (outcm_mv, outcm_p2_mv, outcm_p1_mv):

    signoff sim signoff/mdac.toml gain loop noise cmloop boost --corner tt,ss_hot,ss_cold,ff_cold \
      --samples 0 -j 6 --out build/ac

The first schematic comparison used cmshift at five conversions, then the same deck run over 40
conversions:

    signoff sim signoff/mdac.toml cmshift --corner C --samples 0 -j 1 --out build/ac_op/cmshift_C
    cd build/ac_op/cmshift_C/spec/cmshift/C
    cp ../../../spice/.spiceinit .
    sed -e 's/tran 50p 550n/tran 50p 4050n/' -e 's/to=550n/to=4050n/g' \
        -e 's/at=495n/at=3995n/' -e 's/at=544n/at=4044n/' \
        -e '/meas tran cm_amplify find/a meas tran cm_amplify_before find outcm at=3944n' \
        -e '/meas tran cm_sampling find/a meas tran cm_sampling_before find outcm at=3895n' \
        -e 's/^print vcmo_drift_mv .*/print cm_sampling cm_sampling_before cm_amplify cm_amplify_before/' \
        run.sp > settled.sp
    ngspice -b settled.sp

The leakage and top-plate figures come from the former benches' gain deck with the
current through the servo resistor and the top plates' level printed after its operating point.

## What limits the output resistance

benches/block/ota_gain_breakdown.sp reads each side's gm and gds off the schematic's devices at the gain
bench's operating point and estimates the output resistance looking up (through the PMOS cascodes and
booster_n) and down (through the NMOS cascodes and booster_p):

    signoff sim signoff/mdac.toml ota_gain_breakdown --corner ff_cold,tt --schematic --samples 0 -j 2 \
      --out build/gbd          (commit 648531a)

| corner | up (Mohm) | down (Mohm) | PMOS cascode gm ro | booster_n (dB) | folding node (kohm) | NMOS cascode gm ro | booster_p (dB) | estimate (dB) |
|---|---|---|---|---|---|---|---|---|
| ff_cold | 9.6 | 340 | 5.2 | 50.8 | 5.31 | 62.8 | 53.3 | 93.7 |
| tt | 13.8 | 367 | 7.9 | 51.0 | 4.92 | 59.3 | 53.2 | 95.3 |

The side looking up limits the gain at both corners, by a factor of 35 at ff_cold. The PMOS cascodes
are 0.15 um long for the lowest threshold, and at ff_cold their gm ro falls to 5.2. Under them, the
input pair's own output conductance is 42 % of the folding node's at ff_cold (32 % at tt). The estimate agrees
with the gain bench (93.68 dB at ff_cold, 95.25 dB at tt).
