# Over-range at the comparator's limit, attempt 2: resistor units of four times the area

The folding and bottom sources' degeneration units, and their replicas in the bias block, were drawn at
w = 4 um instead of 2 um, with the length that keeps each unit's resistance (19.73 um for the folding
units, 13.71 um for the bottom units). The kit's res_high_po mismatch falls with the body's area and the
head's width, so a unit's spread falls from about 0.61 % to 0.27 %. Schematic, in a copy of commit bc0a165
outside the repository:

    signoff sim signoff/mdac.toml gain --corner tt --schematic --samples 10 -j 2 --out build/vos
    signoff sim signoff/mdac.toml overrange --corner tt --schematic --samples 3 -j 2 --out build/overrange

| figure | attempt 1 (schematic) | attempt 2 |
|---|---|---|
| OTA input offset, sigma of 10 samples | 1.12 mV | 0.95 mV |
| output offset, samples 1, 2 and 3 | +4.81, +3.87, -0.39 mV | +4.97, +3.15, -1.42 mV |
| largest forced residue | 502.49 mV | 502.66 mV |
| residues outside +/-Vref, samples 1, 2 and 3 | 2, 1, 0 | 2, 1, 0 |
| input-referred noise at tt | 118.15 uV | 118.15 uV |

The input offset falls by 15 %, and the row is missed in the same two samples. The change was not kept.
