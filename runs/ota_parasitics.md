# Wiring capacitance of the OTA's differential pairs

Written by scripts/parasitics.py (`make parasitics`) from the netlist that `signoff extract signoff/ota.toml
ota` wrote on commit 9102c03: Magic's extraction of the drawn OTA, capacitance only. A net's figure is the sum of
every capacitor on it, the one between the two halves of a pair included, so it is the load that the net
sees with all other nets held still. The asymmetry is the difference of the two halves in percent of
their mean; the first 5 pairs must match within 2 %.

| pair | p side (fF) | n side (fF) | asymmetry | limit |
|---|---|---|---|---|
| inp / inn (summing nodes) | 40.86 | 40.84 | +0.05 % | 2 % |
| outp / outn (outputs) | 289.21 | 286.76 | +0.85 % | 2 % |
| sensep / sensen (CMFB sensing) | 33.04 | 33.04 | +0.00 % | 2 % |
| xcmfb_tcp / xcmfb_tcn (CMFB switched capacitor, top plates) | 26.91 | 26.91 | +0.00 % | 2 % |
| xcmfb_bcp / xcmfb_bcn (CMFB switched capacitor, bottom plates) | 24.54 | 24.54 | +0.00 % | 2 % |
| fp / fn (folding nodes) | 375.70 | 376.40 | -0.19 % | listed |
| sp / sn (NMOS cascode sources) | 168.76 | 161.97 | +4.10 % | listed |
| xbn_fa / xbn_fb (booster_n folding nodes) | 24.88 | 24.08 | +3.25 % | listed |
| xbp_fa / xbp_fb (booster_p folding nodes) | 25.74 | 27.93 | -8.18 % | listed |
| bnp / bnn (booster_n outputs, strap to pgp/pgn) | 49.28 | 49.20 | +0.16 % | listed |
| pgp / pgn (PMOS cascode gates, strap) | 30.94 | 29.23 | +5.67 % | listed |
| bpp / bpn (booster_p outputs, strap to ngp/ngn) | 39.80 | 39.72 | +0.18 % | listed |
| ngp / ngn (NMOS cascode gates, strap) | 22.07 | 22.88 | -3.59 % | listed |
| xcore_rp / xcore_rn (folding sources' degeneration) | 169.45 | 166.95 | +1.49 % | listed |
| xcore_dbp / xcore_dbn (fixed bottom sources' degeneration) | 62.03 | 61.67 | +0.57 % | listed |
| xcore_dkp / xcore_dkn (CMFB bottom sources' degeneration) | 58.24 | 58.64 | -0.69 % | listed |

The largest asymmetry of a matched pair is 0.85 %.
