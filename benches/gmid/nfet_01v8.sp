* ------------------------------------------------------------------------------
* nfet_01v8.sp    gm/ID sweep of nfet_01v8, tt 27 C
* ------------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option scale=1.0u
.temp 27

* ---- Sources -----------------------------------------------------------------
vgs  g  0  0
vds  d  0  0.9

* ---- Devices, W 5 um, one per length -----------------------------------------
* Each drain has its own 0 V ammeter, so every length shares one sweep.
vm0p5  d  d0p5  0
vm1    d  d1    0
vm2    d  d2    0
vm4    d  d4    0
vm8    d  d8    0
vm16   d  d16   0
XM0p5  d0p5  g  0  0  sky130_fd_pr__nfet_01v8  w=5  l=0.5  nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
XM1    d1    g  0  0  sky130_fd_pr__nfet_01v8  w=5  l=1    nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
XM2    d2    g  0  0  sky130_fd_pr__nfet_01v8  w=5  l=2    nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
XM4    d4    g  0  0  sky130_fd_pr__nfet_01v8  w=5  l=4    nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
XM8    d8    g  0  0  sky130_fd_pr__nfet_01v8  w=5  l=8    nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
XM16   d16   g  0  0  sky130_fd_pr__nfet_01v8  w=5  l=16   nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58

.control
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set wr_singlescale
set wr_vecnames
option numdgt=10

save v(g) v(d) i(vm0p5) i(vm1) i(vm2) i(vm4) i(vm8) i(vm16)
save @m.xm0p5.msky130_fd_pr__nfet_01v8[cgg] @m.xm1.msky130_fd_pr__nfet_01v8[cgg]
save @m.xm2.msky130_fd_pr__nfet_01v8[cgg]   @m.xm4.msky130_fd_pr__nfet_01v8[cgg]
save @m.xm8.msky130_fd_pr__nfet_01v8[cgg]   @m.xm16.msky130_fd_pr__nfet_01v8[cgg]

* ---- VGS sweep at VDS 0.85, 0.9 and 0.95 V -----------------------------------
dc vgs 0 1.8 0.005 vds 0.85 0.95 0.05

let vgs      = v(g)
let vds      = v(d)
let id_l0p5  = i(vm0p5)
let id_l1    = i(vm1)
let id_l2    = i(vm2)
let id_l4    = i(vm4)
let id_l8    = i(vm8)
let id_l16   = i(vm16)
let cgg_l0p5 = @m.xm0p5.msky130_fd_pr__nfet_01v8[cgg]
let cgg_l1   = @m.xm1.msky130_fd_pr__nfet_01v8[cgg]
let cgg_l2   = @m.xm2.msky130_fd_pr__nfet_01v8[cgg]
let cgg_l4   = @m.xm4.msky130_fd_pr__nfet_01v8[cgg]
let cgg_l8   = @m.xm8.msky130_fd_pr__nfet_01v8[cgg]
let cgg_l16  = @m.xm16.msky130_fd_pr__nfet_01v8[cgg]
setscale vgs
wrdata nfet_01v8.txt vds id_l0p5 id_l1 id_l2 id_l4 id_l8 id_l16 cgg_l0p5 cgg_l1 cgg_l2 cgg_l4 cgg_l8 cgg_l16
.endc
.end
