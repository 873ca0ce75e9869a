# Crossings of the ranges

Each block's shortest bench was run once at the crossings of supply, temperature, process and passives
that the four corners of the locked limits leave out, on the OTA with its PMOS cascodes at L 0.18 um
(commit e3c972c), with

    make crossings JOBS=3

which runs `signoff sim benches/crossings.toml ota_gain ota_loops comp dacctl tgsweep ramp` at the five
corners below with `--samples 0`. benches/crossings.toml includes signoff/mdac.toml and adds the corners.
The ramp and ota_gain simulate the extracted OTA (fingers merged, as in CI). ota_loops builds the OTA
from its schematic parts so that its probes can sit between them, and comp, dacctl and tgsweep contain
no OTA. The whole run took 2.6 minutes on three cores.

| corner | process | supply | temperature | resistors, capacitors |
|---|---|---|---|---|
| x_slow_cold | ss | 1.62 V | -40 C | high, high (the same as the locked ss_cold) |
| x_fast_hot_low | ff | 1.62 V | 125 C | low, low |
| x_fast_hot_high | ff | 1.98 V | 125 C | low, low |
| x_slow_low_passives | ss | 1.62 V | 125 C | low, low |
| x_fast_high_passives | ff | 1.98 V | -40 C | high, high |

No block stopped working, and every row that the benches judge is met. The lowest OTA gain is 94.0 dB
at ff, 1.62 V and 125 C, above the 90 dB of the specification's stretch row; the row
ota_dc_gain_fast_hot_low of signoff/mdac.toml holds the stage's gain bench to 90 dB at that crossing in
CI. At ff, 1.98 V and 125 C the folding nodes sit 12 mV above VRP, the least room of any crossing.

## Failures

No block failed in this run. An earlier run's comparator bench failed on a testmux include, and the gain
of earlier drawings fell below 90 dB at x_fast_hot_low; both are in doc/failures.md.

## OTA (benches/block/ota_gain.sp, extracted, and ota_loops.sp, schematic)

| corner | DC gain (dB) | at +/-0.475 V (dB) | unity gain (MHz) | out CM - VCMO (mV) | folding nodes above VRP (mV) | main DM / CM margin (deg) | booster_n DM / CM (deg) | booster_p DM / CM (deg) |
|---|---|---|---|---|---|---|---|---|
| x_slow_cold | 104.7 | 104.3 | 146 | 7.7 | 50 | 86.2 / 87.0 | 73.3 / 91.1 | 82.1 / 91.2 |
| x_fast_hot_low | 94.0 | 92.6 | 124 | 14.2 | 28 | 85.5 / 84.1 | 73.6 / 91.5 | 83.4 / 92.8 |
| x_fast_hot_high | 97.3 | 95.6 | 130 | 11.2 | 12 | 85.8 / 84.5 | 74.1 / 90.6 | 83.3 / 92.4 |
| x_slow_low_passives | 95.4 | 94.4 | 117 | 6.5 | 32 | 83.5 / 83.2 | 68.9 / 91.7 | 81.4 / 92.6 |
| x_fast_high_passives | 105.3 | 105.1 | 153 | 12.2 | 28 | 86.8 / 87.9 | 77.4 / 90.3 | 83.8 / 90.6 |

## Comparator without mismatch (benches/comp.sp)

| corner | threshold (mV) | decision at 1 mV (ns) | preamp gain | tail Vds (mV) |
|---|---|---|---|---|
| x_slow_cold | 0.024 | 1.38 | 11.8 | 218 |
| x_fast_hot_low | 0.024 | 0.82 | 8.3 | 633 |
| x_fast_hot_high | -0.024 | 0.88 | 8.4 | 989 |
| x_slow_low_passives | 0.024 | 1.02 | 9.8 | 570 |
| x_fast_high_passives | -0.024 | 1.00 | 10.5 | 635 |

The threshold is found to the search's last step (0.024 mV), so its sign carries no meaning.

## dacctl (benches/dacctl.sp)

Late decisions reaching DOUT or the reference enables: 0 at every crossing. Slowest clock edge 187 ps
(x_slow_cold), and 161, 151, 173 and 136 ps at the others in the order of the table above.

## Switches (benches/tgsweep.sp)

| corner | sampling path (ohm) | sw_in at 0.65 V | sw_top at 1.25 V | Cs1 to REFP | Cs1 to REFN | sw_cm | sw_out clears 0.5 V (ns) |
|---|---|---|---|---|---|---|---|
| x_slow_cold | 867 | 270 | 326 | 256 | 72 | 37 | 0.66 |
| x_fast_hot_low | 490 | 172 | 146 | 158 | 98 | 45 | 0.46 |
| x_fast_hot_high | 313 | 80 | 154 | 72 | 81 | 31 | 0.24 |
| x_slow_low_passives | 667 | 236 | 194 | 218 | 111 | 53 | 0.59 |
| x_fast_high_passives | 305 | 38 | 230 | 34 | 36 | 14 | 0.16 |

Every path stays inside its budget (1 kohm for the sampling path, 300 ohm for the references and sw_cm).

## Whole stage on the 32-point ramp (benches/ramp.sp, OTA extracted)

| corner | bad points | DOUT mismatches | stage output error (mV) | held value error (mV) | VCMO (V) | VCMI (V) |
|---|---|---|---|---|---|---|
| x_slow_cold | 0 | 0 | 0.118 | 1.86 | 0.699 to 0.702 | 1.42 to 1.45 |
| x_fast_hot_low | 0 | 0 | 0.123 | 3.28 | 0.586 to 0.590 | 1.08 to 1.11 |
| x_fast_hot_high | 0 | 0 | 0.092 | 3.39 | 0.588 to 0.594 | 1.08 to 1.11 |
| x_slow_low_passives | 0 | 0 | 0.103 | 2.97 | 0.616 to 0.620 | 1.20 to 1.23 |
| x_fast_high_passives | 0 | 0 | 0.109 | 2.55 | 0.672 to 0.676 | 1.31 to 1.33 |

The errors are peaks over the 32 points against 1.9 Vin -/+ 0.475 V: the stage's own output at the next
stage's sampling instant, and the value held behind the bench's next-stage switch.
