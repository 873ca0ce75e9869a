TG conduction sweep, 0.1 V to VDD, every switch of the stage
.include ../cells/switches.spice
.include ../cells/testmux.spice
vdd vdd 0 {vdd}

* the swept level, and the far side held 1 mV below it
vlev lev 0 dc 0.4
voff off 0 dc -1m
efar far off lev 0 1

* testmux, normal and pad paths
Xmuxnormal lev lev lev lev 0 vdd muxnormal muxspare vdd 0 testmux
vmuxnormal far muxnormal dc 0
Xmuxpad lev lev lev lev vdd 0 muxpad muxpadspare vdd 0 testmux
vmuxpad far muxpad dc 0
rmuxspare muxspare 0 1g
rmuxpadspare muxpadspare 0 1g

* stage switches, each on
Xswin lev swin vdd 0 vdd 0 sw_in
vswin far swin dc 0
Xswtop lev swtop vdd 0 vdd 0 sw_top
vswtop far swtop dc 0
Xrefp lev refp vdd 0 vdd 0 sw_refp
vrefp far refp dc 0
Xrefn lev refn vdd 0 vdd 0 sw_refn
vrefn far refn dc 0
Xswcm lev swcm vdd 0 vdd 0 sw_cm
vswcm far swcm dc 0
Xswout lev swout vdd 0 vdd 0 sw_out
vswout far swout dc 0

* sw_out clearing 0.5 V differential into 2 pF a side, down to 0.5 mV,
* timed from the midpoint of the gate edge at 0.3 ns
Xclear outp outn c2b c2 vdd 0 sw_out
cloadp outp 0 2p ic=0.9
cloadn outn 0 2p ic=0.4
* bench-only DC paths so the sweep has an operating point
rleakp outp 0 1g
rleakn outn 0 1g
vc2b c2bsrc 0 pulse(0 {vdd} 0.2n 0.2n 0.2n 10n 20n)
rc2b c2bsrc c2b 50
vc2 c2src 0 pulse({vdd} 0 0.2n 0.2n 0.2n 10n 20n)
rc2 c2src c2 50

.control
op
let vtop = v(vdd)
dc vlev 0.1 $&vtop 0.005
let rmuxnormal = 1m/abs(i(vmuxnormal))
let rmuxpad = 1m/abs(i(vmuxpad))
let rswin = 1m/abs(i(vswin))
let rswtop = 1m/abs(i(vswtop))
let rrefp = 1m/abs(i(vrefp))
let rrefn = 1m/abs(i(vrefn))
let rswcm = 1m/abs(i(vswcm))
let rswout = 1m/abs(i(vswout))
let rinput = rmuxnormal + rswin
let rpad = rmuxpad + rswin

* worst case over the input range, and each switch at its own level
meas dc r_testmux_ohm max rmuxnormal from=0.15 to=0.65
meas dc r_testmux_pad_ohm max rmuxpad from=0.15 to=0.65
meas dc r_sw_in_ohm max rswin from=0.15 to=0.65
meas dc r_sw_top_ohm find rswtop at=1.25
meas dc r_input_ohm max rinput from=0.15 to=0.65
meas dc r_pad_ohm max rpad from=0.15 to=0.65
meas dc r_ref_refp_ohm find rrefp at=0.65
meas dc r_ref_refn_ohm find rrefn at=0.15
meas dc r_sw_cm_ohm find rswcm at=0.4
meas dc r_sw_out_ohm find rswout at=0.65
let r_sampling_path_ohm = max(r_input_ohm, r_pad_ohm) + r_sw_top_ohm
print r_sampling_path_ohm

* margin above the input range
meas dc r_sw_in_700mv_ohm find rswin at=0.7

tran 5p 5n uic
let diff = abs(v(outp) - v(outn))
meas tran t_clear_s when diff=0.5m fall=1
let sw_out_clear_ns = (t_clear_s - 0.3n)*1e9
print sw_out_clear_ns
.endc
.end
