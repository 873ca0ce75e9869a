# Merged fingers against Magic's netlist

Magic writes each drawn finger of the OTA as its own transistor (build/extracted/ota.spice, 478 fingers).
scripts/merge_fingers.py writes the fingers that share drain, gate, source, bulk, length and finger width
as one device with m and mult set to their count (build/extracted/ota_merged.spice, 78 devices), and
signoff/mdac.toml simulates that netlist. The merge reads w, l, ad, as, pd and ps (and nf, m and mult,
which must be 1), and it refuses a device line with any other parameter (nrd, nrs, sa, sb, sd and the
like), because that value would not reach the merged line.

## One AC row and one mismatch row both ways

Both netlists were simulated at tt on the working tree on top of commit cf0db79, whose changes touched
neither bench (OTA extracted, the other cells on the schematic, the hold offsets of that commit). The run on Magic's netlist used a copy of signoff/mdac.toml under
build/ whose [[cell]] names build/extracted/ota.spice, made with

    sed 's#extracted = "build/extracted/ota_merged.spice"#extracted = "build/extracted/ota.spice"#' \
      signoff/mdac.toml > build/mdac_fingers.toml

and not committed. The commands, with CONFIG either signoff/mdac.toml or build/mdac_fingers.toml:

    signoff sim CONFIG loop --corner tt --samples 0 -j 1 --out build/fingers/NAME_loop
    signoff sim CONFIG gain --corner tt --samples 10 -j 2 --out build/fingers/NAME_gain

| figure | fingers merged | one device a finger |
|---|---|---|
| main-loop phase margin (phase_margin) | 87.119 deg | 87.119 deg |
| crossover | 38.886 MHz | 38.883 MHz |
| OTA DC gain, nominal (ota_dc_gain) | 95.2424 dB | 95.2424 dB |
| output CM against VCMO, gain bench | 17.570 mV | 17.570 mV |
| OTA DC gain, lowest of 10 samples (ota_dc_gain_mismatch) | 90.89 dB, sample 7 | 91.96 dB, sample 8 |
| the same, mean and sigma of the 10 | 94.76 dB, 2.17 dB | 94.95 dB, 1.87 dB |
| CPU, loop (user and system time of the command) | 15.1 s | 32.6 s |
| CPU, gain with its 10 samples | 43.3 s | 211.7 s |

Without mismatch the two netlists agree to 1e-7 dB in gain and to 3 kHz in crossover. The mismatch
samples are not the same draws. A merged device draws one threshold shift for all its fingers with the
area of all of them, while Magic's netlist draws one for each finger, so the same seed gives each sample
another OTA offset. The cells on the schematic draw the same in both, which is why samples 7 and 8 are the
two lowest either way. Sample by sample the gains differ by -1.13 to +1.08 dB, and the spread of the 10
(2.17 against 1.87 dB) is within what 10 samples can tell apart. The merged netlist takes 2.2 times less
CPU on the loop bench and 4.9 times less on the gain bench's samples.

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| merged (dB) | 96.70 | 94.88 | 94.87 | 97.05 | 95.16 | 96.23 | 90.89 | 90.97 | 94.78 | 96.08 |
| one device a finger (dB) | 97.01 | 95.14 | 95.91 | 96.79 | 95.04 | 96.74 | 91.97 | 91.96 | 93.65 | 95.31 |

The settle bench was compared the same way on the redrawn OTA of commit 890f5bc (runs/ci_times.md, Merged
fingers).
