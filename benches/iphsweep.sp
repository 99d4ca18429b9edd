* ------------------------------------------------------------------------------
* iphsweep.sp    DC transfer from 0 to 3 uA of photocurrent
* ------------------------------------------------------------------------------

.include fixture_dark.sp

iph    in     0      0

.control
save v(out) @m.xdut.xcore.xms.msky130_fd_pr__pfet_01v8[id]
dc iph 0 3.1u 50n

let ms_ua = @m.xdut.xcore.xms.msky130_fd_pr__pfet_01v8[id] / 1u
set wr_singlescale
set wr_vecnames
wrdata iphsweep.txt v(out) ms_ua

meas dc out_dark find v(out) at=0
meas dc out_500n find v(out) at=500n
meas dc out_1u find v(out) at=1u
meas dc out_3u find v(out) at=3u
meas dc ms_min_ua min ms_ua
let z_500n_kohm = (out_500n - out_dark) / 500n / 1k
let z_1u_kohm = (out_1u - out_dark) / 1u / 1k
let z_3u_kohm = (out_3u - out_dark) / 3u / 1k
let compression_3u_pct = 100 * (1 - z_3u_kohm / z_500n_kohm)
print z_500n_kohm z_1u_kohm z_3u_kohm compression_3u_pct ms_min_ua

* Linear range: the first photocurrent that is compressed by 1 %. Nothing
* else rests on it, so a sweep that stays linear leaves it unmeasured.
let iph_a = vector(length(v(out))) * 50n
let compressed = (v(out) - out_dark) / (iph_a * z_500n_kohm * 1k + 1e-12) - 1
meas dc linear_range when compressed=-0.01 cross=1 from=100n
rusage time
.endc

.end
