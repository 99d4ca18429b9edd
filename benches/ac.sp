* ------------------------------------------------------------------------------
* ac.sp    closed-loop transimpedance of the channel
* ------------------------------------------------------------------------------

.include fixture_dark.sp

.param iphdc = 0

iph    in     0      dc {iphdc} ac 1

.control
ac dec 50 100 100meg

let z = mag(v(out))
meas ac z10k find z at=10k
meas ac zmax max z from=10k to=100meg
let zn = z / z10k
meas ac f3db when zn=0.70711 fall=1

let zt_10k_kohm = z10k / 1k
let bw_mhz = f3db / 1meg
let peaking_db = 20 * log10(zmax / z10k)
print zt_10k_kohm bw_mhz peaking_db

set wr_singlescale
set wr_vecnames
wrdata ac.txt z
rusage time
.endc

.end
