* ------------------------------------------------------------------------------
* startup.sp    bias start-up from a 0 V supply ramp
* ------------------------------------------------------------------------------

.include ../circuits/sustz_channel.sp

.param tramp = 2u

* ---- Supply ramp, photodiode and load ------------------------------------------
* tref carries the ramp time into the measures.

vdd    vdd    0      pwl(0 0 {tramp} {vdd})
vtref  tref   0      {tramp}
cpd    in     0      1p
cload  out    0      200f
iph    in     0      0

* ---- Tester pins, CLK low, RST_N with the supply -------------------------------

iref   vdd    iref   0
ciref  iref   0      30p
vten   ten_s  0      0
rten   ten_s  ten    1k
vclk   clk_s  0      0
rclk   clk_s  clk    1k
rrst   vdd    rst_n  1k
cvalid valid  0      50f

xdut   vdd 0 in out iref ten clk rst_n valid sustz_channel

.tran 200n {tramp + 60u}

.control
save v(vdd) v(tref) v(out) v(xdut.xcore.t) @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
run

let core = @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let ramp = v(tref)[0]
let stop = time[length(time) - 1]
let average_from = stop - 2u
meas tran final avg core from=$&average_from to=$&stop
meas tran dark avg v(out) from=$&average_from to=$&stop
let ibias_na = final / 1n

* Settled from the last sample of OUT outside 1 mV of its dark level, counted
* from the end of the ramp. The core's dark level follows VBN, so this is the
* time after which the channel can be used.
let outside = abs(v(out) - dark) gt 1m
let settle_us = (vecmax(time * outside) - ramp) / 1u
if settle_us lt 0
  let settle_us = 0
end
meas tran bypass_off when v(xdut.xcore.t)=0.9 rise=1
let bypass_us = (bypass_off - ramp) / 1u
print ibias_na settle_us bypass_us
rusage time
.endc

.end
