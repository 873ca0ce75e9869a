# Over-range at the comparator's limit, attempt 3: input pair of twice the area

Attempt 2's resistor units, and the input pair at 720/0.25 um (72 fingers) instead of 360/0.25 um at the
same current. Schematic, in a copy of commit bc0a165 outside the repository, with the commands of
attempt 2 and the noise bench:

    signoff sim signoff/mdac.toml noise --corner tt --schematic --samples 0 -j 1 --out build/noise

| figure | attempt 1 (schematic) | attempt 3 |
|---|---|---|
| OTA input offset, sigma of 10 samples | 1.12 mV | 0.78 mV |
| output offset, samples 1, 2 and 3 | +4.81, +3.87, -0.39 mV | +4.34, +3.09, -1.17 mV |
| largest forced residue | 502.49 mV | 502.00 mV |
| residues outside +/-Vref, samples 1, 2 and 3 | 2, 1, 0 | 2, 1, 0 |
| top-plate parasitic a side | 598 fF | 1120 fF |
| input-referred noise at tt | 118.15 uV | 125.7 uV |

The input offset falls by 30 %, but the pair's gate adds 0.52 pF to each top plate, so 1/beta rises from
3.5 to 4.0 and the output offset falls less. The row is missed in the same two samples, and the noise
misses the 120 uV row at tt. The change was not kept.

Sizing cannot close the 2.2 mV of room (attempt 1). The OTA's offset has to be stored and cancelled, for
example by an auxiliary nulling input charged while the outputs are reset in the sampling phase. That
changes the architecture, so it needs a design review before design work.
