# majorstage-mdac

majorstage-mdac is the first residue stage of a 12-bit, 10 MS/s pipelined ADC on SKY130. It samples a
differential input, makes a one-bit decision and amplifies the residue by 1.9 in a 45 ns amplify phase:
Vout = 1.9 Vin - 0.475 V when the decision D is 1 and 1.9 Vin + 0.475 V when it is 0 (Vref = 0.5 V
differential). The amplifier is a gain-boosted, fully differential folded cascode, settling to 11 bits
well inside the phase. A test mode lets a production tester force the decision low and then high and read
the stage's calibration constant S1 - S2 from the residue. Everything is hand-written SPICE on the kit's
nfet_01v8, pfet_01v8 and cap_mim_m3_1, with a SystemVerilog test-mode sequencer.

## Block diagram

    PADP/PADN --+
                | testmux (TEST)
    VINP/VINN --+--> sw_in (P1) --+-- Cs1 (19 x 50 fF) --- sw_ref (P2, D_eff) -- REFP / REFN
                                  +-- Cs2 (19 x 50 fF) --- sw_cm (P2): Cs2p to Cs2n
                                  |
                          X (top plates) --- sw_top (P1E) --- VCMI
                                  |
                     ota (drawn): folded cascode + booster_p + booster_n + switched-capacitor CMFB
                                  |
                      Cf (20 x 50 fF) from X to VOUT; sw_out (P2 low) shorts VOUTP to VOUTN
                                  |
                                VOUTP/VOUTN --> next stage (1 pF a side)

    testmux out --> comp (PMOS preamp, latch, SR latch) --D--> dacctl --> D_eff, DOUT, switch enables
    IBIAS (20 uA) --> bias: master mirror, OTA and booster biases, VRN, VRP, VCMI, VCMO (CMBIAS pin)
    P1, P1E, P2 --> dacctl: clock buffers, D_eff = FORCE ? FVAL : D captured at P2's rising edge
    mdac_seq (SystemVerilog, clocked by P1): TEST --> FORCE, FVAL, WIN[1:0]

## Results

The OTA, with both boosters and its CMFB, is drawn (layout/ota.py) and every stage bench simulates its
extracted netlist (capacitance only). The capacitor array, bias, switches, comparator and dacctl stay
schematic, with junction areas and estimated wire loads. The comparator and dacctl benches contain no
OTA, so their figures are schematic alone. signoff's own table says "on the schematic" for every row of
this mixed netlist; its notes name the cells simulated without a layout. All figures come from the CI run of `signoff run
signoff/mdac.toml` on commit 4f87c5a (2026-12-20), with per-bench times in runs/ci_times.md. The worst
corner is the worst of tt, ss_hot (ss, 1.62 V, 125 C, high R and C), ss_cold (ss, 1.62 V, -40 C, high R
and C) and ff_cold (ff, 1.98 V, -40 C, low R and C).

| row | limit | tt | worst, corner | from | status |
|---|---|---|---|---|---|
| settling error at 45 ns (settle) | 0.5 mV or less | 0.0002 mV | 0.084 mV, ss_cold | OTA extracted | met |
| OTA DC gain (gain) | 80 dB or more | 89.0 dB | 86.2 dB, ff_cold | OTA extracted | met |
| main-loop phase margin (loop) | 60 deg or more | 90.4 deg | 87.3 deg, ff_cold | OTA extracted | met |
| comparator threshold, mean +/- 3 sigma of 30 samples (comp) | within +/-12 mV | -7.0 / +5.8 mV | -7.0 mV, tt | schematic | met |
| S1 - S2 against the normal step (teststep) | within +/-0.25 mV | -0.002 mV | -0.018 mV, ss_cold | OTA extracted | met |
| power at tt (power) | 3.5 mW or less | 1.57 mW | tt only | OTA extracted | met |
| ramp: bad points (ramp), tt alone and every corner | 0 | 0 | 0 at every corner | OTA extracted | met |
| output CM loop, worst of P2, P1, gap and steered gap (cmloop) | 45 deg or more | 90.1 deg | 88.2 deg, ss_cold | OTA extracted | met |
| booster_n loop, lower of antiphase and in phase (boost) | 45 deg or more | 69.5 deg | 69.3 deg, ss_cold | OTA extracted | met |
| booster_p loop, lower of antiphase and in phase (boost) | 45 deg or more | 66.9 deg | 63.1 deg, ss_cold | OTA extracted | met |
| start-up: conversions until within 0.5 mV (startup) | 20 or fewer | 1 | 6, ss_cold | OTA extracted | met |
| model against transistors (model) | 1 mV or less | | | | open: no model yet |
| sequencer bench, reset test, flow (logic, flow) | 0 failures, 0 slack | | | | open: not built |
| OTA DC gain, stretch (gain) | 90 dB or more | 89.0 dB | 86.2 dB, ff_cold | OTA extracted | missed (stretch) |
| input-referred noise, estimate from .noise (noise) | 150 uV or less | 187 uV | 206 uV, ss_hot | OTA extracted | missed (stretch) |

On the ramp the stage's own output at the next stage's sampling instant lies within 0.12 mV of
1.9 Vin -/+ 0.475 V at every corner (0.055 mV at tt), while the value held behind the bench's next-stage
switch is up to 2.1 mV off (ff_cold), the switch's own error.

The project's own rows, from the reviews of the plan and of the first landing:

| row | limit | what the run covers | result |
|---|---|---|---|
| VCMO drift over five conversions (vcmo_hold) | 5 mV or less | 5 mismatch samples of the whole stage at tt | 3.7 mV at worst |
| ramp points whose residue belongs to the other decision (dout_matches_residue) | 0 | every corner | 0 |
| late decisions reaching DOUT or the DAC (late_decision) | 0 | dacctl alone, every corner | 0 |
| ramp bad points and DOUT mismatches under mismatch (function_mismatch, dout_matches_residue_mismatch) | 0 | 3 mismatch samples of the whole stage at tt: comparator, OTA, boosters, bias and capacitor ratios together | 0 in every sample |
| OTA DC gain under mismatch (ota_dc_gain_mismatch) | 80 dB or more | 10 mismatch samples of the analog core at every corner | 84.9 dB, ff_cold |
| main-loop margin under mismatch (phase_margin_mismatch) | 60 deg or more | the same 10 samples at every corner | 86.9 deg, ff_cold |
| output CM follows a driven CMBIAS (cmbias_follow) | within +/-5 mV | CMBIAS at VCMO +/- 50 mV, every corner | -4.5 mV, ss_cold |
| conversions with a driven CMBIAS (cmbias_converts) | 0 | 25 conversions at each drive level, every corner | 0 |

The drawn OTA has a configuration of its own, signoff/ota.toml (kind analog): zero DRC errors in the
kit's KLayout deck and in Magic's full rules, an LVS match of its 55 MOSFETs, 8 MIM capacitors and 29
ports, and the row ota_block_dc_gain (80 dB or more for the OTA alone, extracted, with the stage's
feedback factor and load): 89.0 dB at tt and 86.3 dB at ff_cold. Its verdict in the same CI run is
SIGNOFF PASS. The cell is 99 x 60 um (doc/ota_layout.png).

The verdict of signoff/mdac.toml is SIGNOFF OPEN: every row that is not met is a part not built yet, on
the list in signoff/pending, and both planted faults (booster_n without its compensation capacitors,
caught by the booster_n loop row; the PMOS cascodes' n-wells on VDD, caught by LVS) are caught. Residue
and residue error against input at tt are plotted in doc/ramp_tt.png (ramp bench, OTA extracted). The
crossings of the ranges are recorded in runs/crossings.md, and the AC benches' operating point against
the running stage's in runs/ac_operating_point.md.

## Using it

    make demo     # the 32-point ramp at tt, and doc/ramp_tt.png (residue against input)
    make test     # the measurement tests (pytest), then signoff run on every configuration in signoff/

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45, Icarus
Verilog and the sky130A kit under $PDK_ROOT. signoff runs every bench at the four locked corners with a
fixed-seed mismatch run where a row asks for one, and judges each figure against the specification. Only a
run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
the list of open items, signoff/pending, which CI prints. `.ci/run` installs pytest, matplotlib and klayout
from PyPI and calls `make test`.

Other targets: `make gds` draws the OTA into build/gds/ota.gds (the klayout.db of $PYTHON_EXE where it is
set, else of python3), `make layout-plot` renders doc/ota_layout.png, and `make crossings` runs each
block's shortest bench at the crossings of the ranges (outside CI, about 15 minutes on 4 cores).

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VINP, VINN | in | differential input, 0.15 to 0.65 V a side around 0.4 V |
| PADP, PADN | in | test-mode inputs, routed to the sampling capacitors when TEST is high |
| TEST | in | test mode |
| REFP, REFN | in | references, 0.65 V and 0.15 V |
| IBIAS | in | 20 uA bias current into the stage |
| CMBIAS | inout | tap of the common-mode chain; a tester may drive it to override VCMO |
| P1, P1E, P2 | in | sampling clock, early sampling clock, amplify clock |
| FORCE, FVAL | in | forced decision from the sequencer |
| VOUTP, VOUTN | out | residue, around VCMO (0.65 V) |
| DOUT | out | the decision used in the conversion (D_eff), held for the whole conversion |

## Timing of one conversion (100 ns)

| event | time |
|---|---|
| P2, amplify | 0 to 45 ns |
| next stage's sampling switch opens | before 45 ns (benches: 44.5 ns) |
| P1, sample; sw_out shorts the outputs while P2 is low | 47.5 to 97.5 ns |
| P1E falls: the sampling instant | 97.0 ns |
| comparator strobe | 97.2 ns or later; D valid by 99.5 ns at 1 mV |
| D_eff captured, reference switches follow | P2 rising, 100 ns |

The input and reference common mode is 0.4 V and the output common mode 0.65 V, where the NMOS half of
each switch conducts at the slow, cold, low-supply corner; the top plates sit at VCMI (about 1.25 V),
where the PMOS half does. A following stage of the same design needs its own input level or a
bootstrapped input switch.

## The drawn OTA

The OTA is one flat cell drawn by layout/ota.py from the kit's layers and rules, with its own small
device generator (layout/devices.py). The input pair is interdigitated ABBAABBA with a dummy at each end,
the folding sources are ABBA five times over, the bottom sources PNNP, and each PMOS cascode sits in its
own n-well tied to its source. Device sizes are kept in one table at the top of the script, in the
schematic's order.

Each local loop of the OTA is left open inside the cell and closed one level up, in mdac_core, so that
the stability benches can break it with probes on the extracted netlist. Whoever places the OTA must
therefore close six straps:

| OTA side | closed to | loop |
|---|---|---|
| outp, outn (drains) | sensep, sensen (CMFB sensing) | output common mode |
| bnp, bnn (booster_n outputs) | pgp, pgn (PMOS cascode gates) | booster_n |
| bpp, bpn (booster_p outputs) | ngp, ngn (NMOS cascode gates) | booster_p |

The cell's LVS cannot see a swapped strap, because the straps are not in it. A swapped booster strap
turns the booster's loop positive, so keep each pair on its own side.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file: ota (with ota_core, booster_p, booster_n, cmfb), bias, comp, dacctl, capdac, tgate, testmux, the stage's switches, and mdac_stage, which wires them |
| layout/ | the OTA's layout script and its device generator |
| rtl/ | mdac_seq.sv, the test-mode sequencer |
| benches/ | ngspice decks of the rows, block benches under benches/block/ |
| measure/ | the measurements that read the benches' waveforms (settling error, two-probe loop gain, ramp, DAC step, start-up, CMBIAS) |
| tests/ | their tests; tests/cases holds the inputs written here, tests/faults the planted faults |
| signoff/ | the configurations of the stage and of the drawn OTA, the locked limits and the open items |
| doc/ | design review, design failures, plots |
| runs/ | records of runs outside CI |
