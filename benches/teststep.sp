* ------------------------------------------------------------------------------
* teststep.sp    test-mode step against a bench-source step
* ------------------------------------------------------------------------------
* 0 to 4 us      bench photocurrent step of 500 nA, test mode off
* 4 us           TEST_EN rises, CLK runs at 8 MHz
* 12.3 us        VALID, then INJ_ON steps are measured
* 25 us          TEST_EN falls and CLK stops on the same edge, INJ_ON high
* 27 us          OUT must be back at its dark level

.include ../circuits/sustz_channel.sp

.param iph_step = 500n
.param iref_test = 500n
.param t_exit = 25u

* ---- Supply, photodiode and load -----------------------------------------------

vdd    vdd    0      {vdd}
cpd    in     0      1p
cload  out    0      200f
iph    in     0      pulse(0 {iph_step} 1u 20n 20n 1.98u 100u)
vctl   ctl    0      pulse(0 1 1u 20n 20n 1.98u 100u)

* ---- Tester --------------------------------------------------------------------
* The 500 nA reference runs from power-up into 30 pF of pad and cable. The
* clock stops after 200 cycles, on the edge where TEST_EN falls.

iref   vdd    iref   {iref_test}
ciref  iref   0      30p
vten   ten_s  0      pwl(0 0 4u 0 4.002u {vdd} {t_exit} {vdd} {t_exit + 2n} 0)
rten   ten_s  ten    1k
vclk   clk_s  0      pulse(0 {vdd} 0 2n 2n 60.5n 125n 200)
rclk   clk_s  clk    1k
vrst   rst_s  0      {vdd}
rrst   rst_s  rst_n  1k
cvalid valid  0      50f

xdut   vdd 0 in out iref ten clk rst_n valid sustz_channel

.control
save v(out) v(ctl) v(valid) v(xdut.inj_on) v(xdut.inj_en)
tran 10n 27u

meas tran dark avg v(out) from=0.5u to=0.95u
meas tran settled avg v(out) from=26.5u to=27u
meas tran t_valid when v(valid)=0.9 rise=1
let exit_residual_mv = (settled - dark) / 1m
let valid_us = t_valid / 1u
print exit_residual_mv valid_us

set wr_singlescale
set wr_vecnames
wrdata teststep.txt v(out) v(ctl) v(valid) v(xdut.inj_on)
rusage time
.endc

.end
