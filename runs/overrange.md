# Over-range near the decision point

With radix 1.9 the residue at the decision point is 0.475 V against Vref of 0.5 V, so the stage has 25 mV
of room there. A conversion whose decision is wrong lands at 0.475 V + 1.9 |Vin|, and the stage's output
offset, DAC step and gain errors add to that. The top plates are reset to VCMI, which does not take out
the OTA's own offset, so the stage's output carries it.

How far from zero a decision can be wrong is set by the comparator. The specification allows a threshold
error of 12 mV, and a wrong decision there lands at 475 + 1.9 x 12 = 497.8 mV, which leaves 2.2 mV for
everything else. The comparator as designed does much better: its threshold lies within -5.1 / +5.1 mV
(mean -/+ 3 sigma of 30 samples at tt, on the schematic, in the CI run of 6a73456; the CI run in
runs/ci_times.md gives the current figure).

| input | residue, right decision | residue, wrong decision | room left with a wrong decision |
|---|---|---|---|
| +/-2 mV | 471.2 mV | 478.8 mV | 21.2 mV |
| +/-5.1 mV | 465.3 mV | 484.7 mV | 15.3 mV |
| +/-11 mV | 454.1 mV | 495.9 mV | 4.1 mV |
| +/-12 mV | 452.2 mV | 497.8 mV | 2.2 mV |

## The bench

The overrange bench (benches/overrange.sp) runs the whole stage, with the OTA extracted, through a warm-up
conversion at -0.2 V and then ten conversions:

| conversions | inputs | decision |
|---|---|---|
| 1 to 6 | +2, -2, +6, -6, +11, -11 mV | the comparator's |
| 7 to 10 | +11, -11, +12, -12 mV | forced against the input's sign (FORCE high, FVAL low for a positive input) |

Every point follows a decision of the other sign. With a comparator sigma of about 1.7 mV no sample
decides wrongly at 11 mV, so the forced conversions are the only ones that reach the case the row exists
for. FORCE and FVAL are driven through the bench's 50 ohm with 200 ps edges and change with the input,
20 ns into the period before the one they act on. They are captured at P2's rising edge 80 ns later, and
FORCE rises only after the last unforced conversion has been captured.

measure/overrange.py reads the stage's own output 47.4 ns after each sampling instant, when the next
stage's switch opens. It counts the residues outside +/-Vref over all ten conversions, whatever the
decision (residues_outside_vref, the figure of the row overrange_mismatch), and prints the largest residue
of the comparator's conversions (residue_peak_mv) and of the forced ones (forced_residue_peak_mv), the
mean output offset, the comparator's decisions against the input's sign, and a table of the conversions.
A forced conversion that follows its input's sign fails the run, because the forcing did not act.

## Results

On the resized OTA (commit bc0a165, extracted, with the hold offsets of fed14c4) the row is missed in
three of six samples, all of them forced conversions at +/-11 or +/-12 mV. The stage's output offset in
these samples reaches -4.32 mV, against 2.2 mV of room at 12 mV. runs/overrange_attempt_1.md has the
samples and where the offset comes from, and runs/overrange_attempt_2.md and runs/overrange_attempt_3.md
the two resizes tried against it. Sizing cannot close it, so the row is pending with its best figure
(signoff/pending).

On the OTA of 33a8d71 the same bench (commit 32f3105, with that OTA's hold offsets from make cm-hold)
gave the table below, with no residue outside. Its three samples drew output offsets within 1.4 mV, and
the OTA's input offset has about the same spread in both designs (1.11 and 1.12 mV sigma in 10 samples of
the gain bench at tt, schematic), so those three samples were the lucky ones.

    signoff sim signoff/mdac.toml overrange --corner tt,ss_hot --samples 3 -j 2 --out build/overrange2

No sample leaves +/-Vref. The room to Vref is 500 mV less the largest forced residue of the sample:

| corner, sample | output offset (mV) | +11 mV forced | -11 mV forced | +12 mV forced | -12 mV forced | room to Vref (mV) | comparator's largest (mV) | wrong decisions | outside +/-Vref |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1 | -1.28 | 494.61 | -497.17 | 496.50 | -499.07 | 0.93 | 472.47 | 0 | 0 |
| tt, 2 | +0.47 | 496.22 | -495.28 | 498.09 | -497.16 | 1.91 | 471.57 | 0 | 0 |
| tt, 3 | -0.53 | 495.15 | -496.20 | 497.04 | -498.10 | 1.91 | 471.51 | 0 | 0 |
| ss_hot, 1 | -1.38 | 494.24 | -496.92 | 496.03 | -498.82 | 1.18 | 472.26 | 0 | 0 |
| ss_hot, 2 | +0.64 | 494.75 | -493.30 | 496.31 | -495.02 | 3.69 | 470.84 | 0 | 0 |
| ss_hot, 3 | -0.64 | 494.80 | -496.01 | 496.62 | -497.92 | 2.09 | 471.37 | 0 | 0 |

The same command on the schematic's former hold offsets (the design of 33a8d71, with the bench of eed11ed,
`--out build/overrange`, -j 1) moved no residue by more than 0.05 mV.

The worst is tt sample 1, whose -12 mV forced high lands at -499.07 mV, 0.93 mV inside Vref. That is the
ideal -497.8 mV plus the sample's -1.28 mV of output offset, so the offset takes most of the 2.2 mV. At
ss_hot the same sample reads 0.25 mV less although its offset is 0.1 mV larger. The DAC step is 0.69 mV
short of 0.95 V there against 0.12 mV at tt (runs/linearity.md, CI run of 6a73456), and half of that
comes off each residue. An output offset of about 2.2 mV, in a sample whose comparator is also 12 mV off,
would take a residue out of range.

At tt the comparator's own conversions give the same output offsets as the CI run of d29cb16, which has
the same design and seeds (-1.28, +0.47 and -0.53 mV), and largest residues within 0.01 mV of its 472.48,
471.57 and 471.51 mV.

## Time

The run took 7.7 minutes of CPU for the six samples (the command's user and system time, on a machine
shared with other runs), about 77 s a sample for 1160 ns at a 200 ps step. The forced conversions add 400 ns to the
760 ns that the bench ran before.

The step was compared at tt on sample 1 of an earlier drawing of the OTA (commit fcc0df2), running the
same deck in ngspice at 100 ps and at 200 ps:

| step | CPU | largest residue | output offset | decisions | held value at -2 mV |
|---|---|---|---|---|---|
| 100 ps | 82 s | 477.3625 mV | 6.2304 mV | the same | 475.942 mV |
| 200 ps | 60 s | 477.3609 mV | 6.2291 mV | the same | 475.520 mV |

The stage's output moves by 2 uV or less. The value held behind the bench's next-stage switch moves by
0.4 mV with the switch's charge injection, as on the ramp, and judges nothing.
