# Operating point of the AC benches

The AC benches (gain, loop, noise, cmloop, boost) freeze the analog core in one clock phase, so the
capacitors that set its DC levels in a running stage hold no defined charge. Two bench-only paths set
those levels in benches/amplify.inc. The top plates go to VCMI, trimmed so that the differential output
stays at zero, and the CMFB control node (ctl) goes where the switched capacitors leave it. Both paths
run from controlled sources through 1 TH inductors, so they are shorts in the operating point and open
above a fraction of a hertz. The leakage figures and the levels come from the schematic (working tree
on commit da69e95); the offsets in use come from the extracted OTA.

## What was wrong

The benches used to hold ctl through 1 Gohm and the top plates through 1 Tohm. Both lost to leakage.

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

Measured on the OTA as extracted from layout/ota.py, with the CMFB's precharge switches at 2/4 um, in mV:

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

## Levels

Nominal levels from the gain bench in V, with the output CM as above:

| corner | folding nodes | NMOS cascode sources | PMOS cascode gates | NMOS cascode gates | ctl | VCMO | VCMI |
|---|---|---|---|---|---|---|---|
| tt | 1.573 | 0.174 | 0.808 | 0.920 | 0.702 | 0.651 | 1.279 |
| ss_hot | 1.369 | 0.203 | 0.710 | 0.915 | 0.680 | 0.618 | 1.210 |
| ss_cold | 1.414 | 0.167 | 0.417 | 0.966 | 0.744 | 0.700 | 1.435 |
| ff_cold | 1.760 | 0.148 | 0.978 | 0.919 | 0.720 | 0.674 | 1.318 |

## Commands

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

## The resized OTA

The OTA resized for noise (runs/noise.md) changed the offsets. They come from its schematic, with the
bottom sources' fixed and CMFB halves on separate resistors (commit d1c03ab); the VCMO filter that
changed after it does not move a steady state:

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

Levels from the gain bench in V:

| corner | folding nodes | NMOS cascode sources | PMOS cascode gates | NMOS cascode gates | ctl | VCMO | VCMI |
|---|---|---|---|---|---|---|---|
| tt | 1.551 | 0.241 | 0.846 | 0.989 | 0.780 | 0.651 | 1.279 |
| ss_hot | 1.343 | 0.271 | 0.765 | 0.981 | 0.763 | 0.618 | 1.210 |
| ss_cold | 1.388 | 0.242 | 0.435 | 1.046 | 0.835 | 0.700 | 1.435 |
| ff_cold | 1.742 | 0.213 | 1.002 | 0.987 | 0.793 | 0.674 | 1.318 |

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
