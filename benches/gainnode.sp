* ------------------------------------------------------------------------------
* gainnode.sp    conductance at the gain node B, open loop
* ------------------------------------------------------------------------------
* The loop is closed for DC through a large inductor and driven through a large
* capacitor, so at 10 Hz the core runs open loop at its own operating point.
* Cc is open there, and B sees MG, its load and the gate of MS only.

.include ../circuits/sustz_channel.sp

* ---- Supply, photodiode and load -----------------------------------------------

vdd    vdd    0      {vdd}
cpd    in     0      1p
cload  out    0      200f

* ---- Tester pins, test mode off ------------------------------------------------

iref   vdd    iref   0
ciref  iref   0      30p
vten   ten_s  0      0
rten   ten_s  ten    1k
vclk   clk_s  0      0
rclk   clk_s  clk    1k
vrst   rst_s  0      {vdd}
rrst   rst_s  rst_n  1k
cvalid valid  0      50f

* ---- Core with the loop opened for AC ------------------------------------------

xbias  vdd 0 ibias iclamp iinj                         sustz_bias
xcore  vdd 0 in fb out ibias ready                     sustz_core
xclamp vdd 0 in out iclamp                             sustz_clamp
xinj   vdd 0 in iref ten inj_en inj_on iinj ref_ok     sustz_injector
xseq   vdd 0 clk rst_n ten vdd vdd inj_en inj_on valid sustz_sequencer
cwire  ibias  0      10f
cwirec iclamp 0      10f
cwirei iinj   0      10f

lopen  fb     in     1e9
cdrive drive  in     1
vdrive drive  0      dc 0 ac 1

* ---- Plain PMOS source load at the same current and drain voltage --------------
* Five mirror units at the core's VBP carry the load current of ML. Its drain
* is held at the DC level of B, through a low-pass that keeps the AC of B
* away, to read its own conductance beside the bootstrapped one.

bgate  gcopy  0      v = v(xcore.vbp)
rgate  gcopy  pgate  1g
cgate  pgate  0      1
bdrain dcopy  0      v = v(xcore.b)
ldrain dcopy  pdrain 1e9
cdrain pdrain 0      1
vplain pdrain pd     dc 0 ac 1
xpl1   pd pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xpl2   pd pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xpl3   pd pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xpl4   pd pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xpl5   pd pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* ---- Replicas of MG and one sink unit at the core's operating point -----------
* The extracted core has renumbered devices, so gm and gds are read from bench
* copies whose gate and drain are held at the DC levels of the core's nodes.
* Each copy draws its own mismatch, about 1 % of gm for the copy of MG. The
* sink unit carries its source resistor, and its conductance is read from the
* AC current of vsink.

bga    gacopy 0      v = v(xcore.a)
rga    gacopy ga     1g
cga    ga     0      1
bgb    gbcopy 0      v = v(xcore.b)
lgb    gbcopy gb     1e9
cgb    gb     0      1
xrepg  gb ga 0 0 sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

bgn    gncopy 0      v = v(xcore.vbn)
rgn    gncopy gn     1g
cgn    gn     0      1
bgg    ggcopy 0      v = v(xcore.g)
lgg    ggcopy gg     1e9
cgg    gg     0      1
vsink  gg     gsd    dc 0 ac 1
xreps  gsd gn ks 0 sky130_fd_pr__nfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreprs ks  0  0    sky130_fd_pr__res_high_po w=0.35 l=80 

.control
ac lin 1 10 10
let gm_g = @m.xrepg.msky130_fd_pr__nfet_01v8[gm]
let gds_g = @m.xrepg.msky130_fd_pr__nfet_01v8[gds]
let id_g = @m.xrepg.msky130_fd_pr__nfet_01v8[id]
let id_unit = @m.xreps.msky130_fd_pr__nfet_01v8[id]
let gds_unit = abs(real(i(vsink)))
let gb_ns = -real(gm_g * v(xcore.a) / v(xcore.b)) / 1n
let gb_plain_ns = (real(gds_g) + abs(real(i(vplain)))) / 1n

* N gds of the whole sink is I(ML) gds/ID of one unit, whatever the unit count,
* because I(ML) = N I(MD) and the sink carries I(MD).
let sink_ratio = real(id_g * gds_unit / id_unit / gds_g)
let dc_gain_db = db(v(xcore.b) / v(xcore.a))
print gb_ns gb_plain_ns sink_ratio dc_gain_db
rusage time
.endc

.end
