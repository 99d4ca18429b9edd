* ------------------------------------------------------------------------------
* pfet_01v8.sp    gm/ID sweep of pfet_01v8, tt 27 C
* ------------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option scale=1.0u
.temp 27

* ---- Sources -----------------------------------------------------------------
* Both sources hang from the 1.8 V source node, so their values are |VGS| and
* |VDS| and the written table reads like the nfet one.
vdd  s  0  1.8
vsg  s  g  0
vsd  s  d  0.9

* ---- Devices, W 5 um, one per length -----------------------------------------
vm0p5  d0p5  d  0
vm1    d1    d  0
vm2    d2    d  0
vm4    d4    d  0
vm8    d8    d  0
vm16   d16   d  0
XM0p5  d0p5  g  s  s  sky130_fd_pr__pfet_01v8  w=5  l=0.5  nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
XM1    d1    g  s  s  sky130_fd_pr__pfet_01v8  w=5  l=1    nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
XM2    d2    g  s  s  sky130_fd_pr__pfet_01v8  w=5  l=2    nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
XM4    d4    g  s  s  sky130_fd_pr__pfet_01v8  w=5  l=4    nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
XM8    d8    g  s  s  sky130_fd_pr__pfet_01v8  w=5  l=8    nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
XM16   d16   g  s  s  sky130_fd_pr__pfet_01v8  w=5  l=16   nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58

.control
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set wr_singlescale
set wr_vecnames
option numdgt=10

save v(s) v(g) v(d) i(vm0p5) i(vm1) i(vm2) i(vm4) i(vm8) i(vm16)
save @m.xm0p5.msky130_fd_pr__pfet_01v8[cgg] @m.xm1.msky130_fd_pr__pfet_01v8[cgg]
save @m.xm2.msky130_fd_pr__pfet_01v8[cgg]   @m.xm4.msky130_fd_pr__pfet_01v8[cgg]
save @m.xm8.msky130_fd_pr__pfet_01v8[cgg]   @m.xm16.msky130_fd_pr__pfet_01v8[cgg]

* ---- |VGS| sweep at |VDS| 0.85, 0.9 and 0.95 V -------------------------------
dc vsg 0 1.8 0.005 vsd 0.85 0.95 0.05

let vgs      = v(s) - v(g)
let vds      = v(s) - v(d)
let id_l0p5  = i(vm0p5)
let id_l1    = i(vm1)
let id_l2    = i(vm2)
let id_l4    = i(vm4)
let id_l8    = i(vm8)
let id_l16   = i(vm16)
let cgg_l0p5 = @m.xm0p5.msky130_fd_pr__pfet_01v8[cgg]
let cgg_l1   = @m.xm1.msky130_fd_pr__pfet_01v8[cgg]
let cgg_l2   = @m.xm2.msky130_fd_pr__pfet_01v8[cgg]
let cgg_l4   = @m.xm4.msky130_fd_pr__pfet_01v8[cgg]
let cgg_l8   = @m.xm8.msky130_fd_pr__pfet_01v8[cgg]
let cgg_l16  = @m.xm16.msky130_fd_pr__pfet_01v8[cgg]
setscale vgs
wrdata pfet_01v8.txt vds id_l0p5 id_l1 id_l2 id_l4 id_l8 id_l16 cgg_l0p5 cgg_l1 cgg_l2 cgg_l4 cgg_l8 cgg_l16
.endc
.end
