* ------------------------------------------------------------------------------
* teststep.sp    test-mode step against a bench-source step
* ------------------------------------------------------------------------------
* 0 to 4 us      bench photocurrent step of 500 nA, test mode off
* 4 us           TEST_EN rises, CLK runs at 8 MHz
* 12.3 us        VALID, then INJ_ON steps are measured
* 25 us          TEST_EN falls and CLK stops on the same edge, INJ_ON high
* 27 us          OUT must be back at its dark level
* With t_power above zero, VDD and RST_N ramp from 0 V over tramp first, the
* tester current starts 1 us after the ramp, and every event above moves
* later by t_power.
* With powerup_en at 1, TEST_EN rises with VDD and CLK runs from the start of
* the ramp. The sequencer then waits for READY, the steps after VALID run until
* TEST_EN falls at t_exit_en with CLK stopped, and the bench-source step
* follows 3 us later.
* With dip at 1 as well, VDD falls to dip_level in 1 us at t_dip, stays there
* 10 us and returns in 1 us, while TEST_EN stays high and CLK runs. TEST_EN
* falls t_hold after the end of the ramp or the dip.
* t_clock_en delays the clock's start. On a slow ramp at ss_hot the solver
* takes minutes per microsecond while clock edges meet a supply of a few
* millivolts, so the 200 us ramp starts the clock at 5 us (40 to 45 mV).

.include ../circuits/sustz_channel.sp

.param iph_step = 500n
.param iref_test = 500n
.param t_exit = 25u
.param t_power = 0
.param tramp = 2u
.param powerup_en = 0
.param dip = 0
.param dip_level = 1.0
.param t_dip = {dip > 0.5 ? 40u : 1}
.param t_supply = {dip > 0.5 ? t_dip + 12u : tramp}
.param t_hold = 54u
.param t_clock_en = 0
.param t_exit_en = {t_hold + t_supply}
.param c_iref = 30p
.param v_start = {t_power > 0 || powerup_en > 0 ? 0 : vdd}
.param i_start = {t_power > 0 || powerup_en > 0 ? 0 : iref_test}

* ---- Schedule of the case ------------------------------------------------------

.param t_test_end = {powerup_en > 0 ? t_exit_en : t_power + t_exit}
.param t_bench = {powerup_en > 0 ? t_exit_en + 3u : t_power + 1u}
.param t_enable = {powerup_en > 0 ? 1n : t_power + 4u}
.param t_clock = {t_clock_en + (powerup_en > 0 ? 0 : t_power)}
.param clocks = {floor((t_test_end - t_clock) / 125n + 0.5)}
.param t_stop = {t_test_end + (powerup_en > 0 ? 8u : 2u)}
.param t_dark = {powerup_en > 0 ? t_stop - 0.5u : t_power + 0.5u}
* IREF_TEST rises iref_lead before TEST_EN, by default 1 us after the ramp.
.param iref_lead = {t_enable - tramp - 1u}
.csparam t_power = {t_power}
.csparam t_test_end = {t_test_end}
.csparam t_stop = {t_stop}
.csparam t_dark = {t_dark}

* ---- Supply, photodiode and load -----------------------------------------------

vdd    vdd    0      pwl(0 {v_start} {tramp} {vdd} {t_dip} {vdd} {t_dip + 1u} {dip_level} {t_dip + 11u} {dip_level} {t_dip + 12u} {vdd})
cpd    in     0      1p
cload  out    0      200f
iph    in     0      pulse(0 {iph_step} {t_bench} 20n 20n 1.98u 100u)
vctl   ctl    0      pulse(0 1 {t_bench} 20n 20n 1.98u 100u)

* ---- Tester --------------------------------------------------------------------
* The 500 nA reference runs into c_iref of pad and cable. The clock stops on the
* edge where TEST_EN falls, 200 cycles after it starts in the standard case.

iref   vdd    iref   pwl(0 {i_start} {t_enable - iref_lead} {i_start} {t_enable - iref_lead + 20n} {iref_test})
ciref  iref   0      {c_iref}
vten   ten_s  0      pwl(0 0 {t_enable} 0 {t_enable + (powerup_en > 0 ? tramp - 1n : 2n)} {vdd} {t_test_end} {vdd} {t_test_end + 2n} 0)
rten   ten_s  ten    1k
vclk   clk_s  0      pulse(0 {vdd} {t_clock} 2n 2n 60.5n 125n {clocks})
rclk   clk_s  clk    1k
vrst   rst_s  0      pwl(0 {v_start} {tramp} {vdd})
rrst   rst_s  rst_n  1k
cvalid valid  0      50f

xdut   vdd 0 in out iref ten clk rst_n valid sustz_channel

.control
save v(out) v(ctl) v(valid) v(xdut.inj_on) v(xdut.inj_en) v(iref)
tran 100n $&t_stop

* The dark level comes before the sequence, or at the end of the record when
* the bench step follows the exit.
let dark_to = t_dark + 0.45u
let settled_from = t_test_end + 1.5u
let settled_to = t_test_end + 2u
meas tran dark avg v(out) from=$&t_dark to=$&dark_to
meas tran settled avg v(out) from=$&settled_from to=$&settled_to
meas tran t_valid when v(valid)=0.9 rise=1
let pin_from = t_test_end - 1u
meas tran iref_pin_v avg v(iref) from=$&pin_from to=$&t_test_end
let exit_residual_mv = (settled - dark) / 1m
let valid_us = (t_valid - t_power) / 1u
print exit_residual_mv valid_us

set wr_singlescale
set wr_vecnames
wrdata teststep.txt v(out) v(ctl) v(valid) v(xdut.inj_on)
rusage time
.endc

.end
