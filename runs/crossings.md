# Crossings of the ranges

Each block's shortest bench was run once at the crossings of supply, temperature, process and passives
that the four corners of the locked limits leave out, on the OTA resized for noise and redrawn (commit
ac49caa), with

    make crossings JOBS=3

which runs `signoff sim benches/crossings.toml ota_gain ota_loops comp dacctl tgsweep ramp` at the five
corners below with `--samples 0`. benches/crossings.toml includes signoff/mdac.toml and adds the corners.
The ramp and ota_gain simulate the extracted OTA (fingers merged, as in CI). ota_loops builds the OTA
from its schematic parts so that its probes can sit between them, and comp, dacctl and tgsweep contain
no OTA. The whole run took 6.5 minutes on three cores.

| corner | process | supply | temperature | resistors, capacitors |
|---|---|---|---|---|
| x_slow_cold | ss | 1.62 V | -40 C | high, high (the same as the locked ss_cold) |
| x_fast_hot_low | ff | 1.62 V | 125 C | low, low |
| x_fast_hot_high | ff | 1.98 V | 125 C | low, low |
| x_slow_low_passives | ss | 1.62 V | 125 C | low, low |
| x_fast_high_passives | ff | 1.98 V | -40 C | high, high |

No block stopped working, and every row that the benches judge is met. The lowest OTA gain is 86.5 dB
at ff, 1.62 V and 125 C (81.8 dB before the redesign), above the 80 dB row but below the 90 dB stretch
row, which is judged at the four locked corners. At ff, 1.98 V and 125 C the gain is 89.3 dB; there the
folding nodes sit only 5 mV above VRP (1.699 V against 1.695 V), and the folding sources have the least
room of any crossing.

## Failures

The first run, on the schematic before the OTA was drawn and with the earlier 0.5/1 um precharge
switches, found no block failing either (the same figures to within 0.3 dB and 0.6 deg). Its comparator
bench failed at all four corners with `unknown subckt: ... testmux`: the bench instantiates testmux,
which had just stopped being a listed cell (the stage includes it now). The bench includes
cells/testmux.spice itself since then.

## OTA (benches/block/ota_gain.sp, extracted, and ota_loops.sp, schematic)

| corner | DC gain (dB) | at +/-0.475 V (dB) | unity gain (MHz) | out CM - VCMO (mV) | folding nodes above VRP (mV) | main DM / CM margin (deg) | booster_n DM / CM (deg) | booster_p DM / CM (deg) |
|---|---|---|---|---|---|---|---|---|
| x_slow_cold | 97.7 | 97.5 | 146 | 5.9 | 44 | 86.0 / 87.3 | 75.4 / 91.7 | 81.6 / 90.5 |
| x_fast_hot_low | 86.5 | 85.5 | 122 | 6.0 | 21 | 85.0 / 85.0 | 76.8 / 92.2 | 82.9 / 91.1 |
| x_fast_hot_high | 89.3 | 88.0 | 128 | 3.0 | 5 | 85.3 / 85.3 | 77.1 / 92.3 | 82.8 / 90.8 |
| x_slow_low_passives | 86.9 | 86.4 | 114 | -3.9 | 27 | 82.5 / 84.4 | 71.6 / 92.1 | 80.8 / 90.9 |
| x_fast_high_passives | 97.1 | 97.0 | 153 | 6.4 | 23 | 86.7 / 88.2 | 79.8 / 91.8 | 83.5 / 89.9 |

Before the redesign (extracted OTA of fcc0df2) the same benches gave 91.0, 81.8, 84.9 and 88.2 dB at
x_slow_cold, x_fast_hot_low, x_slow_low_passives and x_fast_high_passives, and 83.6 dB at
x_fast_hot_high.

## Comparator without mismatch (benches/comp.sp)

| corner | threshold (mV) | decision at 1 mV (ns) | preamp gain | tail Vds (mV) |
|---|---|---|---|---|
| x_slow_cold | -0.024 | 1.41 | 11.8 | 218 |
| x_fast_hot_low | 0.024 | 0.88 | 8.3 | 633 |
| x_fast_hot_high | 0.024 | 0.87 | 8.4 | 989 |
| x_slow_low_passives | -0.024 | 1.05 | 9.8 | 570 |
| x_fast_high_passives | 0.024 | 1.03 | 10.5 | 635 |

## dacctl (benches/dacctl.sp)

Late decisions reaching DOUT or the reference enables: 0 at every crossing. Slowest clock edge 187 ps
(x_slow_cold), and 161, 151, 173 and 136 ps at the others in the order of the table above.

## Switches (benches/tgsweep.sp)

| corner | sampling path (ohm) | sw_in at 0.65 V | sw_top at 1.25 V | Cs1 to REFP | Cs1 to REFN | sw_cm | sw_out clears 0.5 V (ns) |
|---|---|---|---|---|---|---|---|
| x_slow_cold | 867 | 270 | 326 | 256 | 147 | 171 | 1.82 |
| x_fast_hot_low | 490 | 172 | 146 | 158 | 204 | 201 | 1.19 |
| x_fast_hot_high | 313 | 80 | 154 | 72 | 169 | 141 | 0.58 |
| x_slow_low_passives | 667 | 236 | 194 | 218 | 224 | 243 | 1.59 |
| x_fast_high_passives | 305 | 38 | 230 | 34 | 77 | 64 | 0.33 |

Every path stays inside its budget (1 kohm for the sampling path, 300 ohm for the references and sw_cm).

## Whole stage on the 32-point ramp (benches/ramp.sp, OTA extracted)

| corner | bad points | DOUT mismatches | stage output error (mV) | held value error (mV) | VCMO (V) | VCMI (V) |
|---|---|---|---|---|---|---|
| x_slow_cold | 0 | 0 | 0.143 | 1.95 | 0.699 to 0.702 | 1.42 to 1.45 |
| x_fast_hot_low | 0 | 0 | 0.165 | 3.28 | 0.586 to 0.590 | 1.08 to 1.11 |
| x_fast_hot_high | 0 | 0 | 0.148 | 3.94 | 0.588 to 0.593 | 1.08 to 1.11 |
| x_slow_low_passives | 0 | 0 | 0.124 | 2.97 | 0.616 to 0.619 | 1.20 to 1.23 |
| x_fast_high_passives | 0 | 0 | 0.102 | 2.91 | 0.672 to 0.676 | 1.31 to 1.33 |

The errors are peaks over the 32 points against 1.9 Vin -/+ 0.475 V: the stage's own output at the next
stage's sampling instant, and the value held behind the bench's next-stage switch.
