* ------------------------------------------------------------------------------
* channel.sp    step transimpedance from 500 nA photocurrent pulses
* ------------------------------------------------------------------------------

.include fixture_dark.sp

* ---- Photocurrent pulses -------------------------------------------------------
* ctl marks the light edges for the step-gain measurement.

.param iph_step = 500n

iph    in     0      pulse(0 {iph_step} 2u 20n 20n 3.98u 8u)
vctl   ctl    0      pulse(0 1 2u 20n 20n 3.98u 8u)

.control
save v(out) v(ctl)
tran 100n 18u
meas tran dark avg v(out) from=1u to=1.95u
let dark_mv = dark / 1m
print dark_mv
set wr_singlescale
set wr_vecnames
wrdata channel.txt v(out) v(ctl)
rusage time
.endc

.end
