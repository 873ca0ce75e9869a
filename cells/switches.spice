* switches of the stage, one tgate each
* Each is sized for the half that carries its level at ss_cold, the idle half kept at 1 um (TG
* conduction sweep, runs/tg_sweep.md). The testmux switches are sized in testmux.spice.

* input to a sampling capacitor, 0.15 to 0.65 V
.subckt sw_in a b en enb vdd vss
xtg a b en enb vdd vss tgate wn=18 wp=1
.ends sw_in

* top plates to VCMI, 1.25 V
.subckt sw_top a b en enb vdd vss
xtg a b en enb vdd vss tgate wn=1 wp=36
.ends sw_top

* Cs1 to REFP, 0.65 V
.subckt sw_refp a b en enb vdd vss
xtg a b en enb vdd vss tgate wn=20 wp=1
.ends sw_refp

* Cs1 to REFN, 0.15 V
* wn=12 halves its share of the amplify phase's noise against 6
.subckt sw_refn a b en enb vdd vss
xtg a b en enb vdd vss tgate wn=12 wp=1
.ends sw_refn

* Cs2p to Cs2n, 0.4 V
* In series with Cs2 through the whole amplify phase, so its resistance is seen in the output noise
* (15 uV at the input at tt at wn=8, 7 uV at 36)
.subckt sw_cm a b en enb vdd vss
xtg a b en enb vdd vss tgate wn=36 wp=1
.ends sw_cm

* output short, 0.65 V
* The OTA's own noise current crosses it while P1E falls and is held on Cf, so the sampled noise
* grows with its resistance (15.5 uV at the input at tt at wn=20, 8.9 uV at 60)
.subckt sw_out a b en enb vdd vss
xtg a b en enb vdd vss tgate wn=60 wp=1
.ends sw_out
