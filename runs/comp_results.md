# Comparator and dacctl, first cut: results

These block runs used stand-ins for the stage's input network and for pbc. benches/comp.sp now drives
the comparator through the real test mux, sampling switches, capacitor array and bias block; its CI
figures are in the README. It also no longer searches by bisection with a reset a step, as these runs
did, but in one transient. The bisection deck is kept as benches/comp_bisection.sp, and
runs/comp_methods.md compares the two.

All figures come from the schematic (cells/comp.spice, cells/dacctl.spice) with the kit's device models,
junction areas on every device and the estimated wire loads in the cells and testbenches. The comparator
input network in benches/comp.sp is a stand-in (testmux path, one sw_in gate per side, two 0.95 pF MIM
capacitors per side, sw_top to a held VCMI), and the pbc bias comes from a bench diode of 4/1 um at 10 uA.

## Comparator

The preamplifier is a 160/0.25 um pfet pair in its own n-well, tied to a 24/1 um tail on pbc, with
a diode load (4/1 um) and a cross-coupled load of 0.85 times its width (3.4/1 um). A StrongARM latch
follows (6/0.3 um inputs, 3/0.15 um and 2/0.15 um cross-coupled pairs, reset while stb is low). Its
outputs go through two inverters into a NOR set-reset latch, which holds d and db through the reset
phase.

### Threshold, 30 fixed-seed mismatch samples (benches/comp.sp)

| corner | mean (mV) | sigma (mV) | \|mean\| + 3 sigma (mV) | min, max (mV) |
|---|---|---|---|---|
| tt | 0.083 | 2.109 | 6.41 | -4.52, 4.66 |
| ss_cold | 0.081 | 2.070 | 6.29 | -4.27, 4.52 |
| ss_hot | 0.075 | 2.081 | 6.32 | -4.42, 4.57 |
| ff_cold | 0.081 | 2.094 | 6.36 | -4.37, 4.61 |

The specification's limit is 12 mV. Every sample passed the bench's mismatch check. The threshold is
resolved to 0.05 mV (ten bisection steps over +/-25 mV).

### Other figures, no mismatch (benches/comp.sp, `--samples 0`)

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| threshold (mV) | 0.024 | -0.024 | 0.024 | 0.024 |
| preamplifier tail Vds (mV) | 571 | 215 | 568 | 635 |
| preamplifier gain | 10.2 | 12.0 | 9.9 | 10.5 |
| strobe to d at 1 mV (ns) | 1.01 | 1.35 | 1.03 | 1.03 |
| d valid, conversion time (ns) | 98.67 | 99.25 | 98.97 | 98.50 |
| comparator supply (uA) | 54 | 51 | 55 | 53 |
| kickback at the inputs, differential (mV) | 0.09 | 0.04 | 0.11 | 0.06 |
| kickback at the inputs, common mode (mV) | 13.4 | 9.7 | 9.8 | 13.3 |

Over the 30 samples the gain stays between 9.2 (ss_hot) and 13.3 (ss_cold), and d is valid by 99.34 ns
at worst (ss_cold). At ss_cold the tail has 215 mV against a Vdsat of 198 mV (one operating point, no
mismatch). The input capacitance is about 0.17 pF per side at tt.

A threshold of exactly zero without mismatch is not resolvable, so the first row reads one bisection
step either side of zero.

## dacctl (benches/dacctl.sp)

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| slowest 10-90 % edge at a switch gate (ps) | 147 | 187 | 173 | 136 |
| non-overlap, P1 off to P2 on (ns) | 2.31 | 2.25 | 2.29 | 2.33 |
| non-overlap, P2 off to P1 on (ns) | 1.60 | 1.21 | 1.28 | 1.85 |
| stb 50 % after sw_top fully off (ns) | 0.40 | 0.55 | 0.62 | 0.27 |
| stb 50 %, conversion time (ns) | 97.65 | 97.90 | 97.94 | 97.46 |
| complement skew, largest (ps) | 70 | 93 | 97 | 49 |
| rh after c2 (ns) | 0.60 | 0.82 | 0.88 | 0.41 |
| late-decision errors | 0 | 0 | 0 | 0 |
| largest glitch on a disabled rh or rl (mV) | 0.8 | 0.6 | 0.8 | 0.8 |
| dacctl supply (uA) | 15.9 | 13.7 | 14.5 | 17.2 |

The gates are measured behind estimated routing (50 to 100 ohm, 20 to 30 fF) on stand-in transmission
gates of 10/20 um. A switch counts as off at 10 % of VDD on its NMOS gate and 90 % on its PMOS gate. In
the late-decision run, d changes 0.5 ns after P2 rises at 200 ns and at 400 ns. D_eff and dout keep the
previous value for those conversions (dout falls at 300.3 ns and rises at 500.4 ns at tt), and rh and rl
follow dout in all seven conversions, with the mux's force and fval checked in the last two.

## Commands

    signoff sim signoff/mdac.toml comp --corner CORNER --samples 30 -j 2 --out build/comp_CORNER_30
    signoff sim signoff/mdac.toml comp --corner CORNER --samples 0 --out build/comp_CORNER_0
    signoff sim signoff/mdac.toml dacctl --corner CORNER --out build/dac_CORNER

One comparator sample takes 16 to 25 s of CPU (12 transients of 55 ns), so 30 samples took 250 to 400 s
of wall time on two cores.
