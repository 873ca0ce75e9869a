# Over-range near the decision point

With radix 1.9 the residue at the decision point is 0.475 V against Vref of 0.5 V, so the stage has 25 mV
of room there. A conversion whose decision is wrong lands at 0.475 V + 1.9 |Vin|, and the stage's output
offset adds to that. The comparator's offset (-7.0 to +5.8 mV for the mean and 3 sigma of the comp bench
at tt) decides how far from zero a decision can be wrong. The top plates are reset to VCMI, which does not
take out the OTA's own offset, so the stage's output carries it.

| input | residue, right decision | residue, wrong decision | room left with a wrong decision |
|---|---|---|---|
| +/-2 mV | 471.2 mV | 478.8 mV | 21.2 mV |
| +/-6 mV | 463.6 mV | 486.4 mV | 13.6 mV |
| +/-11 mV | 454.1 mV | 495.9 mV | 4.1 mV |

The overrange bench (benches/overrange.sp) runs the whole stage, with the OTA extracted, through a warm-up
conversion at -0.2 V and then +2, -2, +6, -6, +11 and -11 mV, so that every point follows a decision of
the other sign. measure/overrange.py reads the stage's own output 47.4 ns after each sampling instant,
when the next stage's switch opens, and prints the number of residues outside +/-Vref whatever the
decision, the largest residue, the mean output offset, the decisions that disagree with the input's sign,
and a table of the conversions. The row overrange_mismatch holds the count to 0 in each of 3 fixed-seed
mismatch samples at tt and at ss_cold.

## Results

Both runs were made on the cells and OTA layout of commit fcc0df2 with the bench and measurement as
committed with this record:

    signoff sim signoff/mdac.toml overrange --corner tt --samples 3 --out build/overrange -j 2
    signoff sim signoff/mdac.toml overrange --corner ss_cold --samples 3 --out build/overrange-ss -j 2

The row is met in every sample. Every decision is right, down to +/-2 mV, so the comparator's threshold
in these six samples lies within 2 mV of zero, and no wrong decision was exercised.

| corner, sample | output offset (mV) | largest residue (mV) | room to Vref (mV) | wrong decisions | outside +/-Vref |
|---|---|---|---|---|---|
| tt, 1 | +6.23 | 477.36 | 22.6 | 0 | 0 |
| tt, 2 | -6.47 | 477.69 | 22.3 | 0 | 0 |
| tt, 3 | +3.01 | 474.18 | 25.8 | 0 | 0 |
| ss_cold, 1 | +6.52 | 477.57 | 22.4 | 0 | 0 |
| ss_cold, 2 | -5.96 | 477.20 | 22.8 | 0 | 0 |
| ss_cold, 3 | +3.71 | 474.75 | 25.2 | 0 | 0 |

With a 6.5 mV output offset, a wrong decision at 11 mV would leave the range by 2.4 mV, while one at
6 mV would stay 7.1 mV inside. At these offsets only a comparator error of more than 11 mV takes a
residue out of range, and none of these samples comes near it.

## On the resized and redrawn OTA

The same six samples in the fresh-clone CI run of commit d29cb16, with the OTA resized for noise and
redrawn (extracted, fingers merged):

| corner, sample | output offset (mV) | largest residue (mV) | room to Vref (mV) | wrong decisions | outside +/-Vref |
|---|---|---|---|---|---|
| tt, 1 | -1.28 | 472.48 | 27.5 | 0 | 0 |
| tt, 2 | +0.47 | 471.57 | 28.4 | 0 | 0 |
| tt, 3 | -0.53 | 471.51 | 28.5 | 0 | 0 |
| ss_cold, 1 | -1.55 | 472.68 | 27.3 | 0 | 0 |
| ss_cold, 2 | +0.20 | 471.31 | 28.7 | 0 | 0 |
| ss_cold, 3 | -0.43 | 471.37 | 28.6 | 0 | 0 |

The output offset is a quarter of what it was, 1.55 mV at most, with the larger input pair (360/0.25 um
a side). The simulation does not see the diffusion-length offset that the new dummy fingers remove,
because the extracted netlist carries no SA/SB. With 1.55 mV of output offset, a wrong decision at
11 mV would stay 2.6 mV inside Vref (475 + 1.9 x 11 + 1.55 = 497.4 mV).

## Time

One sample at tt (760 ns at a 200 ps step) takes 60 s of CPU in ngspice alone. Under `signoff sim -j 2` on the shared machine the samples took 67 to 73 s
each at tt and 51 to 58 s at ss_cold, so the row adds about 6 minutes of CPU to CI.

The step was compared at tt on sample 1, running the same deck in ngspice at 100 ps and at 200 ps:

| step | CPU | largest residue | output offset | decisions | held value at -2 mV |
|---|---|---|---|---|---|
| 100 ps | 82 s | 477.3625 mV | 6.2304 mV | the same | 475.942 mV |
| 200 ps | 60 s | 477.3609 mV | 6.2291 mV | the same | 475.520 mV |

The stage's output moves by 2 uV or less. The value held behind the bench's next-stage switch moves by
0.4 mV with the switch's charge injection, as on the ramp, and judges nothing.
