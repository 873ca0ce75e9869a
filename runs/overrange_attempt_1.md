# Over-range at the comparator's limit, attempt 1: the resized OTA as drawn

The design of commit bc0a165: the OTA of the second resize (runs/noise.md), redrawn and extracted with its
fingers merged, the hold offsets of fed14c4, every other cell on the schematic.

    signoff sim signoff/mdac.toml overrange --corner tt,ss_hot --samples 3 -j 2 --out build/overrange_final

| corner, sample | output offset (mV) | largest forced residue (mV) | comparator's largest (mV) | outside +/-Vref |
|---|---|---|---|---|
| tt, 1 | +2.94 | 500.73 | 474.12 | 1 |
| tt, 2 | -4.32 | 501.85 | 475.33 | 1 |
| tt, 3 | -0.55 | 498.11 | 471.52 | 0 |
| ss_hot, 1 | +2.87 | 500.18 | 473.59 | 1 |
| ss_hot, 2 | -4.00 | 499.62 | 474.30 | 0 |
| ss_hot, 3 | -1.00 | 498.23 | 471.71 | 0 |

The row overrange_mismatch is missed in three of six samples. The comparator made no wrong decision, and
every residue of its own conversions lies within 475.4 mV. The misses are all forced conversions at
+/-11 or +/-12 mV, whose ideal residue of 495.9 or 497.8 mV leaves 4.1 or 2.2 mV for the stage's output
offset. The same command on the schematic (`--schematic`, commit bc0a165, `--corner tt`) gave output
offsets of +4.81, +3.87 and -0.39 mV, 2, 1 and 0 residues outside, the largest at 502.49 mV.

## Where the offset comes from

The output offset is the OTA's input offset times 1/beta, (Cs1 + Cs2 + Cf + Cp)/Cf = 3.54 with the
measured Cp of 0.64 pF, because the top plates are reset to VCMI and nothing stores the OTA's offset. With
the mismatch of every device of ota_core removed (mult = 1e6 on each, a copy of the cells outside the
repository) the schematic run's samples 1 and 2 gave +0.09 and +0.12 mV, and with the mismatch of every
MIM unit of the array removed they gave +4.80 and +3.86 mV. The core alone sets the offset.

The OTA's input offset is the difference of the top plates that the gain bench's trim holds at zero
differential output. A copy of the bench printed it after the operating point, in 10 mismatch samples at
tt on the schematic (`signoff sim signoff/mdac.toml gain --corner tt --schematic --samples 10 -j 2`),
with the mismatch of some devices removed in the same way:

| mismatch removed from | sigma of the input offset |
|---|---|
| nothing | 1.12 mV |
| input pair | 0.71 mV |
| input pair, folding resistors | 0.54 mV |
| input pair, folding resistors and sources | 0.38 mV |
| input pair, folding and bottom sources with their resistors | 0.13 mV |

In power, the input pair gives about 0.87 mV, the folding resistors 0.46 mV, the folding sources 0.38 mV
and the bottom sources with their resistors 0.36 mV. A residue forced wrong at 12 mV stays inside Vref in
every sample at 3 sigma only if the output offset's sigma is about 0.7 mV, an input offset of 0.2 mV. The
input pair alone would need about 19 times its gate area (0.87 to 0.2 mV), which would add several pF to
each top plate, lower beta by that much and raise the sampling phase's floor.
