* ------------------------------------------------------------------------------
* core.sp    transimpedance of the core alone
* ------------------------------------------------------------------------------
* IBIAS draws the 0.25 uA that sustz_bias sinks from the VBP diode.

.include ../circuits/sustz_core.sp

* ---- Supply, bias and loads ----------------------------------------------------

vdd    vdd    0      {vdd}
ibias  ibias  0      0.25u
cpd    in     0      1p
cload  out    0      200f
iph    in     0      dc 0 ac 1

xdut   vdd 0 in in out ibias ready sustz_core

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
rusage time
.endc

.end
