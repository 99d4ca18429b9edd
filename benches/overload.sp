* ------------------------------------------------------------------------------
* overload.sp    overload ramp, pulses through the clamp, recovery
* ------------------------------------------------------------------------------

.include fixture_dark.sp

* ---- Photocurrent ---------------------------------------------------------------
* A 0.5 uA/us ramp from 0.5 us to 16.5 us crosses the linear range into
* overload up to 8 uA, so it passes the source current of S at every corner
* and supply. The linear range ends at the first 1 % compression against the
* slope between 0.5 and 1 uA, so the lag of OUT behind the ramp cancels. Its
* top level is taken as the highest OUT on the ramp before IN falls 100 mV
* below dark, well ahead of the clamp, so that it is never below OUT at the
* 1 % point. Pulses of 2, 3, 5 and 20 uA follow from dark, each 4 us long
* with 10 ns edges and 3 us apart.

iph    in     0      pwl(0 0 0.5u 0 16.5u 8u 16.51u 0
+                        19.5u 0 19.51u 2u 23.5u 2u 23.51u 0
+                        26.5u 0 26.51u 3u 30.5u 3u 30.51u 0
+                        33.5u 0 33.51u 5u 37.5u 5u 37.51u 0
+                        40.5u 0 40.51u 20u 44.5u 20u 44.51u 0)

.control
save v(out) v(in) v(xdut.xclamp.inr)
+ @m.xdut.xclamp.xmci.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xclamp.xmcs_1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xclamp.xmcs_2.msky130_fd_pr__nfet_01v8[id]
tran 5n 46.7u

let clamp_a = @m.xdut.xclamp.xmci.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xclamp.xmcs_1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xclamp.xmcs_2.msky130_fd_pr__nfet_01v8[id]
let iph_a = (time - 0.5u) * 0.5
let iph_a = iph_a * (iph_a gt 0) * (time lt 16.5u)
set wr_singlescale
set wr_vecnames
wrdata overload.txt v(out) v(in) clamp_a

* ---- Top of the linear range ---------------------------------------------------
meas tran out_dark find v(out) at=0.45u
meas tran in_dark find v(in) at=0.45u
meas tran in_replica find v(xdut.xclamp.inr) at=0.45u
meas tran leak_dark find clamp_a at=0.45u
meas tran out_lo find v(out) at=1.5u
meas tran out_hi find v(out) at=2.5u
let slope = (out_hi - out_lo) / 500n
let compressed = (v(out) - out_lo) / (slope * (iph_a - 500n) + 1e-12) - 1
meas tran t_top when compressed=-0.01 cross=1 from=2.5u to=16.5u
let in_dip = v(in)[0] - 0.1
meas tran t_dip when v(in)=$&in_dip fall=1 from=0.5u to=16.5u
meas tran out_top max v(out) from=0.5u to=t_dip
meas tran in_top find v(in) at=t_top
meas tran leak_top find clamp_a at=t_top
let linear_range_ua = (t_top - 0.5u) * 0.5 / 1u
let clamp_dark_na = leak_dark / 1n
let clamp_leak_na = leak_top / 1n
let clamp_offset_mv = (in_dark - in_replica) / 1m
print out_dark linear_range_ua out_top in_top clamp_dark_na clamp_leak_na clamp_offset_mv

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
    if time[index] > 16.5u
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

* ---- Pulses ----------------------------------------------------------------------
* Each pulse is held to the highest OUT that the ramp reached at or below its
* current, up to the top level. A pulse inside the linear range is thus held to
* the ramp at the same current, which lags its settled level by a few mV. The
* least OUT counts from 0.5 us after the rising edge to the end of the pulse.
* The edge minimum is OUT's least value within 0.5 us of the rising edge,
* against the dark level just before that pulse.
let t_ref_2 = 4.5u - (4.5u - t_dip) * (t_dip lt 4.5u)
let t_ref_3 = 6.5u - (6.5u - t_dip) * (t_dip lt 6.5u)
let t_ref_5 = 10.5u - (10.5u - t_dip) * (t_dip lt 10.5u)
meas tran ref_2 max v(out) from=0.5u to=$&t_ref_2
meas tran ref_3 max v(out) from=0.5u to=$&t_ref_3
meas tran ref_5 max v(out) from=0.5u to=$&t_ref_5

meas tran dark_2 find v(out) at=19.45u
meas tran dark_3 find v(out) at=26.45u
meas tran dark_5 find v(out) at=33.45u
meas tran dark_20 find v(out) at=40.45u
meas tran edge_2 min v(out) from=19.5u to=20u
meas tran edge_3 min v(out) from=26.5u to=27u
meas tran edge_5 min v(out) from=33.5u to=34u
meas tran edge_20 min v(out) from=40.5u to=41u
meas tran least_2 min v(out) from=20u to=23.5u
meas tran least_3 min v(out) from=27u to=30.5u
meas tran least_5 min v(out) from=34u to=37.5u
meas tran least_20 min v(out) from=41u to=44.5u
meas tran in_least min v(in) from=40.5u to=44.5u

let monotonic_2ua_mv = (least_2 - ref_2) / 1m
let monotonic_3ua_mv = (least_3 - ref_3) / 1m
let monotonic_5ua_mv = (least_5 - ref_5) / 1m
let monotonic_20ua_mv = (least_20 - out_top) / 1m
let monotonic_mv = monotonic_2ua_mv
let monotonic_mv = monotonic_mv - (monotonic_mv - monotonic_3ua_mv) * (monotonic_3ua_mv lt monotonic_mv)
let monotonic_mv = monotonic_mv - (monotonic_mv - monotonic_5ua_mv) * (monotonic_5ua_mv lt monotonic_mv)
let monotonic_mv = monotonic_mv - (monotonic_mv - monotonic_20ua_mv) * (monotonic_20ua_mv lt monotonic_mv)
print monotonic_2ua_mv monotonic_3ua_mv monotonic_5ua_mv monotonic_20ua_mv monotonic_mv

let edge_2ua_mv = (edge_2 - dark_2) / 1m
let edge_3ua_mv = (edge_3 - dark_3) / 1m
let edge_5ua_mv = (edge_5 - dark_5) / 1m
let edge_20ua_mv = (edge_20 - dark_20) / 1m
let edge_min_mv = edge_2ua_mv
let edge_min_mv = edge_min_mv - (edge_min_mv - edge_3ua_mv) * (edge_3ua_mv lt edge_min_mv)
let edge_min_mv = edge_min_mv - (edge_min_mv - edge_5ua_mv) * (edge_5ua_mv lt edge_min_mv)
let edge_min_mv = edge_min_mv - (edge_min_mv - edge_20ua_mv) * (edge_20ua_mv lt edge_min_mv)
print edge_2ua_mv edge_3ua_mv edge_5ua_mv edge_20ua_mv edge_min_mv

* ---- Recovery ------------------------------------------------------------------
meas tran out_after find v(out) at=46.51u
let recovery_mv = abs(out_after - dark_20) / 1m
print in_least out_after recovery_mv
rusage time
.endc

.end
