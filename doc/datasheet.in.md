# majorstage-mdac datasheet

majorstage-mdac is the first residue stage of a 12-bit, 10 MS/s pipelined ADC on SKY130. It samples a
differential input, makes a one-bit decision against zero and amplifies the residue by 1.9 in a 45 ns
amplify phase:

    VOUT = 1.9 VIN - 0.475 V   when D = 1 (VIN above the threshold)
    VOUT = 1.9 VIN + 0.475 V   when D = 0

with VREF = REFP - REFN = 0.5 V. The stage gain of 1.9 leaves a redundancy that the following digital
calibration uses, so a comparator error of up to 12 mV costs nothing as long as the residue stays inside
+/-VREF. The calibration needs the stage's DAC step S1 - S2 (nominally 0.95 V), which a production tester
reads in test mode.

Each side has two sampling capacitors of 0.95 pF (19 units of 50 fF cap_mim_m3_1) and a feedback
capacitor of 1 pF (20 units). The amplifier is a fully differential folded cascode with an NMOS input
pair, whose NMOS cascodes are boosted by a PMOS-input amplifier and whose PMOS cascodes by an
NMOS-input amplifier, with a switched-capacitor common-mode feedback. The comparator is a PMOS preamplifier
and a latch. Everything is hand-written SPICE on nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, and
the OTA with its boosters and CMFB is drawn.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VINP, VINN | in | differential input, 0.15 to 0.65 V a side around 0.4 V |
| PADP, PADN | in | test-mode inputs, sampled instead of VINP and VINN while TEST is high |
| TEST | in | test mode, asynchronous to the clocks |
| REFP, REFN | in | references, 0.65 V and 0.15 V |
| IBIAS | in | 20 uA bias current into the stage |
| CMBIAS | inout | tap of the common-mode chain, left open in normal use; a tester may drive it to move VCMO |
| P1, P1E, P2 | in | sampling clock, early sampling clock, amplify clock |
| FORCE, FVAL | in | forced decision from the sequencer (FORCE high: D = FVAL) |
| VOUTP, VOUTN | out | residue around VCMO (0.65 V), for 1 pF of next-stage sampling capacitance a side |
| DOUT | out | the decision used in the conversion, held for the whole conversion |

The test-mode sequencer mdac_seq (rtl/mdac_seq.sv) is a separate logic block clocked by P1:

| port | direction | function |
|---|---|---|
| clk | in | P1 |
| rst_n | in | asynchronous reset, low active, to be released while TEST is low |
| test | in | TEST, synchronised by one flop |
| forced, fval | out | to FORCE and FVAL |
| win[1:0] | out | which conversion to read: 01 forced low, 10 forced high, 00 discard |

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 125 C |
| conversion rate | 10 MS/s, 100 ns a conversion |
| input and reference common mode | 0.4 V |
| output common mode (VCMO) | 0.65 V |
| bias current | 20 uA |
| load | 1 pF a side, the next stage's sampling capacitors |

The figures below were simulated at four corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C, high R and C),
ss_cold (1.62 V, -40 C, high R and C) and ff_cold (1.98 V, -40 C, low R and C).

## Timing of a conversion

| event | time in the conversion |
|---|---|
| P2 high, amplify | 0 to 45 ns |
| next stage samples the output | before 45 ns (44.5 ns in the benches) |
| P1 high, sample; the outputs are shorted while P2 is low | 47.5 to 97.5 ns |
| P1E falls, the sampling instant | 97.0 ns |
| comparator strobe | 0.2 ns or more after P1E falls |
| decision (or FVAL while FORCE is high) captured, references switched | P2 rising, 100 ns |

The clocks are non-overlapping with 2.5 ns gaps, and P1E must fall before P1. DOUT changes at P2's rising
edge and names the reference used in that amplify phase.

## Test mode

The tester measures S1 - S2 as follows.

1. Keep the clocks running and hold PADP and PADN at a fixed level, for example both at 0.4 V.
2. Raise TEST. The stage then samples the pads. The sequencer synchronises TEST at the next P1 edge and
   from the edge after that forces the decision low for four conversions, then high for four, and so on.
3. Read the residue of every conversion whose win is 01 (S1) or 10 (S2), and ignore those marked 00. The
   first conversion of every run and the first after each change of level are marked 00. win changes
   just after a P1 edge and applies to the amplify phase that starts at the next P2 edge.
4. S1 - S2 is the mean of the 01 residues minus the mean of the 10 residues.
5. Drop TEST to return to normal conversions. The sequencer's outputs fall at the first P1 edge after
   TEST falls, and the conversion in which TEST changed should be discarded.

In a noiseless transient, S1 - S2 from test mode lies within 0.25 mV of the step that two normal
conversions 1 mV either side of the threshold give (row dac_step_agreement below). ngspice's devices are
silent in a transient, so that figure has no noise in it. With the noise bench's estimate of the
input-referred noise, each read carries 1.9 times that noise at the output, and one sequencer run of three
reads a level gives S1 - S2 a spread of 1.9 x sqrt(2/3) times the input-referred noise. That is 0.56 mV at
3 sigma at tt (119.9 uV) and 0.60 mV at ss_hot (128.2 uV), from the noise bench of the CI run below with
the OTA extracted (method in runs/noise.md). To hold the step within 0.25 mV at 3 sigma, a tester averages
five runs at tt and six at ss_hot, if the runs are independent.

## Results

<!-- results -->

The sources are: "extracted OTA, rest schematic" for stage benches that simulate the drawn OTA's extracted
netlist (capacitance only) with the other blocks on the schematic; "comparator alone, schematic" and
"dacctl alone, schematic" for benches without the OTA; "model vs transistors" for the model bench, which
compares rtl/mdac_model.sv with the stage; "RTL in Icarus" for the sequencer's bench and reset test;
"routed sequencer" for the stock OpenROAD flow on sky130hd.

The noise figure is an estimate from two .noise runs, one of the amplify-phase circuit and one of the
sampling network, because ngspice has no periodic noise analysis and its devices are silent in transient.
The sampling phase is never counted below its network's equipartition floor kT(Cs + Cf + Cp)/Cs^2, and
each conducting switch of the amplify phase is scaled to 4kT/R, because the kit's models give a switch at
Vds = 0 less thermal noise than that (runs/noise.md). Both stretch rows (90 dB of gain and 150 uV of noise)
are met at the four corners. The gain row is also met at the five crossings of the ranges that those
corners leave out (runs/crossings.md, 94.0 dB at worst at ff, 1.62 V, 125 C), and the row
ota_dc_gain_fast_hot_low holds the stage's gain bench to 90 dB at that crossing; the noise was not run at
the crossings. The row overrange_mismatch is missed: a conversion forced to the wrong decision
at 12 mV, the comparator's limit, leaves 2.2 mV of Vref for the stage's output offset, which the OTA's
untrimmed input offset exceeds in some mismatch samples. It stands in the list of open items with its
best figure. The capacitor array, bias block, switches, comparator and dacctl are not drawn, and no
mismatch run was made of the CM loop, the boosters' loops, start-up or the CMBIAS rows.

## Curves

The curves come from the same CI run as the table.

Residue and its error against input at tt (ramp bench, OTA extracted). The stage's own output at the
next stage's sampling instant is within 0.1 mV of the ideal lines. The value held behind the bench's
next-stage switch carries that switch's charge injection.

![Residue against input at tt](ramp_tt.png)

A full-scale residue step at tt and at the slowest corner (settle bench, OTA extracted).

![Settling of a full-scale step](settle_step.png)

Main loop gain and phase at tt, with the amplify-phase load (loop bench, OTA extracted).

![Main loop gain at tt](loop_gain.png)

Comparator thresholds of the 30 mismatch samples at each corner (comp bench, schematic).

![Comparator thresholds of the mismatch samples](comp_thresholds.png)

The drawn OTA, 97.8 x 376.0 um (layout/ota.py).

![OTA layout](ota_layout.png)
