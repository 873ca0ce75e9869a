# Wiring capacitance of the OTA's differential pairs

Written by scripts/parasitics.py (`make parasitics`) from the netlist that `signoff extract signoff/ota.toml
ota` wrote on commit e3c972c: Magic's extraction of the drawn OTA, capacitance only. A net's figure is the sum of
every capacitor on it, the one between the two halves of a pair included, so it is the load that the net
sees with all other nets held still. The asymmetry is the difference of the two halves in percent of
their mean, and every pair must match within 2 %.

| pair | p side (fF) | n side (fF) | asymmetry | within the limit |
|---|---|---|---|---|
| inp / inn (summing nodes) | 40.21 | 40.19 | +0.05 % | yes |
| outp / outn (outputs) | 321.35 | 320.26 | +0.34 % | yes |
| sensep / sensen (CMFB sensing) | 31.02 | 31.02 | +0.00 % | yes |
| xcmfb_tcp / xcmfb_tcn (CMFB switched capacitor, top plates) | 26.79 | 26.79 | +0.00 % | yes |
| xcmfb_bcp / xcmfb_bcn (CMFB switched capacitor, bottom plates) | 26.19 | 26.19 | +0.00 % | yes |
| fp / fn (folding nodes) | 390.03 | 384.66 | +1.38 % | yes |
| sp / sn (NMOS cascode sources) | 175.75 | 174.51 | +0.70 % | yes |
| xbn_fa / xbn_fb (booster_n folding nodes) | 23.08 | 22.80 | +1.25 % | yes |
| xbp_fa / xbp_fb (booster_p folding nodes) | 21.64 | 21.88 | -1.11 % | yes |
| bnp / bnn (booster_n outputs, strap to pgp/pgn) | 49.77 | 49.70 | +0.13 % | yes |
| pgp / pgn (PMOS cascode gates, strap) | 36.98 | 37.01 | -0.08 % | yes |
| bpp / bpn (booster_p outputs, strap to ngp/ngn) | 34.47 | 34.50 | -0.10 % | yes |
| ngp / ngn (NMOS cascode gates, strap) | 32.65 | 32.89 | -0.72 % | yes |
| xcore_rp / xcore_rn (folding sources' degeneration) | 171.67 | 171.66 | +0.01 % | yes |
| xcore_dbp / xcore_dbn (fixed bottom sources' degeneration) | 55.35 | 55.18 | +0.31 % | yes |
| xcore_dkp / xcore_dkn (CMFB bottom sources' degeneration) | 53.62 | 53.66 | -0.07 % | yes |

The largest asymmetry is +1.38 % (fp / fn). Every pair is within the limit.
