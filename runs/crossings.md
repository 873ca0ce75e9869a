# Crossings of the ranges

Each block's shortest bench was run once at the crossings of supply, temperature, process and passives
that the four corners of the locked limits leave out, on the code of commit 4f87c5a (the design of the
CI run, with the CMFB's precharge switches at 2/4 um), with

    make crossings JOBS=4

which runs `signoff sim benches/crossings.toml ota_gain ota_loops comp dacctl tgsweep ramp` at the four
corners below with `--samples 0`. benches/crossings.toml includes signoff/mdac.toml and adds the corners.
The ramp and ota_gain simulate the extracted OTA. ota_loops builds the OTA from its schematic parts so
that its probes can sit between them, and comp, dacctl and tgsweep contain no OTA.

| corner | process | supply | temperature | resistors, capacitors |
|---|---|---|---|---|
| x_slow_cold | ss | 1.62 V | -40 C | high, high (the same as the locked ss_cold) |
| x_fast_hot_low | ff | 1.62 V | 125 C | low, low |
| x_slow_low_passives | ss | 1.62 V | 125 C | low, low |
| x_fast_high_passives | ff | 1.98 V | -40 C | high, high |

No block stopped working and no row was missed. The closest figure is the OTA's DC gain at ff, 1.62 V and
125 C: 81.8 dB at the output common mode and 81.0 dB at the ends of a full-scale swing, against the row's
80 dB. There the folding nodes sit 27 mV below VRP (1.375 V against 1.402 V), so the folding sources keep
only 0.25 V.

## Fast and hot at high supply

The crossing ff, 1.98 V, 125 C (x_fast_hot_high, low resistors and capacitors) was added later and run
for the OTA's gain only, on the extracted OTA of commit fcc0df2 (the design of the CI run of 5926df2), with

    signoff sim benches/crossings.toml ota_gain --corner x_fast_hot_high --samples 0 --out build/overrange-x

It took 11 s. The other benches have not been run there, and `make crossings` now includes the corner.
The figure will change with the redesigned OTA and must be taken again on it.

| corner | DC gain (dB) | at +/-0.475 V (dB) | unity gain (MHz) | out CM - VCMO (mV) | folding nodes below VRP (mV) |
|---|---|---|---|---|---|
| x_fast_hot_high | 83.6 | 82.8 | 205 | 3.0 | 43 |

The gain is 1.8 dB above the ff, 1.62 V, 125 C crossing, so the low supply stays the worst fast and hot
case. The folding nodes sit at 1.715 V against VRP at 1.758 V, which leaves the folding sources 0.265 V.

## Failures

The first run, on the schematic before the OTA was drawn and with the earlier 0.5/1 um precharge
switches, found no block failing either (the same figures to within 0.3 dB and 0.6 deg). Its comparator
bench failed at all four corners with `unknown subckt: ... testmux`: the bench instantiates testmux,
which had just stopped being a listed cell (the stage includes it now). The bench includes
cells/testmux.spice itself since then.

## OTA (benches/block/ota_gain.sp, extracted, and ota_loops.sp, schematic)

| corner | DC gain (dB) | at +/-0.475 V (dB) | unity gain (MHz) | out CM - VCMO (mV) | main DM / CM margin (deg) | booster_n DM / CM (deg) | booster_p DM / CM (deg) |
|---|---|---|---|---|---|---|---|
| x_slow_cold | 91.0 | 90.8 | 216 | -16.1 | 87.4 / 85.8 | 70.7 / 87.4 | 67.2 / 87.0 |
| x_fast_hot_low | 81.8 | 81.0 | 197 | 5.1 | 86.1 / 87.7 | 71.2 / 87.6 | 75.5 / 87.2 |
| x_slow_low_passives | 84.9 | 84.2 | 196 | 2.2 | 85.6 / 86.2 | 66.8 / 87.1 | 72.3 / 87.0 |
| x_fast_high_passives | 88.2 | 88.1 | 222 | -14.0 | 87.3 / 87.8 | 75.4 / 87.9 | 71.4 / 86.5 |

## Comparator without mismatch (benches/comp.sp)

| corner | threshold (mV) | decision at 1 mV (ns) | preamp gain | tail Vds (mV) |
|---|---|---|---|---|
| x_slow_cold | 0.024 | 1.40 | 11.8 | 218 |
| x_fast_hot_low | -0.024 | 0.89 | 8.3 | 633 |
| x_slow_low_passives | -0.024 | 1.05 | 9.8 | 570 |
| x_fast_high_passives | 0.024 | 1.03 | 10.5 | 635 |

## dacctl (benches/dacctl.sp)

Late decisions reaching DOUT or the reference enables: 0 at every crossing. Slowest clock edge 187 ps
(x_slow_cold), 161, 173 and 136 ps at the others.

## Switches (benches/tgsweep.sp)

| corner | sampling path (ohm) | sw_in at 0.65 V | sw_top at 1.25 V | Cs1 to REFP | Cs1 to REFN | sw_cm | sw_out clears 0.5 V (ns) |
|---|---|---|---|---|---|---|---|
| x_slow_cold | 867 | 270 | 326 | 256 | 147 | 171 | 1.82 |
| x_fast_hot_low | 490 | 172 | 146 | 158 | 204 | 201 | 1.19 |
| x_slow_low_passives | 667 | 236 | 194 | 218 | 224 | 243 | 1.59 |
| x_fast_high_passives | 305 | 38 | 230 | 34 | 77 | 64 | 0.33 |

Every path stays inside its budget (1 kohm for the sampling path, 300 ohm for the references and sw_cm).

## Whole stage on the 32-point ramp (benches/ramp.sp, OTA extracted)

| corner | bad points | DOUT mismatches | stage output error (mV) | held value error (mV) | VCMO (V) | VCMI (V) |
|---|---|---|---|---|---|---|
| x_slow_cold | 0 | 0 | 0.123 | 1.18 | 0.695 to 0.702 | 1.42 to 1.45 |
| x_fast_hot_low | 0 | 0 | 0.125 | 1.69 | 0.585 to 0.589 | 1.08 to 1.11 |
| x_slow_low_passives | 0 | 0 | 0.087 | 1.25 | 0.615 to 0.620 | 1.20 to 1.23 |
| x_fast_high_passives | 0 | 0 | 0.066 | 1.38 | 0.670 to 0.675 | 1.31 to 1.33 |

The errors are peaks over the 32 points against 1.9 Vin -/+ 0.475 V: the stage's own output at the next
stage's sampling instant, and the value held behind the bench's next-stage switch.
