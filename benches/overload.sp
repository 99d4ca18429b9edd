* ------------------------------------------------------------------------------
* overload.sp    20 uA photocurrent pulse and recovery
* ------------------------------------------------------------------------------

.include fixture_dark.sp

* ---- Photocurrent ---------------------------------------------------------------
* A 0.5 uA/us ramp from 0.5 us to 10.5 us crosses the linear range into
* overload, and the 20 uA pulse follows from dark. The linear range ends at
* the first 1 % compression against the slope between 0.5 and 1 uA, so the
* lag of OUT behind the ramp cancels. Its top level is taken as the highest
* OUT on the ramp before IN falls 100 mV below dark, well ahead of the clamp,
* so that it is never below OUT at the 1 % point.

iph    in     0      pwl(0 0 0.5u 0 10.5u 5u 10.51u 0 13.5u 0 13.51u 20u 17.5u 20u 17.51u 0)

.control
save v(out) v(in) v(xdut.xclamp.vc) v(xdut.xclamp.d) v(xdut.xclamp.inr)
+ @m.xdut.xclamp.xmci.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xclamp.xmcs_1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xclamp.xmcs_2.msky130_fd_pr__nfet_01v8[id]
tran 5n 19.7u

let clamp_a = @m.xdut.xclamp.xmci.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xclamp.xmcs_1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xclamp.xmcs_2.msky130_fd_pr__nfet_01v8[id]
let iph_a = (time - 0.5u) * 0.5
let iph_a = iph_a * (iph_a > 0) * (time < 10.5u)
set wr_singlescale
set wr_vecnames
wrdata overload.txt v(out) v(in) clamp_a v(xdut.xclamp.vc) v(xdut.xclamp.d)

* ---- Top of the linear range ---------------------------------------------------
meas tran out_dark find v(out) at=0.45u
meas tran in_dark find v(in) at=0.45u
meas tran in_replica find v(xdut.xclamp.inr) at=0.45u
meas tran out_lo find v(out) at=1.5u
meas tran out_hi find v(out) at=2.5u
let slope = (out_hi - out_lo) / 500n
let compressed = (v(out) - out_lo) / (slope * (iph_a - 500n) + 1e-12) - 1
meas tran t_top when compressed=-0.01 cross=1 from=2.5u to=10.5u
let in_dip = v(in)[0] - 0.1
meas tran t_dip when v(in)=$&in_dip fall=1 from=0.5u
meas tran out_top max v(out) from=0.5u to=t_dip
meas tran in_top find v(in) at=t_top
meas tran leak_top find clamp_a at=t_top
let linear_range_ua = (t_top - 0.5u) * 0.5 / 1u
let clamp_leak_na = leak_top / 1n
let clamp_offset_mv = (in_dark - in_replica) / 1m
print out_dark linear_range_ua out_top in_top clamp_leak_na clamp_offset_mv

* ---- Fall on the ramp -----------------------------------------------------------
* The largest fall of OUT below its running peak between the top of the linear
* range and the end of the ramp. meas has no running maximum, so this is a loop.
let out_ramp = v(out)
let peak = out_ramp[0]
let fall = 0
let index = 0
let last = length(out_ramp)
while index < last
  if time[index] > t_top
    if time[index] > 10.5u
      break
    end
    if out_ramp[index] > peak
      let peak = out_ramp[index]
    end
    if peak - out_ramp[index] > fall
      let fall = peak - out_ramp[index]
    end
  else
    let peak = out_ramp[index]
  end
  let index = index + 1
end
let ramp_fall_mv = fall / 1m
print ramp_fall_mv

* ---- Pulse and recovery ---------------------------------------------------------
meas tran out_dark_pulse find v(out) at=13.45u
meas tran out_least min v(out) from=14u to=17.5u
meas tran in_least min v(in) from=13.5u to=17.5u
meas tran out_after find v(out) at=19.51u
let monotonic_mv = (out_least - out_top) / 1m
let recovery_mv = abs(out_after - out_dark_pulse) / 1m
print out_dark_pulse out_least in_least out_after monotonic_mv recovery_mv
rusage time
.endc

.end
