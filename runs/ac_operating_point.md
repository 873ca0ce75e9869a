# Operating point of the AC benches

The AC benches (gain, loop, noise, cmloop, boost) freeze the analog core in one clock phase, so the
capacitors that set its DC levels in a running stage hold no defined charge. Two bench-only paths set
those levels in benches/amplify.inc. The top plates go to VCMI, trimmed so that the differential output
stays at zero, and the CMFB control node (ctl) goes where the switched capacitors leave it. Both paths
run from controlled sources through 1 TH inductors, so they are shorts in the operating point and open
above a fraction of a hertz. All figures below come from the schematic (working tree on commit
da69e95).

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
every edge, and over many conversions Cc settles some 5 to 40 mV above nbot minus VCMO. The transient
needs about 30 conversions to settle at ss_cold, so cmshift's five conversions stop short of it.
benches/amplify.inc therefore adds a measured offset (hold_amplify_* while c2 is high, hold_sampling_*
otherwise) to the relation, picked by supply and temperature. It must be measured again when the OTA or
its CMFB changes.

Output CM minus VCMO in mV:

| corner | phase | cmshift, 5 conversions | transient, 40 conversions | relation alone | AC benches |
|---|---|---|---|---|---|
| tt | P2 | -23.2 | -26.3 | -7.4 | -26.4 (gain), -26.3 (loop, noise, cmloop, boost) |
| tt | P1 | -12.3 | -16.2 | -7.4 | -16.3 (cmloop P1 and gap, noise sampling) |
| ss_hot | P2 | -17.2 | -12.9 | -2.3 | -12.9 |
| ss_hot | P1 | -12.5 | -7.1 | -2.3 | -6.7 |
| ss_cold | P2 | -40.7 | -58.4 | -18.2 | -58.4 |
| ss_cold | P1 | -33.0 | -54.0 | -18.2 | -54.0 (P1), -53.7 (gap) |
| ff_cold | P2 | -31.0 | -32.8 | -10.8 | -32.8 |
| ff_cold | P1 | -13.7 | -15.9 | -10.8 | -15.9 |

Every AC bench sits within 0.4 mV of the settled transient. Against cmshift's own figures the difference
is 6 mV or less at tt, ss_hot and ff_cold and 21 mV at ss_cold, where cmshift has not settled. At ff_cold
the transient alternates by 0.3 mV between the two input signs, and the table gives the mean of the last
two conversions.

The DC paths do not act at the frequencies the figures are read at. With the inductors at 1e15 H in
place of 1e12 H, every figure of the five benches at the four corners is unchanged to the printed digits.
With 1 GH the paths resonated near 10 Hz with the node capacitance and moved the gain of one tt mismatch
sample by 0.5 dB, so 1 TH is used.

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

The transient at five conversions, then the same deck run over 40 conversions:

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

The column for the relation alone comes from the gain bench's deck with every hold_* parameter set to 0,
run the same way. The leakage and top-plate figures come from the former benches' gain deck with the
current through the servo resistor and the top plates' level printed after its operating point.
