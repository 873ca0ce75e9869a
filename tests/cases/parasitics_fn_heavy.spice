* ota, extracted by Magic
.subckt ota vdd vss inp inn outp outn
X0 outp inn vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
Cw0 inp vss 5e-15
Cw1 inn vss 5e-15
Cw2 inp inn 1e-15
Cw3 outp vss 5e-15
Cw4 outn vss 5e-15
Cw5 outp outn 1e-15
Cw6 sensep vss 5e-15
Cw7 sensen vss 5e-15
Cw8 sensep sensen 1e-15
Cw9 xcmfb_tcp vss 5e-15
Cw10 xcmfb_tcn vss 5e-15
Cw11 xcmfb_tcp xcmfb_tcn 1e-15
Cw12 xcmfb_bcp vss 5e-15
Cw13 xcmfb_bcn vss 5e-15
Cw14 xcmfb_bcp xcmfb_bcn 1e-15
Cw15 fp vss 5e-15
Cw16 fn vss 5e-15
Cw17 fp fn 1e-15
Cw18 sp vss 5e-15
Cw19 sn vss 5e-15
Cw20 sp sn 1e-15
Cw21 xbn_fa vss 5e-15
Cw22 xbn_fb vss 5e-15
Cw23 xbn_fa xbn_fb 1e-15
Cw24 xbp_fa vss 5e-15
Cw25 xbp_fb vss 5e-15
Cw26 xbp_fa xbp_fb 1e-15
Cw27 bnp vss 5e-15
Cw28 bnn vss 5e-15
Cw29 bnp bnn 1e-15
Cw30 pgp vss 5e-15
Cw31 pgn vss 5e-15
Cw32 pgp pgn 1e-15
Cw33 bpp vss 5e-15
Cw34 bpn vss 5e-15
Cw35 bpp bpn 1e-15
Cw36 ngp vss 5e-15
Cw37 ngn vss 5e-15
Cw38 ngp ngn 1e-15
Cw39 xcore_rp vss 5e-15
Cw40 xcore_rn vss 5e-15
Cw41 xcore_rp xcore_rn 1e-15
Cw42 xcore_dbp vss 5e-15
Cw43 xcore_dbn vss 5e-15
Cw44 xcore_dbp xcore_dbn 1e-15
Cw45 xcore_dkp vss 5e-15
Cw46 xcore_dkn vss 5e-15
Cw47 xcore_dkp xcore_dkn 1e-15
Cw48 inp nbias 0.1f
Cw49 vdd fn 4e-15
.ends ota
