# majorstage-mdac

majorstage-mdac is the first residue stage of a 12-bit, 10 MS/s pipelined ADC on SKY130. It samples a
differential input, makes a one-bit decision and amplifies the residue by 1.9 in a 45 ns amplify phase:
Vout = 1.9 Vin - 0.475 V when the decision D is 1 and 1.9 Vin + 0.475 V when it is 0 (Vref = 0.5 V
differential). The amplifier is a gain-boosted, fully differential folded cascode, settling to 11 bits
well inside the phase. A test mode lets a production tester force the decision low and then high and read
the stage's calibration constant S1 - S2 from the residue. Everything is hand-written SPICE on the kit's
nfet_01v8, pfet_01v8 and cap_mim_m3_1, with a SystemVerilog test-mode sequencer and a real-number
SystemVerilog model of the stage for system runs. The datasheet is doc/datasheet.md.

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
    mdac_model (SystemVerilog, real-valued pins): the whole stage as equations, for system runs

## Results

The OTA, with both boosters and its CMFB, is drawn (layout/ota.py) and every stage bench simulates its
extracted netlist (capacitance only). Magic writes each finger as its own transistor. `make extracted`
merges the fingers that share all four nets into one device with m set to their count
(scripts/merge_fingers.py) and keeps every wiring capacitor, and signoff/mdac.toml simulates that
netlist. The capacitor array, bias, switches, comparator and dacctl stay schematic, with junction
areas and estimated wire loads. The comparator and dacctl benches contain no OTA, so their figures are
schematic alone. signoff's own table says "on the schematic" for every row of
this mixed netlist; its notes name the cells simulated without a layout. All figures come from the spec
check of `.ci/run` in a fresh clone on commit ff8d647 (2026-12-22), with run times in runs/ci_times.md. The worst corner is the worst of tt, ss_hot (ss, 1.62 V, 125 C, high R and C), ss_cold
(ss, 1.62 V, -40 C, high R and C) and ff_cold (ff, 1.98 V, -40 C, low R and C). doc/datasheet.md has
the same table for every row, generated from the last CI run.

| row | limit | tt | worst, corner | from | status |
|---|---|---|---|---|---|
| settling error at 45 ns (settle) | 0.5 mV or less | 0.0150 mV | 0.278 mV, ss_hot | OTA extracted | met |
| OTA DC gain (gain) | 80 dB or more | 104.2 dB | 101.6 dB, ss_hot | OTA extracted | met |
| main-loop phase margin (loop) | 60 deg or more | 85.8 deg | 85.3 deg, ff_cold | OTA extracted | met |
| comparator threshold, mean +/- 3 sigma of 30 samples (comp) | within +/-12 mV | -5.5 / +5.1 mV | -5.5 mV, tt | schematic | met |
| S1 - S2 against the normal step (teststep) | within +/-0.25 mV | -0.0005 mV | -0.0150 mV, ss_hot | OTA extracted | met |
| power at tt (power) | 3.5 mW or less | 2.36 mW | tt only | OTA extracted | met |
| model against transistors, 32 points (model) | 1 mV or less | 0.037 mV | 0.435 mV, ss_hot | model and OTA extracted | met |
| ramp: bad points (ramp), tt alone and every corner | 0 | 0 | 0 at every corner | OTA extracted | met |
| output CM loop, worst of P2, P1, gap and steered gap (cmloop) | 45 deg or more | 91.3 deg | 91.1 deg, ff_cold | OTA extracted | met |
| booster_n loop, lower of antiphase and in phase (boost) | 45 deg or more | 65.7 deg | 65.7 deg, tt | OTA extracted | met |
| booster_p loop, lower of antiphase and in phase (boost) | 45 deg or more | 78.4 deg | 77.8 deg, ss_cold | OTA extracted | met |
| start-up: conversions until within 0.5 mV (startup) | 20 or fewer | 2 | 8, ss_cold | OTA extracted | met |
| sequencer's self-checking bench (logic) | 0 failures | 0 | once | RTL in Icarus | met |
| sequencer's reset test (logic) | 0 unknown outputs | 0 | once | RTL in Icarus | met |
| routing, DRC and antenna violations (flow) | 0 | 0 | once | routed sequencer | met |
| setup slack, slow and fast, 5 % derate (flow) | 0 ns or more | | 9.37 ns slow, 9.81 ns fast | routed sequencer | met |
| hold slack, slow and fast, 5 % derate (flow) | 0 ns or more | | 0.83 ns slow, 0.27 ns fast | routed sequencer | met |
| OTA DC gain, stretch (gain) | 90 dB or more | 104.2 dB | 101.6 dB, ss_hot | OTA extracted | met |
| input-referred noise, estimate from .noise (noise) | 150 uV or less | 119.9 uV | 128.2 uV, ss_hot | OTA extracted | met |

The settling error agrees with the time constant that the settle bench fits: one pole over the whole
950 mV step gives 950 mV x exp(-45/4.15) = 0.018 mV at tt against 0.015 mV measured, and
950 mV x exp(-45/5.78) = 0.40 mV at ss_hot, above the 0.278 mV measured there.

On the ramp the stage's own output at the next stage's sampling instant lies within 0.41 mV of
1.9 Vin -/+ 0.475 V at every corner (0.038 mV at tt, 0.41 mV at ss_hot), while the value held behind the
bench's next-stage switch is up to 2.2 mV off (ss_hot), the switch's own error. The model bench's
parameters at each corner and the model's deviation over a 4096-point ramp are in runs/linearity.md
(`make linearity`, from the CI run). Most of that deviation is the DAC step's deviation from 0.95 V, which
is largest at ss_hot, where the settling tail adds to it.

The noise estimate counts the sampling phase no lower than its network's equipartition floor, and scales
each conducting switch of the amplify phase to 4kT/R, because the kit's models give a switch at Vds = 0
less thermal noise than that (runs/noise.md). The OTA was resized a second time for it: 119.9 uV at tt
and 128.2 uV at ss_hot, at 2.36 mW. The sampling phase (90.6 uV at tt) sits within 0.5 uV of its
floor, so only a larger array would lower the total further.

The project's own rows, from the reviews of the plan, of the first landing and of the low-noise OTA:

| row | limit | what the run covers | result |
|---|---|---|---|
| VCMO drift over five conversions (vcmo_hold) | 5 mV or less | 5 mismatch samples of the whole stage at tt | 3.7 mV at worst |
| ramp points whose residue belongs to the other decision (dout_matches_residue) | 0 | every corner | 0 |
| late decisions reaching DOUT or the DAC (late_decision) | 0 | dacctl alone, every corner | 0 |
| ramp bad points and DOUT mismatches under mismatch (function_mismatch, dout_matches_residue_mismatch) | 0 | 3 mismatch samples of the whole stage at tt: comparator, OTA, boosters, bias and capacitor ratios together | 0 in every sample |
| OTA DC gain under mismatch (ota_dc_gain_mismatch) | 80 dB or more | 10 mismatch samples of the analog core at every corner | 97.0 dB, ss_hot |
| main-loop margin under mismatch (phase_margin_mismatch) | 60 deg or more | the same 10 samples at every corner | 84.9 deg, ff_cold |
| output CM follows a driven CMBIAS (cmbias_follow) | within +/-5 mV | CMBIAS at VCMO +/- 50 mV, every corner | -3.9 mV, ss_cold |
| conversions with a driven CMBIAS (cmbias_converts) | 0 | 25 conversions at each drive level, every corner | 0 |
| input-referred noise at tt (input_noise_tt) | 120 uV or less | tt | 119.9 uV |
| OTA DC gain at ff, 1.62 V, 125 C, low R and C (ota_dc_gain_fast_hot_low) | 90 dB or more | ff_cold's process and passives at 1.62 V and 125 C, a crossing that the four corners leave out | 94.1 dB |
| OTA DC gain at +/-0.55 V differential output (ota_dc_gain_swing) | 90 dB or more | every corner | 98.3 dB, ss_hot |
| residues outside +/-Vref near the decision point (overrange_mismatch) | 0 | conversions at +/-2, +/-6 and +/-11 mV, and forced wrong at +/-11 and +/-12 mV, 3 mismatch samples of the whole stage at tt and ss_hot | missed: 1 residue outside in 3 of 6 samples, the largest at 500.15 mV (pending, below) |

The drawn OTA has a configuration of its own, signoff/ota.toml (kind analog). In the same run it ends in
SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match of its 85
devices (55 MOSFETs, 12 MIM capacitors and 18 res_high_po units) and 29 ports, and the row
ota_block_dc_gain (80 dB or more for the OTA alone, extracted, with the stage's feedback factor and
load) at 104.2 dB at tt, 101.6 dB at ss_hot, 104.7 dB at ss_cold and 102.7 dB at ff_cold. Neither deck
checks capm.10, which tests/test_layout.py does (see The drawn OTA). The cell is 97.8 x 376.0 um
(doc/ota_layout.png).

signoff/ota.toml ends in SIGNOFF PASS. signoff/mdac.toml ends in SIGNOFF OPEN, because one row and one
planted fault's entry fail and stand in signoff/pending. The row is overrange_mismatch. A conversion
forced to the wrong decision at 12 mV, the comparator's limit in the specification, leaves 2.2 mV of Vref
for the stage's output offset, and the OTA's untrimmed input offset (1.1 mV sigma) appears 3.5 times
larger at the output. Two resizes did not close it (runs/overrange_attempt_1.md to
runs/overrange_attempt_3.md), so it needs the OTA's offset stored and cancelled, a change of
architecture. signoff/pending also holds the three parts that the specification says would follow
(capdac_drawn, pipeline_model, calibration_logic), which no check judges yet. Of the five fault entries
four are caught, and the VRP resistor's entry against the 80 dB gain row is a listed miss: with that slip
the OTA still gives 85.1 dB at ss_hot, and the same patch is caught by the 90 dB row at ff, 1.62 V, 125 C.

| fault (tests/faults/), entry | slip | caught by |
|---|---|---|
| booster_n_uncompensated | booster_n without its two compensation capacitors | booster_n loop margin, -7.0 deg at ss_cold |
| vrp_resistor_half_length | the bias block's VRP resistor at half its length, so the folding sources fall into triode | not caught: the 80 dB row sees 85.1 dB at ss_hot (85.1 to 88.1 dB, `signoff sim` on a patched copy of e3c972c, OTA extracted); listed miss |
| vrp_resistor_half_length, entry vrp_resistor_half_length_fast_hot_low | the same patch | OTA DC gain at ff, 1.62 V, 125 C (ota_dc_gain_fast_hot_low), 78.7 dB |
| seq_window_first_conversion | the sequencer marks the first conversion of every run for reading | the logic bench, 7 failures |
| cascode_wells_on_vdd | the PMOS cascodes in one n-well on VDD in the layout | LVS of signoff/ota.toml |

The sequencer has 7 flip-flops and 61 cells in the stock OpenROAD flow on sky130hd (slow
ss_100C_1v60 and fast ff_n40C_1v95 Liberty, P1 at 100 ns, outputs valid within 50 ns of its rising
edge). The crossings of the ranges are recorded in runs/crossings.md, and the AC benches' operating
point against the running stage's in runs/ac_operating_point.md.

## Using it

    make demo     # the 32-point ramp at tt, and doc/ramp_tt.png (residue against input)
    make test     # the measurement tests, then signoff run on every configuration in signoff/
    make pytest   # the measurement tests alone, in under a minute

Each of them first installs the Python packages that the project imports (requirements.txt: pytest,
matplotlib and klayout) with pip, so these commands are the whole set-up on a machine that has the tools
below.

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45, Icarus
Verilog and the sky130A kit under $PDK_ROOT. signoff runs every bench at the four locked corners with a
fixed-seed mismatch run where a row asks for one, and judges each figure against the specification. Only a
run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
the list of open items, signoff/pending, which CI prints. `.ci/run` checks that the tools are there,
installs the same packages and calls `make test`.

The flow bench also needs Yosys, OpenROAD and KLayout, and the stock OpenROAD-flow-scripts in
$FLOW_HOME. .ci/run stops at once if a tool is missing.

Other targets:

| target | what it does |
|---|---|
| `make gds` | draws the OTA into build/gds/ota.gds (the klayout.db of $PYTHON_EXE where it is set, else of python3) |
| `make extracted` | extracts the OTA (`signoff extract`) and merges its parallel fingers into build/extracted/ota_merged.spice, the netlist that the stage's benches simulate |
| `make layout-plot` | renders doc/ota_layout.png |
| `make parasitics` | extracts the OTA and writes the capacitance of both halves of each pair into runs/ota_parasitics.md |
| `make datasheet` | writes doc/datasheet.md and its curves from a whole signoff run (BUILD, default build/signoff) |
| `make linearity` | runs the model over 4096 points with each corner's parameters from the same run, into runs/linearity.md |
| `make flow` | takes the sequencer through the stock OpenROAD flow into build/flow |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges (outside CI, about 3 minutes on 3 cores) |
| `make cm-hold` | measures the CMFB hold offsets on the extracted stage at every corner and writes benches/cm_hold.inc, which every AC bench uses (runs/ac_operating_point.md) |

## The model

rtl/mdac_model.sv has the stage's pins, with the analog ones as real values. It samples the input (or
the pads in test mode) when P1E falls, compares it with the comparator's threshold, and registers the
decision (or FVAL while FORCE is high) at P2's rising edge. During P2 the differential output settles
with one pole towards

    VOUT = 1.9 VIN / (1 + 1 / (A beta)) -/+ S / 2,   beta = Cf / (Cs1 + Cs2 + Cf + Cx)

where A is the OTA's DC gain, S the DAC step and Cx the estimated 0.18 pF on the top plates. Its four
parameters are the OTA gain, the settling time constant, the comparator threshold and the DAC step.

The model bench (benches/model.py) finds them at its own corner from block runs on the stage with the OTA
extracted: the gain from the gain bench's AC run, the time constant from one full-scale step (a fit of
the error between 20 mV and 0.2 mV, as in the settle bench), the threshold from the comparator bench
without mismatch, and the DAC step from two conversions 1 mV either side of that threshold. It then runs
the stage on 32 points from 16 mV to 490 mV either side of the threshold, runs the model in Icarus on the
same inputs, and prints the largest difference between the stage's own output and the model's at the next
stage's sampling instant. The model's settling starts at P2's rising edge, so it leaves out the slewing at
the start of the phase and is optimistic about the settling error where that matters.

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

The sequencer mdac_seq is clocked by P1 (clk) and drives FORCE (forced) and FVAL (fval); win[1:0] tells
the tester which conversions to read (01 forced low, 10 forced high, 00 discard). Its reset rst_n is
asynchronous and must be released while TEST is low. The test-mode procedure is in doc/datasheet.md.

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

The OTA is one cell, 97.8 x 376.0 um, drawn by layout/ota.py from the kit's layers and rules with its
own generator of transistor and resistor rows (layout/devices.py). Device sizes sit in tables at the top
of the script, in the schematic's order (total W, L and fingers for the transistors, W and L for the
res_high_po units, the side for the MIMs), and the script stops if a row draws more or fewer fingers or
units than a table holds.

The cell is symmetric about a vertical axis. The p half of every differential pair (inp, fp, sp, outp,
and the booster, CMFB and degeneration nets ending in p or a) lies left of it and the n half is its
mirror image, and a device that serves both halves sits on the axis. An interdigitated pair has both
halves on both sides, and there the pattern itself is mirrored. Rows are stacked from the bottom edge
up, each centred on the axis, with three bands of MIMs between blocks (below):

| block | rows | guard ring |
|---|---|---|
| tail | XMT, 41 fingers of 5 um | |
| input pair | XM1 and XM2 in one diffusion, 36 fingers each in finger pairs, ABABABBAABBAABBABB on the left and its mirror with A and B swapped on the right | p+, to vss |
| booster_n | sinks with the sense tail and reference; input pair (ABBA) between the two sense devices; PMOS sources and cascodes | p+, to vss |
| folding resistors | XRFP1 to XRFP5 left, XRFN1 to XRFN5 right, a dummy unit at each end | |
| folding sources | two rows of islands A B B A, 13 fingers an island below and 12 above, A being XMFP | |
| PMOS cascodes | islands A B B A of 14 fingers, XMCP outside in an n-well each on fp, XMCN in the middle in one n-well on fn | |
| NMOS cascodes | islands A B B A of 9 fingers, XMNP outside | |
| booster_p | sinks and NMOS cascodes; input pair (ABBA) in an n-well on its tail, the sense pair in n-wells on theirs, the reference in a row of its own on the axis; PMOS tails and loads | p+, to vss |
| bottom sources | XMBP and XMBN as islands A B B A of 7 fingers; XMKP and XMKN the same in a second row | |
| bottom resistors | XRBP, XRKP left and XRKN, XRBN right, two units each, a dummy unit at each end | |
| CMFB | NMOS and PMOS switch rows | p+, on a line of its own |

The input pair shares one source, so its fingers are interleaved in one diffusion. With 18 finger pairs a
side no nine-and-nine split balances, so each half holds eight pairs of one device and ten of the other,
placed so that both centroids lie on the axis (tests/test_layout.py reads them from the drawn cell). The folding sources, the bottom sources and both cascode pairs have no terminal in
common (the degeneration gives each source its own net), so they are interdigitated as islands, each a
diffusion of its own: A B B A, with the right pair the mirror image of the left, puts both centroids on
the axis. For the PMOS cascodes the islands are also their wells, each tied to its own source. The
booster input pairs, two finger pairs a device, are ABBA, with both centroids on the axis.

Every matched diffusion ends in a dummy finger: the input pair, every island of the folding sources,
the bottom sources and both cascode pairs, and the input and sense pairs of both boosters. A dummy's gate
and both sides are on one net, the net at that end of the diffusion (a source, a supply or, for an island
with an odd number of fingers, the drain), because signoff's LVS drops only a device whose drain, gate
and source are one net. A dummy's gate goes to a pad of its own below the diffusion, or above it where
the neighbouring finger's gate goes down. The resistor rows end in a dummy unit each side, its two heads joined over its
body and tied to the row's supply (vdd for the folding resistors, vss for the bottom ones), which LVS
drops as shorted. The p+ poly resistors are drawn as Magic reads them: the poly resistor marker (66/13)
spans the body at the schematic's length, with one row of 0.19 x 2 um contact slots in each 2.08 um head.

Each row carries a metal2 track across its diffusion for every source and drain net, and one along each
poly gate bar. Where each half of a row holds one net of a pair, both share the track, one half each.
Between rows the nets run on vertical metal3 columns at fixed slots either side of the axis (the p net
left, the n net at the mirror position, any other net at both). The columns start 21 um from the axis,
so that the MIMs' bottom plates, which are metal3, fit in a 39 um spine between them. No MIM stands over
a row. The larger units fill bands of their own in the stack, with nothing under them, and the CMFB's
small units stand beside its switch rows, within the height of its guard ring:

| MIMs | placed |
|---|---|
| booster_n's XCCA (left) and XCCB (right), 16 x 16 um | a band between booster_n and the folding resistors |
| XCLP and XCLN above it, 39 x 39 um, on the axis | a band between the NMOS cascodes and booster_p |
| booster_p's XCCA and XCCB, 10 x 10 um | a band between booster_p and the bottom sources |
| the CMFB's Cc (XCCP1 and XCCP2 left, XCCN1 and XCCN2 right) and switched capacitors (XCSP, XCSN) | beside the CMFB's switch rows, 1 um outside the ring |

Each plate reaches its column through a metal4 link, the top plate from its top edge and the bottom plate
from a tab below the unit. The load capacitors sit where the outp and outn columns run anyway, so that
both columns stay the same length.

The kit's periphery rule capm.10 says that capm must not straddle nwell, diff, tap, poly, li1 or met1.
The kit's full KLayout deck checks it, but the deck that signoff runs (the kit's manufacturing rules)
and Magic's rules do not, so signoff's DRC passes a MIM drawn over a row. We check it ourselves in
tests/test_layout.py, which runs the rule's six expressions (capm.and(layer).edges.not(capm.edges))
with klayout.db on the drawn cell and fails on any edge found. A copy of the script with XCLP drawn back
over the cascode rows must fail it.

The cell carries the kit's fill-block (waffle drop) layers, so that chip-level fill stays out from under
its MIMs and off its matched rows: diff 22/24, poly 33/24, met1 62/24, met2 105/52, met3 107/24 and met4
112/4. The diff, poly, met1 and met2 blocks lie under every MIM unit's bottom plate, the met3 block covers
the MIM bands, the met3 and met4 blocks cover the spine over every matched row, and the met1 and met2
blocks cover the resistor bodies. Magic reads a block as an obstruction on its own layer, so each block
stays the metal spacing clear of its own layer's shapes (a gap too narrow for a fill shape), and the diff
and poly blocks leave out every diffusion, tap and poly shape. With the blocks, the extracted capacitance
of a net moves by 0.95 % at most (sensep and sensen alike). The capm.10 check reads li and met1 on every
datatype but 5 and 44, as the kit's full deck does, and the kit's fill layers (23/28, 28/28, 56/28 and
36/28) as well. A copy of the script with fill drawn under XCLP must fail it, and a second test finds any
place under a MIM, over a matched row or over a resistor body where a kit fill shape would still fit.

Whoever places the OTA must run chip-level fill so that it honours these layers. The kit has no li block
layer, and Magic does not turn these layers into its fillblock type when it reads GDS, so the chip's .mag
must carry Magic's fillblock over the OTA's outline, or li fill lands under the MIMs. Metal1 and metal2
over the transistor rows and metal4 over the MIM bands are not blocked (blocking them moved some nets by
up to 12 %), so fine fill can still reach small gaps there. The blocked area holds little fill, and the
surrounding fill must reach the kit's density windows on its own. The cell's own density has not been
measured, and Magic's fill generator has not been run on it.

The routes of a pair's two halves differ in three places. Under the input pair inp (top bar left,
bottom bar right) and inn cross over, inp in metal2 and inn in metal3. In both cascode rows each gate net
takes the top bar on its own half and the bottom bar on the other. Each bar's track runs from the row's end
to 0.2 um from the axis. In the spine the net of the bottom right bar climbs on metal3 0.4 um from the axis
to its top bar on the left, and the other net climbs 1.2 um out and crosses over it on metal4, so both
gates see the rows above and below alike. The booster input pairs still send one gate up and the other
down. The extracted capacitance of every pair is in runs/ota_parasitics.md (`make parasitics` on commit
e3c972c, extracted), and `make parasitics` fails when a pair differs by more than 2 %. Every pair matches
within 1.4 %: the folding nodes differ most (+1.38 %), the summing nodes by 0.05 %, and the cascode gates
by 0.08 % (pgp/pgn) and 0.72 % (ngp/ngn).

Pins sit on the cell's edges in pairs. The strap pins have metal4 pads of 1.6 um or more, with room for a
via4:

| edge | pins |
|---|---|
| bottom | inp (left), inn (right); nbias, pbias, pfold, pcas, vrp |
| top | outp and sensep (left), outn and sensen (right), strap pads; vdd, vss, nbot, vcmo, c1, c1b, c2, c2b, ncas, vrn |
| left | bnp and pgp in booster_n's band, bpp and ngp in booster_p's band, strap pads |
| right | bnn and pgn, bpn and ngn, strap pads |

Each local loop of the OTA is left open inside the cell and closed one level up, in mdac_core, so that
the stability benches can break it with probes on the extracted netlist. Whoever places the OTA must
therefore close six straps, each between two neighbouring pads (2.5 um apart on the top edge, 2.8 um on
the side edges):

| OTA side | closed to | loop |
|---|---|---|
| outp, outn (drains) | sensep, sensen (CMFB sensing) | output common mode |
| bnp, bnn (booster_n outputs) | pgp, pgn (PMOS cascode gates) | booster_n |
| bpp, bpn (booster_p outputs) | ngp, ngn (NMOS cascode gates) | booster_p |

The cell's LVS cannot see a swapped strap, because the straps are not in it. A swapped booster strap
turns the booster's loop positive, so keep each pair on its own side. In the stage such a swap latches the
output at -1.1 V or beyond and fails the settling row, while the AC benches, which close their own
straps, read a normal gain (runs/booster_strap_swap.md, one run at tt, on the previous drawing).

Every net that carries 100 uA or more runs on 2 um metal2 tracks and 2 um metal3 columns, with 5 x 5 via2
arrays where they meet and six via1 from each of its stripes to each of its tracks. The kit's limits are
given at 90 C only. For 125 C we take a quarter of them (Black's equation with an activation energy of
0.9 eV gives 0.28), that is 0.7 mA/um on metal2, 1.7 mA/um on metal3, 0.07 mA a via1 and 0.12 mA a via2:

| net | current (design) | narrowest strap, its limit at 125 C | via2 array, its limit at 125 C |
|---|---|---|---|
| vdd, vss | about 1.15 mA, the whole OTA (a design figure) | 2 um metal2, 1.4 mA | 25 cuts, 3 mA |
| fp, fn, xcore.rp, xcore.rn | 500 uA | 2 um metal2, 1.4 mA | 25 cuts, 3 mA |
| xcore.tail | 410 uA | 2 um metal2, 1.4 mA | 25 cuts, 3 mA |
| outp, outn, sp, sn | about 295 uA | 2 um metal2, 1.4 mA | 25 cuts, 3 mA |
| xcore.dbp, dkp, dbn, dkn | 140 uA | 2 um metal2, 1.4 mA | 25 cuts, 3 mA |

A resistor unit carries 100 uA (folding) or 70 uA (bottom), and each head reaches its track through 36
via1. The stripe with the most current, an NMOS cascode's drain, carries about 33 uA against 0.42 mA for
its six via1. The taps carry no current: every source goes to its track, and the taps only tie the substrate
and the wells. Each tap joins its body's track at both ends of the row where the row has one, and the
supply taps reach their columns as well. In a ringed block the substrate taps join the ring, and the
CMFB's ring and taps go to the vss pin on their own column, apart from the ring of the input pair.

tests/test_layout.py draws the cell, reads every diffusion back from the GDS with the nets of its gates
(KLayout's connectivity and the cell's labels), and fails where a finger of a matched device ends a
diffusion. A copy of the script without the input pair's dummies must fail it. It also reads the order
of the cascode islands and fails unless both pairs are A B B A with their centroids on the axis.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file: ota (with ota_core, booster_p, booster_n, cmfb), bias, comp, dacctl, capdac, tgate, testmux, the stage's switches, and mdac_stage, which wires them |
| layout/ | the OTA's layout script and its device generator |
| rtl/ | mdac_seq.sv, the test-mode sequencer, and mdac_model.sv, the stage's real-number model |
| flow/ | the sequencer's configuration and constraints for the stock OpenROAD flow |
| scripts/ | the datasheet's generator, its plots, the model's linearity record and the OTA's pair capacitance table |
| benches/ | ngspice decks of the rows, block benches under benches/block/, the command benches (model, logic, flow, teststep, startup) and the logic testbenches under benches/logic/ |
| measure/ | the measurements that read the benches' waveforms (settling error, two-probe loop gain, ramp, DAC step, start-up, CMBIAS) |
| tests/ | their tests; tests/cases holds the inputs written here, tests/faults the planted faults |
| signoff/ | the configurations of the stage and of the drawn OTA, the locked limits and the open items |
| doc/ | design review, design failures, plots |
| runs/ | records of runs outside CI |
