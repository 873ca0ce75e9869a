# A swapped booster strap

The drawn OTA leaves its local loops open, and the stage closes them with six straps (the README's table
of the drawn OTA). booster_n senses the folding nodes (fp, fn) and drives the PMOS cascode gates through
the straps bnp to pgp and bnn to pgn. booster_p senses the NMOS cascode sources (sp, sn) and drives the
NMOS cascode gates through bpp to ngp and bpn to ngn. Swapping the two wires of one pair leaves the
booster's common-mode loop as it was but reverses its differential loop, which then has the booster's
gain (about 35 dB by design) with a positive sign, and latches. The cell's LVS cannot see it, because the straps are not in the cell.

Each swap was run once at tt on a copy of commit fcc0df2, with the extracted OTA. The patches are
runs/booster_strap_swap_n.patch (bnp to pgn, bnn to pgp) and runs/booster_strap_swap_p.patch (bpp to ngn,
bpn to ngp). Each swaps the strap in cells/mdac_stage.spice and the same strap in benches/gain.sp, since
the AC benches instantiate mdac_core and close their own straps. For booster_n:

    mkdir -p build/strap-n && git archive fcc0df2 | tar -x -C build/strap-n
    cd build/strap-n && git apply ../../runs/booster_strap_swap_n.patch
    $PYTHON_EXE layout/ota.py build/gds/ota.gds
    signoff sim signoff/mdac.toml settle --corner tt --samples 0 --out build/run
    signoff sim signoff/mdac.toml gain --corner tt --samples 0 --out build/run-gain

and the same with strap-p and its patch. The intact column comes from the same two benches on the
unpatched tree (`--out build/overrange-settle` and `build/overrange-gain`).

## What it does

The settle bench converts +0.5 V and then -0.5 V, with P2 held for 500 ns, and reads the levels over both
steps. The ideal residues are +475 and -475 mV.

| settle bench, tt | intact | booster_n swapped | booster_p swapped |
|---|---|---|---|
| output at the end of the phase, first / second conversion (mV) | 474.9 / -474.9 | -677.1 / -1020.9 | -1607.7 / -1627.8 |
| output after 500 ns (mV) | 474.9 / -474.9 | -1084.2 / -1123.8 | -1636.1 / -1638.2 |
| settling error (mV, row limit 0.5) | 0.0002 / 0.0002 | 407.1 / 103.0 | 28.4 / 10.4 |
| output while sw_out shorts it, 90 ns (mV) | 0.0 | -6.2 | -19.6 |
| lowest PMOS cascode gate pgp / pgn (V) | 0.745 / 0.750 | 1.721 / -0.088 | 0.745 / -0.168 |
| highest NMOS cascode gate ngp / ngn (V) | 0.933 / 0.972 | 2.056 / 1.092 | 2.101 / 0.184 |
| lowest folding node fp / fn (V) | 1.494 / 1.494 | 1.724 / 0.746 | 1.497 / 0.971 |
| highest NMOS cascode source sp / sn (V) | 0.184 / 0.216 | 0.518 / 0.321 | 0.773 / 0.005 |
| booster_n / booster_p output CM at 600 ns (V) | 0.807 / 0.920 | 0.862 / 1.243 | 0.471 / 0.978 |

With booster_n swapped, pgp never falls below 1.72 V, so the PMOS cascode on the p side is off and
outp cannot be pulled up, while pgn falls to ground. With booster_p swapped, ngn stays at 0.18 V or less
with sn at ground, so the NMOS cascode on the n side is off and outn cannot be pulled down. Either way
the output stays negative whatever the input: near -1.1 V with booster_n swapped and at -1.64 V, close
to the full swing, with booster_p swapped. The latched gates are kicked to 0.3 V above the 1.8 V supply
and 0.17 V below ground at P2's falling edge, and the other booster's common mode is pulled off its
level too.

The gain bench solves its operating point, where a symmetric circuit sits at the balanced state of the
latch, and reads the gain there:

| gain bench, tt | intact | booster_n swapped | booster_p swapped |
|---|---|---|---|
| dc_gain_db (row: 80 dB or more) | 88.96 | 90.53 | 90.65 |
| gain_phase_deg at 10 Hz | -0.10 | -179.89 | -0.12 |
| cascode gates pgp, ngp (V) | 0.807, 0.919 | 0.807, 0.919 | 0.807, 0.919 |

The levels are those of the intact stage, and the gain reads higher than intact, which meets even the
90 dB stretch row. With booster_n swapped the sign of the gain is reversed, which only the printed phase
shows.

## What CI would catch

| check | sees a swap in the stage (cells/mdac_stage.spice) | sees a swap in a bench's own straps |
|---|---|---|
| settling_error (settle bench) | yes, 407 and 28 mV at tt against 0.5 mV | only in the settle bench itself |
| ota_dc_gain and its stretch row (gain bench) | no, the bench closes its own straps | no, 90.5 and 90.6 dB at tt |
| signoff/ota.toml (LVS, ota_block_dc_gain) | no, the straps are outside the cell and the block bench closes its own | no |

A swap in the stage is therefore caught by the settling row. The other stage transients (ramp, teststep,
model, startup, cmbias, cmshift, overrange, power) share the stage's straps, and with an output stuck
at -1.1 or -1.64 V their residue rows would fail too, but they were not run with the swap, and neither
were the loop, cmloop, boost and noise benches or any corner other than tt.
