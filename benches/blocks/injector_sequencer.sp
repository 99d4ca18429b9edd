sequencer in d_cosim driving the injector, entry, toggling and exit
* ------------------------------------------------------------------------------
* injector_sequencer.sp    sequencer and injector, 20 us test-mode run
* ------------------------------------------------------------------------------

* ---- Corner --------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27

.include ../../circuits/sustz_injector.sp
.include ../../circuits/sustz_sequencer.sp

* ---- Supply and tester ---------------------------------------------------------
vdd     vdd     0       {vdd}
iref    0       iref    dc 500n
cpin    iref    0       30p
vin     in_src  0       1.2
vmeas   in_src  in      0

* ---- Tester logic, 1 kOhm and 1 ns edges ---------------------------------------
* CLK runs 120 periods from 0.1 us. TEST_EN falls at 15.1 us, where the next
* rising edge would have been, so the exit sees no clock at all.
vclk    clk_src 0       pulse(0 {vdd} 0.1u 1n 1n 61.5n 125n 120)
vrst    rst_src 0       pwl(0 0 0.3u 0 0.301u {vdd})
vte     te_src  0       pwl(0 0 0.53u 0 0.531u {vdd} 15.1u {vdd} 15.101u 0)
rclk    clk_src clk     1k
rrst    rst_src rst_n   1k
rte     te_src  test_en 1k

* ---- Bias ----------------------------------------------------------------------
* A copy of 0.2 uA as the bias block sinks it, from its own supply so that the
* supply current stays the injector's.
vbias   vbias   0       {vdd}
ibref   vbias   ibd     200n
xbd     ibd     ibd     0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbc     iinj    ibd     0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- Test path -----------------------------------------------------------------
xseq    vdd 0 clk rst_n test_en vdd ref_ok inj_en inj_on valid sustz_sequencer
xinj    vdd 0 in iref test_en inj_en inj_on iinj ref_ok        sustz_injector
cvalid  valid   0       50f

.control
set num_threads=1
option reltol=1e-4
option method=gear
save v(vdd) v(inj_en) v(inj_on) v(valid) i(vmeas)
tran 2n 20u

* ---- Sequencer timing ----------------------------------------------------------
let half = mean(v(vdd)) / 2
meas tran t_inj_en   when v(inj_en)=half rise=1
meas tran t_on_rise1 when v(inj_on)=half rise=1
meas tran t_on_fall1 when v(inj_on)=half fall=1
meas tran t_on_rise2 when v(inj_on)=half rise=2
meas tran t_valid    when v(valid)=half rise=1
let on_period_us  = (t_on_rise2 - t_on_rise1) * 1e6
let on_high_us    = (t_on_fall1 - t_on_rise1) * 1e6
let valid_delay_us = (t_valid - t_inj_en) * 1e6

* ---- Exit with the clock stopped -----------------------------------------------
meas tran t_on_exit  when v(inj_on)=half fall=last
meas tran exit_en    max v(inj_en) from=15.2u to=20u
meas tran exit_on    max v(inj_on) from=15.2u to=20u
meas tran exit_valid max v(valid)  from=15.2u to=20u
let exit_delay_ns = (t_on_exit - 15.1u) * 1e9
meas tran valid_high min v(valid) from=10u to=15u

* ---- Injected current ----------------------------------------------------------
meas tran i_on   avg i(vmeas) from=13.5u to=15u
meas tran i_low  avg i(vmeas) from=9.5u  to=12.5u
meas tran i_exit avg i(vmeas) from=17u   to=20u

echo "sequencer_on_period_us = $&on_period_us"
echo "sequencer_on_high_us = $&on_high_us"
echo "sequencer_valid_delay_us = $&valid_delay_us"
echo "sequencer_exit_delay_ns = $&exit_delay_ns"
echo "sequencer_exit_max_v = $&exit_en $&exit_on $&exit_valid"
echo "sequencer_valid_high_v = $&valid_high"
echo "injector_on_current_a = $&i_on"
echo "injector_low_current_a = $&i_low"
echo "injector_exit_current_a = $&i_exit"
rusage time trantime tranpoints
.endc
.end
