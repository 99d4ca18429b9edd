* bias start-up from a 0 V supply ramp
* ------------------------------------------------------------------------------
* bias_startup.sp  bias start-up from a 0 V supply ramp
* ------------------------------------------------------------------------------

* ---- Corner and ramp ------------------------------------------------------------
* bias_run.spice is written into the run folder by mk/bias.mk. It holds the
* model header, .temp and the parameters vsupply, tramp, tstop and ileak.
.include bias_run.spice
.include ../../circuits/sustz_bias.sp

* ---- Bias with its core load ----------------------------------------------------
.subckt bias_channel VDD VSS
xbias VDD VSS IBIAS ICLAMP IINJ sustz_bias
XMLOAD IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ core VBP diode
XMLOADC ICLAMP ICLAMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ clamp mirror diode
.ends bias_channel

Vdd vdd 0 PWL(0 0 {tramp} {vsupply})
xdut vdd 0 bias_channel

* Leak stress on the core gate line, zero in normal runs
Ileak xdut.xbias.vn 0 {ileak}

.csparam tramp={tramp}
.csparam tstop={tstop}
.save v(vdd) i(vdd) v(xdut.ibias)
.save @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xbias.xmno.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xbias.xmspp.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1
let tstep = tstop / 4000
tran $&tstep $&tstop uic

* ---- Core current and settling ---------------------------------------------------
* The core carries two equal branches, so twice the unit drain current is the
* core current.
let branch = @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let core = 2 * branch
let ibias = @m.xdut.xbias.xmno.msky130_fd_pr__nfet_01v8[id]
let startup = abs(@m.xdut.xbias.xmspp.msky130_fd_pr__pfet_01v8[id])
let supply = -i(vdd)
* A missing vector leaves present at 0, so the check fails.
let present = 0
let present = length(core) + length(ibias) + length(startup) + length(supply)
if present < 4 * length(time)
  echo "bias_startup: FAIL a saved vector is missing"
  quit 1
end
let last = length(core) - 1
let core_end = core[last]
let upper = 1.01 * core_end
let lower = 0.99 * core_end
* A failed measure leaves the vector as it was, so each is preset to -1.
let t_low = -1
let t_high = -1
meas tran t_low when core=lower cross=last
meas tran t_high when core=upper cross=last
if t_low < 0
  echo "bias_startup: FAIL core current never reached 99 % of its end value"
  quit 1
end
let settle = t_low
if t_high > t_low
  let settle = t_high
end
let settle_ramp = settle - $&tramp

* ---- Pass conditions --------------------------------------------------------------
if core_end < 100e-9
  echo "bias_startup: FAIL core current $&core_end below 100 nA, the bias did not start"
  quit 1
end
if startup[last] > 50e-9
  echo "bias_startup: FAIL start-up branch draws $&startup[$&last] A once running"
  quit 1
end

let core_na     = core_end * 1e9
let ibias_na    = ibias[last] * 1e9
let startup_na  = startup[last] * 1e9
let supply_na   = supply[last] * 1e9
let vibias_v    = v(xdut.ibias)[last]
let settle_us   = settle * 1e6
let after_ramp_us = settle_ramp * 1e6
echo "result core_na $&core_na"
echo "result ibias_na $&ibias_na"
echo "result startup_na $&startup_na"
echo "result supply_na $&supply_na"
echo "result vibias_v $&vibias_v"
echo "result settle_us $&settle_us"
echo "result settle_after_ramp_us $&after_ramp_us"
quit 0
.endc
.end
