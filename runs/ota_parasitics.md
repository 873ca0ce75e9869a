# Wiring capacitance of the OTA's differential pairs

Written by scripts/parasitics.py (`make parasitics`) from the netlist that `signoff extract signoff/ota.toml
ota` wrote on commit 4f9c1d9: Magic's extraction of the drawn OTA, capacitance only. A net's figure is the sum of
every capacitor on it, the one between the two halves of a pair included, so it is the load that the net
sees with all other nets held still. The asymmetry is the difference of the two halves in percent of
their mean; the first 5 pairs must match within 2 %.

| pair | p side (fF) | n side (fF) | asymmetry | limit |
|---|---|---|---|---|
| inp / inn (summing nodes) | 13.56 | 13.54 | +0.17 % | 2 % |
| outp / outn (outputs) | 61.05 | 61.13 | -0.12 % | 2 % |
| sensep / sensen (CMFB sensing) | 18.28 | 18.28 | +0.02 % | 2 % |
| xcmfb_tcp / xcmfb_tcn (CMFB switched capacitor, top plates) | 14.22 | 14.22 | +0.00 % | 2 % |
| xcmfb_bcp / xcmfb_bcn (CMFB switched capacitor, bottom plates) | 14.13 | 14.13 | +0.00 % | 2 % |
| fp / fn (folding nodes) | 138.31 | 137.55 | +0.55 % | listed |
| sp / sn (NMOS cascode sources) | 64.89 | 65.43 | -0.82 % | listed |
| xbn_fa / xbn_fb (booster_n folding nodes) | 13.53 | 13.54 | -0.03 % | listed |
| xbp_fa / xbp_fb (booster_p folding nodes) | 12.38 | 12.42 | -0.33 % | listed |
| bnp / bnn (booster_n outputs, strap to pgp/pgn) | 20.99 | 20.88 | +0.53 % | listed |
| pgp / pgn (PMOS cascode gates, strap) | 17.31 | 17.30 | +0.05 % | listed |
| bpp / bpn (booster_p outputs, strap to ngp/ngn) | 14.45 | 14.44 | +0.06 % | listed |
| ngp / ngn (NMOS cascode gates, strap) | 14.09 | 14.11 | -0.10 % | listed |

The largest asymmetry of a matched pair is 0.17 %.
