# Wiring capacitance of the OTA's differential pairs

Written by scripts/parasitics.py (`make parasitics`) from the netlist that `signoff extract signoff/ota.toml
ota` wrote on commit 9a1f314: Magic's extraction of the drawn OTA, capacitance only. A net's figure is the sum of
every capacitor on it, the one between the two halves of a pair included, so it is the load that the net
sees with all other nets held still. The asymmetry is the difference of the two halves in percent of
their mean; the first 5 pairs must match within 2 %.

| pair | p side (fF) | n side (fF) | asymmetry | limit |
|---|---|---|---|---|
| inp / inn (summing nodes) | 40.59 | 40.57 | +0.05 % | 2 % |
| outp / outn (outputs) | 286.53 | 284.12 | +0.84 % | 2 % |
| sensep / sensen (CMFB sensing) | 32.48 | 32.48 | +0.00 % | 2 % |
| xcmfb_tcp / xcmfb_tcn (CMFB switched capacitor, top plates) | 26.26 | 26.25 | +0.00 % | 2 % |
| xcmfb_bcp / xcmfb_bcn (CMFB switched capacitor, bottom plates) | 25.43 | 25.43 | +0.00 % | 2 % |
| fp / fn (folding nodes) | 366.10 | 365.00 | +0.30 % | listed |
| sp / sn (NMOS cascode sources) | 160.70 | 155.25 | +3.45 % | listed |
| xbn_fa / xbn_fb (booster_n folding nodes) | 22.56 | 21.96 | +2.67 % | listed |
| xbp_fa / xbp_fb (booster_p folding nodes) | 21.87 | 24.21 | -10.14 % | listed |
| bnp / bnn (booster_n outputs, strap to pgp/pgn) | 50.54 | 50.50 | +0.08 % | listed |
| pgp / pgn (PMOS cascode gates, strap) | 28.48 | 28.56 | -0.28 % | listed |
| bpp / bpn (booster_p outputs, strap to ngp/ngn) | 34.16 | 34.29 | -0.39 % | listed |
| ngp / ngn (NMOS cascode gates, strap) | 26.74 | 28.14 | -5.10 % | listed |
| xcore_rp / xcore_rn (folding sources' degeneration) | 169.34 | 166.59 | +1.63 % | listed |
| xcore_dbp / xcore_dbn (fixed bottom sources' degeneration) | 52.58 | 52.90 | -0.61 % | listed |
| xcore_dkp / xcore_dkn (CMFB bottom sources' degeneration) | 51.11 | 51.92 | -1.57 % | listed |

The largest asymmetry of a matched pair is 0.84 %.
