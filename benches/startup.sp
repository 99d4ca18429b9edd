* ------------------------------------------------------------------------------
* startup.sp    bias start-up from a 0 V supply ramp
* ------------------------------------------------------------------------------

.include ../circuits/sustz_channel.sp

.param tramp     = 2u
.param dip       = 0
.param dip_level = 0.5

* ---- Supply dip ----------------------------------------------------------------
* With dip = 1, VDD falls to dip_level over tfall once the channel has settled,
* stays there for thold and returns over tup. Otherwise the dip lies past the
* end of the run.

.param tfall = 1u
.param thold = 10u
.param tup   = 1u
.param tdown = {dip > 0.5 ? tramp + 40u : 1}
.param tback = {tdown + tfall + thold + tup}

* ---- Run length ----------------------------------------------------------------
* The dark level is the mean of OUT over the last 2 us, 200 us after the ramp
* or the return. The filters settle over tens of microseconds, and a dark
* level taken earlier would shift the 1 mV band.

.param tsettled = 200u
.param tstop    = {dip > 0.5 ? tback + tsettled : tramp + tsettled}

* ---- Supply ramp, photodiode and load ------------------------------------------
* tref, tdn, tbk, tfl and tup carry the ramp end, the start of the dip, the
* return from it and its two edges into the measures.

vdd    vdd    0      pwl(0 0 {tramp} {vdd} {tdown} {vdd} {tdown + tfall} {dip_level} {tdown + tfall + thold} {dip_level} {tback} {vdd})
vtref  tref   0      {tramp}
vtdown tdn    0      {tdown}
vtback tbk    0      {tback}
vtfall tfl    0      {tfall}
vtup   tup    0      {tup}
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

.tran 200n {tstop}

.control
save v(vdd) v(tref) v(tdn) v(tbk) v(tfl) v(tup) v(out) v(xdut.xcore.t) v(xdut.ready) @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
run

let core = @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let ramp = v(tref)[0]
let down = v(tdn)[0]
let back = v(tbk)[0]
let stop = time[length(time) - 1]
let average_from = stop - 2u
meas tran final avg core from=$&average_from to=$&stop
meas tran dark avg v(out) from=$&average_from to=$&stop
let ibias_na = final / 1n

* Settled from the last sample of OUT outside 1 mV of its settled dark level,
* counted from the end of the ramp. The core's dark level follows VBN, so this
* is the time after which the channel can be used.
let outside = abs(v(out) - dark) gt 1m
let before_dip = time lt down
let settle_us = (vecmax(time * outside * before_dip) - ramp) / 1u
if settle_us lt 0
  let settle_us = 0
end
meas tran bypass_off when v(xdut.xcore.t)=0.9 rise=1
let bypass_us = (bypass_off - ramp) / 1u
print ibias_na settle_us bypass_us

* Ramp case: the supply at the last rise of READY through 0.9 V, where the
* sequencer's input bridge reads it. A READY that follows VDD from the start
* reads 0.9 V here.
if back ge stop
  meas tran ready_at when v(xdut.ready)=0.9 rise=last
  meas tran ready_rise_v find v(vdd) at=ready_at
  print ready_rise_v
end

* Dip case, timed from the return of VDD to its level. READY is judged over
* the flat part of the dip from 1 us after VDD reaches its level, which leaves
* the detector that long to empty the timer.
if back lt stop
  let dip_settle_us = (vecmax(time * outside) - back) / 1u
  if dip_settle_us lt 0
    let dip_settle_us = 0
  end
  let flat_from = down + v(tfl)[0] + 1u
  let flat_to = back - v(tup)[0]
  meas tran ready_dip_v max v(xdut.ready) from=$&flat_from to=$&flat_to
  print dip_settle_us ready_dip_v
end
rusage time
.endc

.end
