# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix. All come from
schematic runs with `signoff sim` at tt unless a corner is named: the stage benches named in the entry,
the block benches under benches/block/ (OTA, boosters, CMFB, bias), benches/comp.sp and
benches/dacctl.sp, and benches/tgsweep.sp (switches).

## Stage

### First conversions corrupted by a collapsed VCMI
The stage benches first started with P1 low, so the top plates X floated in the operating point and
settled at 0.91 V. When sw_top closed at 47.5 ns it shared their 6 pF with the 2 pF on VCMI, which
fell from 1.27 V to 0.82 V and took about 200 ns to recover on the chain's 20 uA. VCMO, filtered from
the same chain, dipped by 97 mV, and the first residues were wrong by several mV (cmshift, settle).
Every stage bench now starts in the sampling phase, so the operating point puts X at VCMI. VCMO then
moves by 1.6 mV over five conversions. VCMI's weak drive still matters for the start-up row.

### Sequencer counted two conversions for each P1 edge
In the teststep bench the sequencer changed FVAL every two conversions instead of four. The input
bridge had a band between 0.4 and 0.6 VDD, and with the bench's fine time step the clock spent a step
inside it, so Icarus saw 0 to x and x to 1, two rising edges. The bridge now has one threshold at
VDD/2.

### Sequencer lost after a second analysis
d_cosim takes part in one analysis only: after a reset or a second tran, the co-simulator reports no
ports and ngspice hangs. The teststep bench therefore ran its threshold search (a bisection that reset
between steps) as a deck of its own without the sequencer, and the conversions with the sequencer as a
second deck, both from benches/teststep.py. The search now runs in one transient, still in its own deck.

### Threshold search one step off at ss_cold
The teststep bench's search in one transient first ran its -6 mV end check first, so its first trial
followed a decision of 1, and at ss_cold it found the threshold one step (0.094 mV) below the reset
bisection (OTA extracted, while commit 4962bbb was made). The stage leans about 80 uV towards its previous decision there (+0.051 mV after a 0, -0.031 mV
after a 1). The bisection started every step from the operating point with DOUT low, so the deck now runs
the +6 mV check first, and all four corners agree with the bisection. The cause of the lean was not
looked for.

### Sequencer forced one conversion after TEST fell
The logic bench (benches/logic/seq_tb.sv around the model) found FORCE still high, with a window marked,
in the first conversion after TEST fell: 4 of its test-low checks and 1 straddle check failed. test
passes one synchronising flop, and the state registers took their next value from the old test_sync, so
they fell one P1 edge after it. In that conversion the testmux already passes VINP and VINN, so a
normal conversion would have had its decision forced. The outputs are now the state registers masked by
test_sync, and the bench counts no failure.

### Reset test blind with P1 running
Icarus treats an unknown `if` condition as false, so with P1 running before reset, the clock edges
cleared a register that the reset had left out, and the reset test saw no X. The reset test also runs
with P1 stopped during reset, where a register left out of reset does show. On copies of the sequencer
before the fix above, leaving fval, forced or win out of reset gave 4, 4 and 8 unknown output bits. Since
the fix, test_sync masks every output, so a copy must leave both fval_q and test_sync out to show an X
(4 bits, tests/test_logic.py).

## OTA, boosters, CMFB and bias

### Output common mode collapsed to 0.04 V in the first operating point
The bench-only DC path on the CMFB control node was 1e12 ohm, weaker than the leakage of the off
precharge switches, so ctl sat far from where the switched capacitors hold it. The block benches use
1e6 ohm (AC) and 1e7 ohm (transient); the stage benches use 1e9 ohm, with the same level.

### Booster common-mode loops ran out of range
With a sense pair of 2.5 uA a side the folding nodes sat 130 mV below VRP and the NMOS cascode sources
70 mV below VRN. The L 1 booster sources ran at 0.28 V against 1.17 V in their diode and lost about 8 %,
and the L 0.15 sense devices added a DIBL offset. The sense pairs now carry half of each booster's
folding current at L 0.5 (booster_n) and L 0.25 (booster_p); both loops hold within about 20 mV.

### VCMI came out at 1.38 V
The upper chain diode (W 40, L 0.5) had 0.73 V across it with body effect. It is now W 100, L 0.15 in
weak inversion (1.28 V at tt). VCMI still spreads from 1.21 V (ss_hot) to 1.43 V (ss_cold).

### booster_n loop unstable (-4 deg at 560 MHz)
Its only load was the PMOS cascode gate, about 60 fF, which put its unity-gain frequency beyond the
folding-node pole. A 125 fF MIM at each output brings it to 160 MHz with 70 deg.

### DC gain 82.5 dB
The folding node was loaded by the input pair's ro (L 0.15) and by folding sources at only 0.17 V of
Vds. The input pair is now L 0.25 and VRP sits about 0.2 V below VDD: 89 dB.

### Settling tail of 0.12 mV at ss_cold
The CMFB's P2 switches sit where neither device of a TG conducts well at ss_cold, so the switched
capacitors followed the outputs with a time constant near 100 ns and the common-mode drift leaked into
the differential output. The P2 switches are now 2/4 um and the switched capacitors 25 fF: 0.037 mV.

### Tail current 5 % high
The tail had 12.5 um fingers against the 5 um nbias diode. It now uses 5 um fingers.

### pcas at 0.08 V at ss_cold
The booster_n cascode bias diode (L 0.5) needed 1.2 V of Vsg, which put its sink into triode. The diode
and the cascodes it copies are now L 0.25 (pcas 0.18 V at ss_cold). L 0.15 had cost 7 dB of gain at
ff_cold.

### Longer booster_n sinks broke the mirror
L 2 sinks moved their current away from the L 1 nbias diode, the CM loop saturated and the folding
nodes fell to 1.1 V. Reverted to L 1.

### Output CM 56 mV below VCMO at ss_cold
The CMFB's precharge switches were 0.5/1 um. At ss_cold VCMO (0.70 V) and nbot (0.76 V) sit where such
gates barely conduct, so the switched caps never charged to VCMO - nbot, and the running stage held its
output CM 56 mV below VCMO (startup and cmbias benches, whole stage without a servo). The CMBIAS override
then moved the output CM 11 mV more than the pin (row cmbias_follow missed). Doubling the switched caps
made it worse (-78 mV), which ruled out charge injection as the main cause. The precharge switches are now
2/4 um like the P2 switches: the output CM sits 22 mV below VCMO at ss_cold (cm_hold, OTA extracted) and
the follow error is -4.5 mV.

The entries below come from the redesign for noise (runs/noise.md), on the schematic with `signoff sim
--schematic`.

### A larger input pair raised the total noise
At four times the gate area (160/0.5 um against 80/0.25 um) the pair's flicker noise at the output fell
from 88 to 56 uV, but its 0.36 pF of gate at each top plate lowered the feedback factor, and with the
old sources the amplify phase rose from 315 to 322 uV at the output. The pair grew only after the
sources had been degenerated. It stays at L 0.25 (360/0.25 um now): for the same gate capacitance,
L 0.18 gives about 10 % less flicker noise but half the output resistance at the folding node.

### Degenerated sources left in triode
The first degenerated core put 0.1 V across each resistor and left the folding sources 0.13 V and the
bottom sources 0.08 V of Vds, with gm/gds of 7.5 and 2.7. The gain did not rise, and booster_n's noise
grew with its own gm: a current into booster_n's folding node reached the output through 1.13 kohm,
against 0.99 kohm from the main folding node itself. The booster holds the main folding node at its
input, so its noise current moves that node by the current over the booster's gm, and a low folding-node
impedance turns that into output current. VRP now sits 0.27 V below VDD and VRN at 0.22 V, with 89 and
85 mV across the resistors: the folding node is 4.9 kohm and the gain 95 dB at tt.

### booster_p held the cascode sources off VRN
With booster_p's sinks raised to 30 uA, a 30 uA sense tail held the NMOS cascode sources 31 mV under
VRN, and 40 uA held them 17 mV over it (the L 0.25 sense devices see unequal drain voltages). The tail
is 40 uA and VRN 6 % lower, so the sources sit at 0.27 V at ss_hot, where the NMOS cascodes must stay
saturated at 0.41 V out.

### Quieter sense devices cost booster_n its gain
booster_n's sense devices take the booster's inputs on their gates, so they add to its gm. At 2/1 um
(against 4/0.5 um) its crossover fell from 91 to 78 MHz at tt, the OTA's gain from 95.3 to 93.4 dB,
and the boosters' share of the noise at ss_hot rose from 10 to 15 %. Reverted.

### cmbias_follow missed at ss_cold (-5.6 mV)
The degenerated bottom sources raised nbot, and with it ctl, from 0.76 to 0.83 V at ss_cold, where the
2/4 um switches on the switched capacitors' top plates barely conduct. The CMFB then took more than the
bench's 25 conversions to follow a driven CMBIAS, and the output CM moved 5.6 mV less than the pin
(cmbias bench, whole stage, schematic). Those four switches are 6/12 um now: -3.2 mV (4/8 um gave -4.1).
Widening only the two precharge switches was worse (-6.1 mV), and it put the running stage's output CM
64 mV above VCMO at ff_cold (cm_hold), presumably because the two switches on each top plate then
inject unequal charge.

### vcmo_hold missed (5.05 mV) and an output CM 340 mV low under mismatch
With the fixed and CMFB halves of the bottom sources on one resistor per side, cutting the CMFB half
lowered the resistor's drop and raised the fixed half's current, so the CMFB had about half its range.
In one cmshift mismatch sample the folding sources came out 8 % low (their 10 uA reference 8.6 % low),
the CMFB half fell to 6 uA and the output CM settled 340 mV below VCMO over 30 conversions. In the
five-conversion row, VCMO moved 5.05 mV in another sample. Each half now has its own two resistor
units, and VCMO has 2 pF instead of 1 pF: the output CM stays within 83 mV of VCMO in the five
samples and VCMO moves 3.1 mV at most.

### vcmo_hold missed again on the extracted OTA (7.3 mV)
On the redrawn OTA's extraction (cmshift at tt, commit 890f5bc), VCMO moved up to 7.3 mV in the
five-conversion mismatch row, against 3.1 mV on the schematic. Each P1 returns the CMFB's switched capacitors to VCMO from the outputs, and
their bottom plates carry about 25 fF of extracted wiring beside the 23 fF unit. While the CMFB trims
out a sample's common-mode current error, the output CM sits up to 0.1 V from VCMO, and each refill
steps VCMO by roughly 2 x 50 fF x 0.1 V over its decoupling. Halving the filter resistor alone changed
little (4.3 to 4.2 mV with 4 pF), because the step is set by the capacitance. VCMO now has 6 pF behind
a third of the former resistor, the same 0.24 us: 3.1 mV at most in the five samples (cmshift, tt,
OTA extracted), and 3.6 mV in the CI run of d29cb16 after the CMFB switches below were widened.

### cmbias_follow missed at ss_cold on the extracted OTA (-7.2 mV)
In the fresh-clone CI run of commit 9775eaa, the output CM followed CMBIAS driven 50 mV up by only
41.4 mV at ss_cold, against 45.2 mV on the schematic of the same commit. The offset of the output CM
from VCMO moved with VCMO's level (33.1, 26.0 and 31.2 mV open, up and down). Seven variants of the
CMFB were run once each with the cmbias bench at ss_cold, on that commit's merged extraction edited by
hand and the schematic to match. They point to the conduction of the switches between the small
capacitors' bottom plates and VCMO or the outputs, rather than to their charge injection: halving those
switches gave -13.3 mV, doubling the small capacitors -10.2 mV and both together -13.7 mV, doubling the
top-plate switches -6.9 mV, 3/6 um bottom-plate switches -4.8 mV, 4/8 um -3.6 mV, and 4/8 um with
doubled top-plate switches -3.5 mV. Those four bottom-plate switch pairs are 4/8 um now (-3.6 mV at
ss_cold in the CI run of d29cb16).

### Sampling noise below its own floor
The noise bench first took the sampling phase from .noise of the switches as the kit models them. At
Vds = 0 the kit's MOS models give a conducting switch less thermal noise than 4kT gds: one switch onto
10 pF integrates to 0.85 (pfet 36/0.15) and 0.78 (nfet 18/0.15) of kT/C in power, against 1.00 for a
plain resistor. The stage's sampling phase came out at 84.4 uV at tt, below the equipartition floor
kT(Cs + Cf + Cp)/Cs^2 of its own network (89.6 uV), which no passive network can do. The bench now takes
the passive part from that floor with the corner's unit and measured Cp, adds the active devices' share,
and scales each conducting switch of the amplify phase to 4kT/R from a copy of it at the stage's levels.
Corrected, the landed OTA read 123.4 uV at tt instead of 118.4 uV (OTA of 33a8d71 extracted, noise
bench of 9b6270c at tt).

### No room at the low end of the swing
The 85 mV bottom degeneration put the NMOS cascodes' sources at 0.27 V at ss_hot, where VCMO falls to
0.62 V. At -0.5 V differential output the low output left XMNN 3.7 mV into triode, and the OTA's gain
fell from 95.1 dB at the output CM to 84.2 dB at +/-0.6 V (schematic, from the review of the low-noise
OTA). The PMOS cascodes had 310 mV to
spare at the high output. The folding sources now drop 168 mV across their degeneration, which moves
the folding node's room to the low side, and the NMOS cascodes are 180/0.18 um for the least Vdsat. The
gain at +/-0.55 V is a row of its own (gain_swing).

### Over-range row missed on the resized OTA
With conversions forced wrong at +/-11 and +/-12 mV, overrange_mismatch put one residue outside +/-Vref
in three of six mismatch samples (up to 501.85 mV at tt, OTA extracted, CI runs of 5a58d95 and bae1075).
A wrong decision at 12 mV leaves 2.2 mV of room, and the OTA's untrimmed input offset (1.1 mV sigma)
appears 3.5 times larger at the output. Resistor units of four times the area and an input pair of twice
the area did not move the row, and the larger pair broke the 120 uV noise row. No fix yet: the row is
pending with its best figure (runs/overrange_attempt_1.md to runs/overrange_attempt_3.md), and closing it
needs the OTA's offset stored and cancelled.

### False operating point at the swing's end
With the gain bench's output split to 0.55 V at ff_cold (OTA extracted, while commit 4bac109 was made),
one operating point put VCMI at -0.43 V and
the trim path on the wrong branch. The bench's nodeset now names VCMI and VCMO (1.3 V and 0.65 V) beside
the outputs, and the bench prints no figure when its operating point is not settled or the swing is
missed.

### cmloop latched with the extracted stage's hold offsets
With the hold offsets that `make cm-hold` measured on the extracted stage, the cmloop bench at ss_cold
gave no value: its operating point in the steered gap fell back to gmin stepping and landed on a second
solution with the outputs 0.64 V above VCMO, where the loop gain is 0.003. The bench now solves such a
point again by source stepping and fails the run if it is still there (runs/ac_operating_point.md).

### Gain 88.7 dB at ff, 1.62 V, 125 C
The stretch row asks 90 dB at every corner of the specification's ranges, and CI judged it at the four
locked corners only. The crossings record had found 86.5 dB at ff, 1.62 V, 125 C with low passives on an
earlier drawing and left it there; on the drawing of bd38ae4 the gain bench gave 88.71 dB at that crossing
(89.80 dB at ss, 1.62 V, 125 C, low passives; `signoff sim` of gain on bd38ae4, OTA extracted). The PMOS
cascodes at L 0.15 um had a gm/gds of 5.3 there, so the PMOS side of the output resistance was 9.0 Mohm
against 50.7 Mohm on the NMOS side (benches/block/ota_gain_breakdown.sp on bd38ae4, schematic). At
L 0.18 um with the same width the gm/gds is 12.8 (the same bench on aa0141d, schematic) and the gain
94.1 dB there (CI run of ff8d647, OTA extracted), against 94.5 dB that gm times the two sides' output
resistance gives; the row ota_dc_gain_fast_hot_low holds it to 90 dB in CI. L 0.18 raises the cascodes'
Vth, so their gates sit about 65 mV lower (0.28 V at ss_cold, 0.19 V above booster_n's sinks' Vdsat;
operating point of the gain bench on aa0141d, schematic). The noise at tt rose from 119.0 uV (CI run of
daa6a12) to 119.9 uV (CI run of ff8d647), both OTA extracted, mostly in booster_n's devices; cascodes of
238 and 252 um left it at 119.9 uV (`signoff sim` of noise on copies of aa0141d, OTA extracted). The
planted VRP resistor at half length now leaves 85.1 dB at ss_hot (`signoff sim` of gain on a patched copy
of e3c972c, OTA extracted), above the 80 dB row that its entry names: that entry stays as a listed miss,
and a second entry holds the same patch to the 90 dB row at the crossing (78.7 dB, fault check of the CI
run of ff8d647).

## OTA layout

These come from `signoff extract signoff/ota.toml ota` and `signoff run signoff/ota.toml` while the OTA was
drawn (layout/ota.py).

### Extracted gain 82.6 dB against 89.0 dB on the schematic
Some devices were first drawn in other finger widths than the schematic's nf, for example booster_p's
sense pair in 1 um fingers against its 4 um reference. The models are binned by finger width, so
booster_p's common-mode loop put the NMOS cascode sources at 0.365 V instead of about 0.19 V. The fingers
now follow the schematic's nf, and the extracted gain is within 0.1 dB of the schematic's at tt. The
booster input pairs, drawn ABBA in two 2.5 um fingers each, now say nf=2 in the schematic too.

### nbias shorted to booster_n's outputs
A metal4 trunk crossed the top plates of booster_n's compensation MIMs, and LVS found nbias on bnp and
bnn. Trunks now avoid the capacitor blocks, and metal3 keeps 1.4 um from the MIM plates.

### Magic's LU.3 on the folding sources
The 15 um PMOS fingers of the folding sources were more than 15 um from their tap. Rows that tall get a
second tap above them.

### Dummies that LVS kept
A first dummy at the end of the input pair had its gate on vss and both sides on the tail. LVS counted
31 NMOS against the schematic's 30: signoff drops only a device whose drain, gate and source are one
net. Every dummy now has its gate on the net of both its sides.

### A shared gate bar ran across a pair's bars
In booster_p's input row the reference's gate (vrn) sat on the top bar beside sn's, and its track ran
across the row to vrn's column on the left, over the bars of sp and sn: LVS found vrn, sp and sn as one
net. A track now runs out to its columns only where no other track at its height stands in the way, the
script stops when a track reaches none, and vrn's finger goes to the bottom bar.

### inp against inn 1.9 % apart
The first mirrored cut gave inp 13.33 fF and inn 13.59 fF. The gate contacts were picked from the left
end of each bar, so the two halves had them in different places, and the crossover under the input pair
gave inn 2.6 um of metal3 over inp's 1.4 um of metal2. Contacts are now picked from the axis outwards
on both halves and the crossover is 1.7 um wide (-1.4 %). The rest came from the order of the drain
tracks: whichever of fp and fn lay next to the tail's track took more from the gates. With a tail track
on each side of the pair ([tail, fp, fn, tail]) inp and inn are within 0.2 %. The same order on the
folding and bottom sources ([vdd, fp, fn, vdd], [vss, sp, sn, vss]) took fp and fn from 2.4 % to 0.6 %.

### booster_p's outputs 2.5 % apart
The booster_p tail XMT sat at the left end of its source row, beside the drain of XMLA (bpp) only:
bpp had 1.1 fF more to the tail than bpn. XMT now sits on the axis between the two halves of the row
(0.1 %).

### Supply taps wider than the column slots
With twice the fingers on the tail and the folding sources, those rows ran past the supply columns and
the taps' via arrays were drawn outside their metal2 (KLayout's via2.4_a). A tap that a supply column
crosses now takes its vias at the crossing.

The entries below come from the redraw for the resized schematic, with the same commands and the
script's own checks.

### Resistor heads without metal1 over their outer contacts
The first resistor rows put each head's metal1 stripe from its track outwards, and the track lies over
the head, so the contacts at the head's far end had none (180 errors each of KLayout's m1.4 and Magic's
met1.4). The stripe now covers both the head and its track.

### Two via3 arrays on one column 0.15 um apart
booster_n's capacitor link and the bnp strap pad's link met on the bnp column, each with its own via3
array centred on its own box (KLayout's via3.2 at x = +/-34.2 um). A link that meets another of its net
on the same column now shares that one's vias.

### booster_n's input pair with a gate bar beside a dummy
With two finger pairs a device the booster input pairs became ABAB, so one end of the diffusion had a
finger whose gate went down next to the dummy's pad, which the row generator refuses. The mirrored
gates would also have needed a crossover. The gates now go the same way on both halves (fp up, fn down),
and a dummy takes its pad on the side away from its neighbour's bar. The cascode rows use the same rule.

### nbot lost its column
Its slot went to xcore.dbp, and the script skipped any track whose net had no column, so the only sign
was the port check (nbot had no pin). The script now stops when a net has no column.

### outp against outn 3.2 % apart
In the first cut XCLP sat over the folding sources, below where the outp column otherwise starts, and its
link pulled that column 30 um further down over the folding rows than outn's (outp 288.1 fF against
278.9 fF). Both load capacitors now sit where the output columns run anyway (289.2 fF against 286.8 fF).

### MIMs over the active rows
The first drawing placed every MIM in a 36 um spine over the transistor rows, so the capm edges crossed
nwell, diff, tap, poly, li and met1. The kit's rule capm.10 forbids that, but neither the KLayout deck
that signoff runs nor Magic's rules check it, and signoff passed the cell. A check of the six capm.10
expressions with klayout.db found 26 nwell, 136 diff, 62 tap, 881 poly, 1413 li and 1409 met1 edges
under the capacitors. The booster and load MIMs now sit in bands of their own between the blocks and
the CMFB's beside its switch rows, and tests/test_layout.py runs the check on every drawing. The cell
grew from 94.8 x 241.7 um to 94.8 x 352.2 um.

### Fill blocks that moved the matched nets
The first fill-block shapes covered metal1 and metal2 over every transistor row and metal4 over the MIM
bands. Magic reads a block as an obstruction on its own layer, and the extracted capacitance of some
nets moved by up to 12 % (extractions made while commit 241e5d2 was drawn). Those blocks are gone, and every block stays the metal spacing clear of its
own layer's shapes: no net moves by more than 0.95 % now.

### Input pair centroids 0.12 um apart
With 18 finger pairs a side, the ABBA pattern left the input pair's centroids 0.12 um apart, because no
nine-and-nine split balances. Each half now holds eight pairs of one device and ten of the other, placed
so that both centroids lie on the axis, and tests/test_layout.py reads them from the drawn cell.

### NMOS cascode gates 5.1 % apart
The A islands' gates went up and the B islands' down on both halves, so ngp and ngn saw different rows
above and below (5.1 %), and booster_p's folding nodes differed by 10.1 % (runs/ota_parasitics.md on
commit 9a1f314, extracted). Each gate net now takes the
top bar on its own half and the bottom bar on the other, with the bottom bars crossed in the spine on
metal3 and metal4: 0.72 % (ngp/ngn) and 1.36 % (the folding nodes) on commit 633a404.

## Comparator and dacctl

### Preamplifier input pair had no headroom at L 1 um
A 30/1 um pfet at 20 uA needs 1.25 V of source-gate drop at ss_cold, above the supply with the inputs at
0.4 V. The pair is short, in its own n-well tied to the tail, in weak inversion; the tail keeps about
0.2 V at ss_cold.

### Preamplifier gain of 3 with L 0.15 um
At L 0.15 the pfet's gm/gds is about 7. L 0.25 and a cross-coupled load of 0.85 times the diode width
give a gain of 10 at tt.

### Decision took 2 ns at ss_cold
With 4/0.5 latch inputs, 2/0.3 cross-coupled pairs and a NAND latch, d came 1.97 ns after the strobe at
1 mV. 6/0.3 inputs and 3/0.15 and 2/0.15 pairs bring it to 1.35 ns from dacctl's strobe.

### Half a millivolt of hysteresis
The set-reset latch hung on the latch outputs loaded them unequally, depending on the previous
decision, and moved the threshold by +/-0.46 mV. Two inverters, always in the same state at the strobe,
now sit between them: below 0.03 mV.

### Strobe margin of 0.18 ns
Two 0.5 um delay inverters let stb rise 0.18 ns after sw_top was off. They are now L 0.8 um (0.40 ns at
tt, 0.55 ns at ss_cold).

### A 30 ns conversion in the comparator bench
With every conversion of the comparator bench at 30 ns instead of 40 ns, the preamplifier was still
settling from the conversion before when the figure conversions ran: preamp_gain read up to 4.5 % low and
comp_ua 2 % high (30 samples at tt). With only the search at 30 ns the figures held, but a sample took 1
to 5 % less CPU, so the bench stays at 40 ns (runs/comp_methods.md).

### First decision still resolving at 2.8 ns
When the comparator's threshold search moved into one transient, the first conversion at zero input
without mismatch at ss_hot was still resolving 2.8 ns after P1E fell, where the new deck first read d.
It reads d where the bisection deck did, 4.9 ns after P1E falls, and again after P2, and a run whose
two reads differ prints no threshold.

## Switches

### sw_cm too resistive at ss_hot
6/1 um gave 231 ohm at ss_cold but 325 ohm at ss_hot: at 0.4 V the NMOS is mobility-limited, so hot is
worse than cold. Widened to 8 um: 243 ohm at ss_hot.

## Benches

- A TG sweep swept to `{vdd}` inside .control, where parameters are not substituted; the deck now reads
  v(vdd) from an operating point.
- `>` in a .control expression redirects output; comparisons use gt, lt and eq.
- A string test `if $x eq none` is not evaluated in .control; the comparator's mismatch check counts the
  steps that held instead, so it fails closed.
- The comparator's mismatch check was first read while the latch was still resolving; it is now the
  operating point in the sampling phase.
- The AC benches held the CMFB control node through 1 Gohm, which lost to 48 pA of junction leakage of
  the CMFB's switches at 125 C (output CM 53 mV low), and the top plates through 1 Tohm, which lost to
  the open sw_top's leakage (input CM 0.2 to 0.4 V off). Both paths are inductors now.
- A 1 GH path resonated with the node capacitance near 10 Hz, where the gain is read, and moved a
  mismatch sample's gain by 0.5 dB. The paths are 1 TH.
- With both DC paths stiff, the operating point from zero failed at ss_cold and fell back to an
  unsettled transient one. A first guess near the levels and itl1=500 avoid it, and every AC bench
  refuses an operating point whose paths have not settled.
- In the first CI run with the OTA extracted, one mismatch sample of the gain bench at ff_cold read
  47.7 dB. Its operating point had the bench's CMFB source at 2.75 V, above VDD, where it opened the
  precharge PMOS onto nbot; nbot rose to 1.82 V and raised the source further, a latch of the bench
  alone. The source is clamped to the supply now, and every sample reads 84.9 dB or more there.
- The CMBIAS bench first read the output CM after six conversions from the servo's operating point,
  which measured the CMFB still settling. It reads the 25th conversion of each level.
- `ngspice` refuses an E source whose expression is a conditional between two calls of a .func without
  arguments ('c ? f() : g()'); the same expression in a B source is accepted.
- Parallel `signoff sim` runs of one configuration share a folder unless each has its own `--out`.
- A run folder's deck rerun by hand needs the run's .spiceinit (ngbehavior=hsa among others). Without
  it, one operating point of the resized OTA put the NMOS cascode sources 43 mV lower than signoff's run,
  and the comparator bench drew another mismatch. `SPICE_USERINIT_DIR` set to the run's spice folder
  gives the same draw and behaviour.
- When testmux stopped being a listed cell (it is now included by the stage, so that signoff netlists
  tgate once), the comparator bench, which instantiates testmux, failed with an unknown subcircuit at the
  crossings (runs/crossings.md). It includes cells/testmux.spice itself now.
- The OTA's gain bench read the folding and bottom sources' gm and gds from the schematic's device names
  (@m.xdut.xcore...) to say which side limits the output resistance. On the extracted OTA those devices
  do not exist, and the errors voided the run of ota_block_dc_gain. That breakdown is now a deck of its
  own, benches/block/ota_gain_breakdown.sp, run with --schematic.
- Icarus 13 returns 1 from $isunknown on a concatenation of known bits, and a testbench that declares
  `logic rst_n = 1'b0` gives the asynchronous reset no edge. The reset test (benches/logic/reset_tb.sv)
  tests each output bit on its own with === and starts rst_n high or unknown before it falls.
- The first merge of the extracted OTA's fingers wrote each group as one device with nf and the summed
  width. The kit's models pick their bin by the instance's whole width, so fingers under 7 um moved into
  another bin: the merge test's case drew a current 4.3 % off that of its separate fingers (10 % for 5 um
  fingers at L 0.5). Merged devices carry m and mult now, and the test compares currents within 0.1 %.
- On the redrawn OTA, Magic wrote one dummy's perimeter as `ps=1.00152k`, and the finger merge refused
  the suffix, so `make extracted` stopped. scripts/merge_fingers.py reads SPICE scale factors now, with
  a test case.
- The noise bench's breakdown stopped on the resized OTA's extraction, because the res_high_po units'
  noise came under instance names that it looked for among the transistors only. It names resistors by
  their two ends now.
- ngspice's KLU solver was tried on the comparator bench to cut its CPU. Its operating point failed
  and the transient stopped with a time step too small, so the bench keeps the default solver.
- After the second resize, the fresh-clone CI run of fad68da ended in SIGNOFF FAIL because two planted
  faults no longer applied: the VRP resistor is 73 um long now, and the layout script had moved. The
  patches were made again on the current files, and the booster fault also drops booster_n's MIM band
  from the script's stack, which otherwise stops the drawing with an empty band.

## Sequencer flow

- The stock flow reads the clock period from the SDC and handed 100 to ABC, which takes picoseconds, so
  synthesis aimed at 10 GHz. flow/config.mk sets ABC_CLOCK_PERIOD_IN_PS to 100000.
- The flow's setup check first warned that test and rst_n had no input delay, which left the
  synchroniser's D input unchecked. Both inputs now have an input delay of 0 on P1 as a launching clock,
  and their max-delay bounds replace the relation to P1.
