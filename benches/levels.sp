* ------------------------------------------------------------------------------
* levels.sp    DC levels and headroom, dark and at a 500 nA pulse top
* ------------------------------------------------------------------------------
* Two analog copies share the one co-simulated sequencer: one dark, one with
* 500 nA of photocurrent. Margins are Vds - Vdsat in mV.

.include ../circuits/sustz_channel.sp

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

* ---- Dark copy -----------------------------------------------------------------

cpd_d  in_d   0      1p
iph_d  in_d   0      0
cout_d out_d  0      200f
xbi_d  vdd 0 ibias_d iclamp_d iinj_d                     sustz_bias
xco_d  vdd 0 in_d in_d out_d ibias_d ready_d             sustz_core
xcl_d  vdd 0 in_d out_d iclamp_d                         sustz_clamp
xin_d  vdd 0 in_d iref ten inj_en inj_on iinj_d ref_ok_d sustz_injector
cw_d   ibias_d 0     10f
cwc_d  iclamp_d 0    10f
cwi_d  iinj_d 0      10f

* ---- Lit copy ------------------------------------------------------------------

cpd_l  in_l   0      1p
iph_l  in_l   0      500n
cout_l out_l  0      200f
xbi_l  vdd 0 ibias_l iclamp_l iinj_l                     sustz_bias
xco_l  vdd 0 in_l in_l out_l ibias_l ready_l             sustz_core
xcl_l  vdd 0 in_l out_l iclamp_l                         sustz_clamp
xin_l  vdd 0 in_l iref ten inj_en inj_on iinj_l ref_ok_l sustz_injector
cw_l   ibias_l 0     10f
cwc_l  iclamp_l 0    10f
cwi_l  iinj_l 0      10f

.control
op

let v_in_d = v(in_d)
let v_b_d = v(xco_d.b)
let v_y_d = v(xco_d.y)
let v_g_d = v(xco_d.g)
let head_out_d = v(vdd) - v(out_d)
let mg_mv_d = (@m.xco_d.xmg.msky130_fd_pr__nfet_01v8[vds] - @m.xco_d.xmg.msky130_fd_pr__nfet_01v8[vdsat]) / 1m
let sink_mv_d = (@m.xco_d.xmk_1.msky130_fd_pr__nfet_01v8[vds] - @m.xco_d.xmk_1.msky130_fd_pr__nfet_01v8[vdsat]) / 1m
let m4_mv_d = (abs(@m.xco_d.xm4_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xco_d.xm4_1.msky130_fd_pr__pfet_01v8[vdsat])) / 1m
let mss_mv_d = (abs(@m.xco_d.xmss_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xco_d.xmss_1.msky130_fd_pr__pfet_01v8[vdsat])) / 1m
let ms_ua_d = @m.xco_d.xms.msky130_fd_pr__pfet_01v8[id] / 1u
print v_in_d v_b_d v_y_d v_g_d head_out_d mg_mv_d sink_mv_d m4_mv_d mss_mv_d ms_ua_d

let v_in_l = v(in_l)
let v_b_l = v(xco_l.b)
let v_y_l = v(xco_l.y)
let v_g_l = v(xco_l.g)
let head_out_l = v(vdd) - v(out_l)
let mg_mv_l = (@m.xco_l.xmg.msky130_fd_pr__nfet_01v8[vds] - @m.xco_l.xmg.msky130_fd_pr__nfet_01v8[vdsat]) / 1m
let sink_mv_l = (@m.xco_l.xmk_1.msky130_fd_pr__nfet_01v8[vds] - @m.xco_l.xmk_1.msky130_fd_pr__nfet_01v8[vdsat]) / 1m
let m4_mv_l = (abs(@m.xco_l.xm4_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xco_l.xm4_1.msky130_fd_pr__pfet_01v8[vdsat])) / 1m
let mss_mv_l = (abs(@m.xco_l.xmss_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xco_l.xmss_1.msky130_fd_pr__pfet_01v8[vdsat])) / 1m
let ms_ua_l = @m.xco_l.xms.msky130_fd_pr__pfet_01v8[id] / 1u
print v_in_l v_b_l v_y_l v_g_l head_out_l mg_mv_l sink_mv_l m4_mv_l mss_mv_l ms_ua_l
rusage time
.endc

.end
