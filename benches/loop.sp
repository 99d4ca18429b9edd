* ------------------------------------------------------------------------------
* loop.sp    loop gain and phase margin by Tian's method
* ------------------------------------------------------------------------------
* The channel joins FB to IN inside itself, so this bench wires the same blocks
* with the probe in that joint. The co-simulated sequencer can serve only one
* analysis, so the voltage and the current injection run as two copies of the
* loop in one AC sweep, both driven by the one sequencer.

.include ../circuits/sustz_channel.sp

.param iphdc = 0

* ---- Supply and tester pins, test mode off -------------------------------------

vdd    vdd    0      {vdd}
iref   vdd    iref   0
ciref  iref   0      30p
vten   ten_s  0      0
rten   ten_s  ten    1k
vclk   clk_s  0      0
rclk   clk_s  clk    1k
vrst   rst_s  0      {vdd}
rrst   rst_s  rst_n  1k
cvalid valid  0      50f

xseq   vdd 0 clk rst_n ten vdd vdd inj_en inj_on valid sustz_sequencer

* ---- Copy with voltage injection -----------------------------------------------

cpd_v  in_v   0      1p
iph_v  in_v   0      {iphdc}
cout_v out_v  0      200f
xbi_v  vdd 0 ibias_v iclamp_v iinj_v                     sustz_bias
xco_v  vdd 0 in_v fb_v out_v ibias_v ready_v             sustz_core
xcl_v  vdd 0 in_v out_v iclamp_v                         sustz_clamp
xin_v  vdd 0 in_v iref ten inj_en inj_on iinj_v ref_ok_v sustz_injector
cw_v   ibias_v 0     10f
cwc_v  iclamp_v 0    10f
cwi_v  iinj_v 0      10f
vprb_v in_v   fb_v   dc 0 ac 1

* ---- Copy with current injection -----------------------------------------------

cpd_i  in_i   0      1p
iph_i  in_i   0      {iphdc}
cout_i out_i  0      200f
xbi_i  vdd 0 ibias_i iclamp_i iinj_i                     sustz_bias
xco_i  vdd 0 in_i fb_i out_i ibias_i ready_i             sustz_core
xcl_i  vdd 0 in_i out_i iclamp_i                         sustz_clamp
xin_i  vdd 0 in_i iref ten inj_en inj_on iinj_i ref_ok_i sustz_injector
cw_i   ibias_i 0     10f
cwc_i  iclamp_i 0    10f
cwi_i  iinj_i 0      10f
vprb_i in_i   fb_i   dc 0 ac 0
iprb_i 0      fb_i   dc 0 ac 1

.control
ac dec 50 1k 1g

* Tian: Tv from the voltage copy, Ti from the share of injected current that
* flows forward into IN.
let tv = -v(fb_v) / v(in_v)
let forward = -i(vprb_i)
let ti = (1 - forward) / forward
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop_gain)
let loop_deg = 180 / pi * cph(loop_gain)

meas ac fc when loop_db=0 fall=1
meas ac phase_fc find loop_deg when loop_db=0 fall=1
meas ac dc_loop_db find loop_db at=1k

let pm_deg = 180 + phase_fc
let fc_mhz = fc / 1meg
print pm_deg fc_mhz dc_loop_db
rusage time
.endc

.end
