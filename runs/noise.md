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
