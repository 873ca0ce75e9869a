Design review
=============

The plan was broken by reviewers who had only the specification, the locked limits and the plan. Each
finding below is a case worked in numbers against the plan. The plan was changed before the cells were
designed; the last column names the bench or run that shows the fix holds, and says so where that bench
does not exist yet.

First round (R, m)
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - A TG of nfet_01v8 and pfet_01v8 stops conducting between about 0.75 and 1.05 V at ss, -40 C, 1.62 V
       (9 kohm at 0.8 V, 80 kohm at 0.9 V for 10/20 um, from one DC sweep of the TG with the kit's models
       in the first review). The first plan put the input and reference CM,
       the Cs2 short, VCMI and VCMO in that band.
     - serious
     - Input and reference CM 0.4 V (NMOS half conducts), VCMI 1.25 V (PMOS half), output CM 0.65 V.
     - TG conduction sweep at every corner (runs/tg_sweep.md); settle and ramp at ss_cold run in CI
   * - R2
     - booster_n could not pull the PMOS cascode gates low enough at ss_cold with the folding nodes at
       1.37 V and long PMOS cascodes: 0.09 V was left for its output.
     - serious
     - Folding nodes at VDD - 0.15 V, PMOS cascodes at L 0.15 um in their own source-tied n-well, booster_n
       output floor 0.25 V or lower.
     - gain bench at every corner, which prints the cascode gates and booster outputs
   * - R3
     - An NMOS comparator preamp at 0.8 V input CM leaves its tail near 0 V at ss_cold, so 1 mV decisions
       come late or wrong.
     - serious
     - PMOS-input preamp at the 0.4 V input CM, gain 8 or more at every corner.
     - comp bench at every corner (prints the tail Vds and the decision time at 1 mV)
   * - R4
     - Fully differential boosters without CM control: a 1 uA source-sink mismatch drives the cascode sources
       into triode, and a booster stuck at a rail turns the cascodes off.
     - serious
     - Each booster has its own CM loop holding its inputs at VRN or VRP.
     - gain bench levels; the boost and startup benches are not built yet (pending)
   * - R5
     - With 75 uA per output branch, the 0.18 V jump at X at the start of P2 steers more current into one
       input device than its folding source carries, a cascode cuts off and settling takes about 48 ns.
     - serious
     - Each folding source at least 1.2 times the tail current (about 600 uA in the OTA).
     - settle bench, both polarities, folding nodes printed
   * - R6
     - A reset switch on Cf's X side kept X tied until 97.5 ns while the comparator regenerated at 97.0 ns,
       so D-dependent kickback was stored in normal conversions but not in test mode.
     - serious
     - Only sw_top (P1E) touches X; the comparator is strobed from buffered P1E at least 0.2 ns after sw_top
       opens; Cf's output side is reset by sw_out.
     - teststep bench; the planted strobe fault is not built yet (pending)
   * - R7
     - A single Tian probe in one output of a fully differential loop mixes the differential and CM loops:
       a failing 57 deg differential margin beside a 71 deg CM margin reads as 82 deg.
     - serious
     - Probes in both outputs, antiphase for the differential loop and in phase for the CM loop.
     - loop bench; the measurement's test on a two-pole circuit (tests/cases/twopole_fd.sp)
   * - R8
     - The comparator budget left 1 mV and left out the latch; a 30-sample 3-sigma figure spreads by about 13 %.
     - serious
     - Total sigma 2.5 mV or less including the latch, systematic 1 mV or less, preamp gain 8 or more.
     - comp bench, 30 samples at every corner
   * - R9
     - The CI time estimate counted only the comparator samples.
     - serious
     - Model parameters from short block runs, faults aimed at short benches, per-bench times recorded.
     - CI run times in runs/
   * - m1
     - Cf drawn on one side only can be wired as positive feedback.
     - minor
     - Polarity stated: Xp to ota INN, Cf_p to OUTP, Cs1p to REFP when D_eff = 1.
     - ramp bench (a wrong polarity gives no valid residue)
   * - m2
     - The testmux was missing from the sampling-path resistance budget.
     - minor
     - Budget covers testmux + sw_in + sw_top, 1 kohm or less at ss_cold.
     - TG conduction sweep
   * - m3
     - In the non-overlap gaps the output is free with a feedback factor near 0.9 and a light load.
     - minor
     - sw_out holds the output whenever P2 is low.
     - settle and ramp benches
   * - m4
     - Ramp points from +/-25 mV never convert the 12 to 25 mV band.
     - minor
     - Inner points at +/-16 mV.
     - ramp bench
   * - m5
     - No early P2 exists for a next stage's top-plate switch.
     - minor
     - settle reads its value at 45 ns, before P2 falls; the ramp bench samples on a next-stage switch that
       opens at 44.5 ns.
     - settle and ramp benches
   * - m6
     - A combinational D_eff gated by P2 swaps the reference mid-amplify if FORCE, FVAL or a late comparator
       changes after 100 ns.
     - minor
     - D_eff is captured at P2's rising edge; the sequencer is clocked by P1; the first conversion after
       TEST or FVAL changes is marked invalid by the window flag.
     - dacctl block bench; teststep bench
   * - m7
     - At ss_cold Vtn + Vtp exceeds VDD, so a CMOS latch has little PMOS gain near mid-rail.
     - minor
     - The comp bench prints the decision time at 1 mV overdrive.
     - comp bench at ss_cold
   * - m8
     - The sampled charge includes Cf and Cp, so sampling noise is kT(Cs+Cf+Cp)/Cs^2, about 83 uV at 27 C.
     - minor
     - Noise budget 110 to 125 uV, inside the 150 uV stretch row.
     - noise bench (an estimate)
   * - m9
     - MIM units come out about 16 % high at ss and the input pair adds capacitance at X: the feedback factor
       falls to 0.32 and tau to 4.7 to 4.9 ns.
     - minor
     - gm target 1.75 mS at ss_hot.
     - settle bench at ss_hot
   * - m10
     - The gain budget added 50 and 35 dB to 88 dB.
     - minor
     - 53 + 35 dB.
     - gain bench
   * - m11
     - The plan claimed the input CM equals the previous stage's output CM.
     - minor
     - A following stage needs its own input level or a bootstrapped input switch (outside this IP).
     - none needed
   * - m12
     - The diode chain's current falls to about a fifth at ss_cold.
     - minor
     - No fault found; the chain now feeds only the CMFB's precharge, and start-up and the CMBIAS override
       are to be run at ss_cold.
     - startup bench (not built yet)
   * - m13
     - Over-range inputs beyond about +/-0.6 V clip the OTA at ss_cold.
     - minor
     - Recovery by sw_out in P1; no fault found.
     - none needed

Revision (D)
------------

The plan was revised for the output reset switch, the capture of D_eff and the next stage's sampling
instant, and reviewed again by a reviewer with only the specification and the revised plan, who worked by
arithmetic and single-device sweeps.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D1
     - A TG next-stage switch holding the residue on 1 pF measures 53 kohm at 0.87 V at ss_cold (the
       reviewer's single-switch sweep with the kit's models): the held
       value misses about 43 % of its step, and a wider TG injects about 20 mV of uneven charge.
     - serious
     - The ramp bench models the next stage's switch as bootstrapped (gate at its input plus VDD while on),
       so it conducts alike at every level.
     - ramp bench at every corner
   * - D2
     - With the folding sources at 0.15 V of Vds they are in triode (1 to 3 kohm in the reviewer's
       single-device sweeps with the kit's models), which caps the gain near
       67 to 72 dB and lets their current fall below the tail's.
     - serious
     - VRP about 0.2 V below VDD, set by a replica at the folding sources' own Vds; input pair at L 0.25.
       The PMOS cascode gate stays at 0.41 V at ss_cold.
     - gain bench at every corner (88.9 dB at tt, schematic, CI run of commit a3054be)
   * - D3
     - With sw_out shorting the outputs, the CMFB alone holds the output CM in P1 and in the gaps, with
       lighter loads than in P2; a loop built to 50 deg in P2 could have 41 deg in P1 and 20 deg in the
       hold gap.
     - serious
     - The CM loop is to be probed in P2, in P1 with the outputs shorted and in the hold gap, and judged at
       the worst. The block bench benches/block/ota_loops.sp showed 86 to 87 deg in P2 at every corner
       (schematic, before the OTA was resized; that record was removed with the resize, and the cmloop
       bench now judges the loop).
     - cmloop bench, not built yet (pending, with this rule)
   * - D4
     - The innermost ramp points (+/-16 mV) are 15 mV from the threshold only while it lies within 1 mV.
     - minor
     - The model bench is to place its inner points from the measured threshold. The function rows judge
       decisions against zero, as the specification does.
     - model bench, not built yet (pending)
   * - D5
     - At the high capacitor corner the load grows by 16 %, so the plan's own basis asks for 1.85 mS.
     - minor
     - Input gm is 1.98 mS a side at ss_hot (schematic; an operating-point dump of the OTA block, not kept
       as a bench).
     - settle bench at ss_hot
   * - D6
     - Shorting the outputs leaves their noise frozen on Cf at the sampling instant: at least 40 uV at the
       input, so the budget is 116 uV or more, not 110.
     - minor
     - The noise bench integrates the held charge over Cf, outputs included.
     - noise bench (an estimate)

Second review of the plan (C)
-----------------------------

Six further cases were found by reading the plan. Each held for the plan as it stood.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - C1
     - With sw_out tying the running OTA's outputs to VCMO for 55 % of the time, the OTA's common-mode
       current error (a few % of 600 uA) flows into the VCMO tap of a 20 uA chain and pulls it down.
     - serious
     - sw_out shorts OUTP to OUTN and the CMFB holds the CM in both phases, so no DC current reaches VCMO.
     - row vcmo_hold (cmshift bench, 5 mismatch samples at tt)
   * - C2
     - A following stage on half-period-shifted clocks samples 2 ns after sw_out has started to reset the
       output.
     - serious
     - The next stage's sampling switch must open before P2 falls; the ramp bench holds each residue on
       1 pF behind such a switch, opening at 44.5 ns, and reads the held value.
     - function rows (ramp bench)
   * - C3
     - If a reset draws the mismatch anew, each bisection step tests another comparator and the 3-sigma
       figure reads about two thirds of the truth.
     - serious
     - The comp bench reads the preamp's output at zero input in every step and prints no threshold if it
       moves by 1 uV. Under signoff the draw held in all 120 runs of the comparator block runs
       (runs/comp_results.md) and of the CI run of commit a3054be; with the seed removed, plain ngspice
       redrew it and the bench refused. The comp bench now finds the threshold in one transient and never
       resets. runs/comp_methods.md pairs its 30 samples at tt with the bisection deck's, which still
       makes this check, and every pair has the same seed, tail_vds_mv and preamp_zero_mv.
     - comparator_threshold (comp bench)
   * - C4
     - A DOUT that follows the comparator can disagree with the reference used in the conversion when the
       decision comes after D_eff is taken.
     - serious
     - DOUT is the captured D_eff, held for the whole conversion.
     - rows late_decision (dacctl bench) and dout_matches_residue (ramp bench)
   * - C5
     - A start-up bench that compares the residue with its own last value passes a stage stuck in a wrong
       state or drifting slowly.
     - serious
     - The settled value is to come from an independent, correctly biased run of the same input and corner,
       and a residue that never comes within 0.5 mV counts as failing.
     - startup bench, not built yet (pending, with this rule)
   * - C6
     - A booster's own CM loop is not probed: 55 deg antiphase can hide 10 deg in phase.
     - serious
     - Each booster loop is to be probed antiphase and in phase in the amplify configuration, the lower
       margin reported. The block bench benches/block/ota_loops.sp showed 68 to 73 deg antiphase and 86 to
       87 deg in phase (schematic, before the OTA was resized; that record was removed with the resize,
       and the boost bench now judges both loops).
     - boost bench, not built yet (pending, with this rule)

Review of the first landing (L)
-------------------------------

Found by reading the cells, benches and waveforms of the first landing's CI run and by two extra runs of
the landed design.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - L1
     - The ramp's residues are read behind the bench's next-stage switch, which takes about 0.25 % off
       every residue (1.11 mV at a residue of 444 mV at tt, 2.07 mV at ff_cold), while the stage's own
       output at 44.4 ns is within 0.056 mV of 1.9 Vin -/+ 0.475 V. Any figure held against an ideal or a
       model would carry the switch's error.
     - serious
     - The ramp bench writes the stage's output beside the held value and prints the peak error of each
       (output_error_peak_mv, residue_error_peak_mv); the plot shows both. The function rows still judge
       the held value, which is what a next stage converts.
     - ramp bench at every corner; tests/test_ramp.py (a switch that keeps 0.9975 of every residue)
   * - L2
     - The gain bench put the output CM 53 mV below VCMO at ss_hot, while the OTA block bench gave 0.615 V:
       the row was measured off its operating point.
     - minor
     - The 1 Gohm path on the CMFB control node lost to 48 pA of junction leakage of the CMFB switches at
       125 C, and the 1 Tohm top-plate paths lost to the open sw_top's leakage. Both paths are now 1 TH
       inductors from controlled sources, and ctl is set where the running CMFB leaves Cc, measured over
       40 conversions. The AC benches print outcm_mv (out CM minus VCMO).
     - runs/ac_operating_point.md (every corner); block bench cm_hold for the offsets
   * - L3
     - The TG sizes were written twice (cells/mdac_stage.spice and benches/tgsweep.sp), and signoff warned
       of a second .subckt tgate.
     - minor
     - The stage's switches are named subcircuits in cells/switches.spice, read by the stage and by the TG
       sweep. testmux is included by the stage rather than listed, so the netlist holds tgate once.
     - tgsweep bench; every stage bench

Revision for the drawn OTA (E)
------------------------------

The plan was revised for the drawn OTA, whose local loops are closed one level up so that benches can
break them on the extracted netlist, and for the benches that close the schematic (cmloop, boost,
startup, cmbias, mismatch, crossings). A reviewer with only the specification, the plan and the revision
worked cases through it, with single-device and small-circuit runs of the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - E1
     - The CMFB control node has no DC path in any frozen configuration. In a toy of the same Cc and
       switched caps, .op left it at VDD/2 by gmin and the output CM 0.56 V from VCMO; a fixed bench source
       would have to hit its balancing value within about 0.14 mV.
     - serious
     - The node is labelled in the drawn cell and reached by its hierarchical name through a 1 TH inductor
       from a source that follows the switched-capacitor relation plus the offset that the running CMFB
       leaves on Cc (benches/cm_hold.inc). The transient benches start from the same level.
     - AC benches, which refuse an operating point that has not settled and print outcm_mv;
       runs/ac_operating_point.md
   * - E2
     - A start-up reference taken from such an operating point is still converging after 20 conversions,
       and one input cannot catch a stuck decision.
     - serious
     - The reference starts from the measured CMFB level and must be flat within 0.05 mV over its last three
       conversions, or the bench fails. A wrong decision moves the residue by 0.95 V and counts as not
       settled; the decisions themselves are judged by the ramp rows.
     - startup bench
   * - E3
     - The next-stage load left on in P1 and the gaps overstates the CM margin, and in the gap after P2 the
       shorted outputs pull the floating top plates 0.18 V apart a side, which steers the input pair.
     - serious
     - cmloop lifts the next-stage load in P1 and the gaps, and probes a fourth configuration with the top
       plates 0.18 V apart (gap_steered).
     - cmloop bench
   * - E4
     - The passive crossings pair ss with low and ff with high passives, the mildest pairings, on the
       reading that the CI corners run typical MIM.
     - serious
     - No fault: signoff's ss_hot and ss_cold decks include the kit's res_high__cap_high and ff_cold's
       res_low__cap_low (read in the run decks), so the harsh pairings run in every row. The crossings add
       the opposite pairings.
     - CI corners; runs/crossings.md
   * - E5
     - The six straps that close the OTA's loops lie outside the drawn cell: its LVS cannot see a swapped
       booster strap, which would latch the booster, and the straps carried no wire load.
     - serious
     - The straps are nets of the stage's schematic, which is the integrated unit, and carry 5 fF each
       (about 60 um of metal). The README states that the level above the OTA closes them. A swapped
       booster strap in the stage was run once at tt for each booster: the output latches at -1.1 or
       -1.64 V and the settling row fails (407 and 28 mV). The AC benches, boost among them, close their
       own straps and do not see a swap in the stage.
     - settle bench; runs/booster_strap_swap.md
   * - E6
     - A 50 mV step of CMBIAS recovers by about 0.8 a conversion, so six conversions read a transient, and
       a 0.5 mV window against the ideal residue stacks the settling and finite-gain errors.
     - minor
     - The cmbias bench runs 25 conversions a level and reads the last. The worst residue error is under
       0.1 mV, well inside the window.
     - cmbias rows
   * - E7
     - A device with nf=2 in the schematic simulates 4 to 6 % apart from the two separate fingers that the
       extraction gives (the reviewer's runs at L 0.15 to 0.5).
     - minor
     - Every stage row runs on the extracted OTA. Since the redraw for noise, the fingers that share all
       four nets are merged into one device with m and mult set to their count, which keeps each
       finger's own model bin (nf with the summed width moves fingers under 7 um into another bin, the
       likely source of the 4 to 6 %). The merged and the finger-by-finger netlists give the same settle
       figures at tt (runs/ci_times.md). The block benches and crossings, on the schematic, carry the
       difference.
     - every stage bench
   * - E8
     - The added transients (start-up, three ramp samples, cmbias) could bring CI to 15 to 29 minutes on
       8 cores with perfect packing.
     - minor
     - Each corner and sample is its own job under signoff; per-bench times are recorded.
     - runs/ci_times.md

Review of the drawn OTA, the model, the logic and the datasheet (M)
-------------------------------------------------------------------

The signed-off stage was read again as a designer and a layout engineer read it: the netlists, the
benches, the CI run's logs, the drawn OTA with its extraction, and the kit's diffusion-length (LOD)
parameters applied to each drawn finger. The OTA was then resized for noise and redrawn. Figures in the
last column come from the CI run of commit d29cb16 with the OTA extracted, unless a record is named.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - M1
     - Input-referred noise of 186.5 uV at tt and 205.8 uV at ss_hot holds a 12-bit converter to about
       10.5 ENOB. The amplify phase implies a noise factor of 13 to 15, because the folding sources run
       at a Vdsat of 0.13 V with about twice the input pair's gm.
     - serious
     - The OTA was resized: degenerated folding and bottom sources, a 360/0.25 um input pair at 190 uA a
       side, a 390 uA tail, 2.6 pF loads and quieter boosters (runs/noise.md has the steps and the
       breakdown before and after). The estimate is 118.4 uV at tt, 83 uV of it from the
       amplify phase, and 128.7 uV at ss_hot, the worst corner; the OTA's gain is 93.8 dB or more.
       That estimate undercounted the switches' noise, and N1 corrects it.
     - noise bench, input_noise_stretch; runs/noise.md
   * - M2
     - teststep reads S1 - S2 without noise; one sequencer run of 3 reads a level scatters by 0.87 mV at
       3 sigma against the 0.25 mV row.
     - serious
     - Open. Not part of this revision.
     - none yet
   * - M3
     - Each matched row ended its diffusion with one device of the pair; the kit's LOD parameters give
       up to 36 mV of gate-voltage difference, which no simulation sees.
     - serious
     - Every matched diffusion (input pair, folding and bottom sources, both cascode pairs, both
       boosters' pairs) ends in a dummy finger. The cascode pairs and the degenerated sources are
       interdigitated as A B B A islands with both centroids on the axis. tests/test_layout.py reads the
       drawn rows from the GDS and fails where a matched finger ends a diffusion; a planted copy without
       the input pair's dummies fails it.
     - tests/test_layout.py; tests/cases/layout_input_without_dummies.patch
   * - M4
     - The layout script gave each net a trunk with a rip-up loop, no pair was routed as a pair, and the
       extracted halves differed by up to 36 %.
     - serious
     - The cell is mirrored about a vertical axis, each pair's route is written once and mirrored, and
       the trunk assignment is gone. The summing nodes, outputs, sensing nodes and CMFB nodes
       match within 0.84 % (the outputs); among the listed pairs booster_p's folding nodes differ most
       (10.1 %).
     - runs/ota_parasitics.md (`make parasitics`)
   * - M5
     - Supply taps reached their trunks through single vias at 63 to 73 % of the kit's limit at 90 C;
       no guard rings.
     - serious
     - Every net that carries 100 uA or more runs on 2 um straps with 5 x 5 via2 arrays, checked
       against the kit's limits at 125 C in the README's table. Guard rings surround the input pair and
       each booster, and the CMFB's switch rows have a ring on a tap line of their own.
     - signoff/ota.toml (DRC, LVS); README, The drawn OTA
   * - M6
     - The over-range budget was not checked under mismatch.
     - serious
     - The row overrange_mismatch converts inputs at +/-2, +/-6 and +/-11 mV from zero in 3 mismatch
       samples of the whole stage at tt and ss_cold and counts residues outside +/-Vref. None is outside in any sample; the largest residue is
       472.7 mV and the output offset 1.55 mV at most.
     - overrange bench; runs/overrange.md
   * - M7
     - The noise bench's held charge used nominal capacitances, and its sampling network lacked the
       testmux switch and the comparator's input.
     - minor
     - The held charge takes each corner's unit and a top-plate capacitance measured at each corner, and
       the sampling network carries the testmux switch and the comparator.
     - noise bench; runs/noise.md
   * - M8
     - Every bench drives the input from 50 ohm, so a real driver's decision-dependent kick is not seen.
     - minor
     - Open. Not part of this revision.
     - none yet
   * - M9
     - ff at 1.98 V and 125 C was simulated nowhere.
     - minor
     - The crossing x_fast_hot_high is in benches/crossings.toml and `make crossings`. On the resized OTA
       its gain is 89.3 dB; the lowest crossing is 86.5 dB at ff, 1.62 V and 125 C.
     - runs/crossings.md (commit ac49caa)
   * - M10
     - The generated datasheet named a build machine's folder, and rows run once said "tt".
     - minor
     - scripts/datasheet.py and scripts/linearity.py name the run by its commit and build/signoff/NAME,
       and a row run once says "once".
     - doc/datasheet.md; runs/linearity.md
   * - M11
     - The OTA's strap pins sat inside the cell, and a via4 pad fitted on 6 of 16 pins.
     - minor
     - Pins sit on the cell edge in pairs (inputs at the bottom, outputs and sensing pins on top, the
       booster straps on the sides), each with room for a via4 pad. The stage's strap loads come from
       the drawn pad distances (0.5 fF a strap, 10.5 fF on each output with its sensing pin).
     - cells/mdac_stage.spice; README, The drawn OTA
   * - M12
     - The CM loop, the booster loops, start-up and the CMBIAS rows ran without mismatch.
     - minor
     - Open. Not part of this revision.
     - none yet

Review of the low-noise OTA (N)
-------------------------------

The stage of commit 33a8d71 (OTA resized for noise and redrawn) was run again in a fresh clone and read
as a designer and a layout engineer read it: the cells at the swing's ends, the noise bench's method,
single-switch decks on the kit's models, the redrawn OTA with its extraction, centroids, vias and taps.
Figures in the fix column come from the fresh-clone CI run of bae1075 with the OTA extracted, unless a
record, a commit or the schematic is named.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - N1
     - The kit's MOS models give a switch at Vds = 0 less thermal noise than 4kT gds, so the sampling
       phase (84.4 uV at tt) sat below its own equipartition floor of 89.6 uV. Corrected, the stage was
       about 123 uV at tt, over the 120 uV goal.
     - serious
     - The sampling phase takes its passive part from the floor kT(Cs + Cf + Cp)/Cs^2 with the corner's
       unit and measured Cp, plus the active devices' share, and the amplify phase scales each conducting
       switch to 4kT/R from a copy of it. The OTA was resized again (168 mV of folding degeneration, 410 uA
       tail, 3.05 pF loads, wider switches): 119.0 uV at tt and 127.4 uV at ss_hot, the sampling phase
       within 0.7 uV of its floor at both.
     - noise bench; input_noise_tt, input_noise_stretch; tests/test_noise.py (one switch onto 10 pF
       within 2 % of kT/C, a figure below its floor refused); runs/noise.md
   * - N2
     - The NMOS cascodes had 3.7 mV too little Vds at -0.5 V differential output at ss_hot, and the gain
       fell to 84.2 dB at +/-0.6 V (schematic), with nothing left for over-range or a CM error.
     - serious
     - More folding degeneration moves the room from the PMOS cascodes to the low side, and the NMOS
       cascodes are 180/0.18 um. The gain bench's trim holds the output at +/-0.55 V: 97.2 dB at tt and
       94.6 dB at ss_hot, the lowest corner, against 90.5 dB at ss_hot before (schematic, commit
       4bac109).
     - gain_swing bench; ota_dc_gain_swing; runs/noise.md (Second resize)
   * - N3
     - With a comparator sigma of 1.7 mV no sample decided wrongly at +/-11 mV, so the over-range row
       never simulated a wrong decision at the comparator's 12 mV limit (2.2 mV of room), and its reason
       named the wrong corner.
     - serious
     - The bench forces wrong decisions at +/-11 and +/-12 mV in every sample, at tt and ss_hot, with a
       reason that names what reads worst there. The row is missed: the OTA's untrimmed input offset
       (sigma 1.1 mV) appears 3.5 times larger at the output, and a forced residue reaches 501.85 mV.
       Two resizes did not close it. It stays pending with its best figure until the OTA's offset is
       stored and cancelled, which changes the architecture and needs a review of its own.
     - overrange bench; overrange_mismatch (pending); runs/overrange_attempt_1.md to
       runs/overrange_attempt_3.md
   * - N4
     - The datasheet gave S1 - S2 within 0.25 mV of the step from a noiseless transient, while one
       sequencer run scatters by 0.55 mV at 3 sigma.
     - serious
     - The datasheet says that the transient is noiseless and gives the spread of one run from the noise
       bench (0.55 mV at tt, 0.59 mV at ss_hot) and the runs to average. The count of reads that M2 asks
       for comes with the calibration work.
     - doc/datasheet.md (Test mode); M2 stays open
   * - N5
     - The CMFB hold offsets in benches/cm_hold.inc came from the schematic before the CMFB switches were
       widened, while runs/ac_operating_point.md said they came from the extracted OTA.
     - minor
     - `make cm-hold` measures them on the extracted stage at every corner and writes the file with the
       netlist's and benches' hashes, the commit and both commands. The AC benches sit within 0.63 mV of
       the running stage's output CM in P2 (runs/ac_operating_point.md, offsets of fed14c4).
     - tests/test_cm_hold.py (a hash that differs or a gap over 10 mV fails); runs/ac_operating_point.md
   * - N6
     - The drawn OTA had no fill-block layers, so chip-level fill would land under its MIMs and unevenly
       in the matched spine.
     - serious (at integration)
     - Fill-block shapes over every MIM, the matched rows and the resistor bodies, each clear of its own
       layer's shapes. The README says how the cell must be filled around and what is not blocked. The
       cell's density has not been measured.
     - tests/test_layout.py (capm.10 with the fill datatypes, a planted copy with fill under a load, no
       room for a fill shape where blocked); README, The drawn OTA
   * - N7
     - scripts/merge_fingers.py dropped any device parameter other than w, l, m, mult, ad, as, pd and ps
       without an error, and the merge was compared only on settle at tt.
     - minor
     - The merge refuses a line with any other key. The loop bench and the gain bench's 10 samples were
       run merged and finger by finger at tt (OTA of 33a8d71): the same margin and gain without mismatch,
       and mismatch samples that differ only by their draws.
     - tests/test_merge_fingers.py; runs/merge_fingers.md
   * - N8
     - Neither README command worked on a fresh machine before a pip install, and the measurement tests
       alone were not named.
     - minor
     - `make demo`, `make test` and `make pytest` install requirements.txt first, and the README names
       `make pytest`.
     - Makefile; README, Using it
   * - N9
     - Three listed pairs differed by 3.45 to 10.1 %, and the input pair's centroids were 0.12 um apart.
     - minor
     - The cascode gates take the top bar on their own half and the bottom bar on the other, crossed in
       the spine. Every listed pair is within 1.36 % on commit 633a404, and the input pair's centroids
       lie on the axis (eight finger pairs of one device and ten of the other in each half).
     - runs/ota_parasitics.md (`make parasitics` fails over 2 %); tests/test_layout.py
   * - N10
     - Gain 88.7 dB at ff, 1.62 V, 125 C, low R and C, below the stretch row's 90 dB.
     - minor
     - PMOS cascodes at L 0.18 um: 94.1 dB there, OTA extracted (commit aa0141d).
     - row ota_dc_gain_fast_hot_low; runs/crossings.md
