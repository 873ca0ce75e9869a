# Wiring capacitance of the OTA's differential pairs

Written by scripts/parasitics.py (`make parasitics`) from the netlist that `signoff extract signoff/ota.toml
ota` wrote on commit 241e5d2: Magic's extraction of the drawn OTA, capacitance only. A net's figure is the sum of
every capacitor on it, the one between the two halves of a pair included, so it is the load that the net
sees with all other nets held still. The asymmetry is the difference of the two halves in percent of
their mean, and every pair must match within 2 %.

| pair | p side (fF) | n side (fF) | asymmetry | within the limit |
|---|---|---|---|---|
| inp / inn (summing nodes) | 39.99 | 39.97 | +0.06 % | yes |
| outp / outn (outputs) | 289.80 | 288.19 | +0.56 % | yes |
| sensep / sensen (CMFB sensing) | 30.31 | 30.31 | +0.00 % | yes |
| xcmfb_tcp / xcmfb_tcn (CMFB switched capacitor, top plates) | 26.10 | 26.10 | +0.00 % | yes |
| xcmfb_bcp / xcmfb_bcn (CMFB switched capacitor, bottom plates) | 25.49 | 25.49 | +0.00 % | yes |
| fp / fn (folding nodes) | 379.17 | 375.39 | +1.00 % | yes |
| sp / sn (NMOS cascode sources) | 162.99 | 161.39 | +0.98 % | yes |
| xbn_fa / xbn_fb (booster_n folding nodes) | 22.62 | 22.34 | +1.27 % | yes |
| xbp_fa / xbp_fb (booster_p folding nodes) | 21.18 | 21.42 | -1.13 % | yes |
| bnp / bnn (booster_n outputs, strap to pgp/pgn) | 49.24 | 49.18 | +0.13 % | yes |
| pgp / pgn (PMOS cascode gates, strap) | 31.97 | 31.13 | +2.65 % | no |
| bpp / bpn (booster_p outputs, strap to ngp/ngn) | 33.96 | 33.99 | -0.10 % | yes |
| ngp / ngn (NMOS cascode gates, strap) | 29.27 | 30.01 | -2.49 % | no |
| xcore_rp / xcore_rn (folding sources' degeneration) | 172.50 | 170.00 | +1.46 % | yes |
| xcore_dbp / xcore_dbn (fixed bottom sources' degeneration) | 54.88 | 54.71 | +0.31 % | yes |
| xcore_dkp / xcore_dkn (CMFB bottom sources' degeneration) | 53.13 | 53.17 | -0.07 % | yes |

The largest asymmetry is +2.65 % (pgp / pgn). Over the limit: pgp / pgn, ngp / ngn.
