* ------------------------------------------------------------------------------
* sustz_core.sp    three-stage transimpedance amplifier core
* ------------------------------------------------------------------------------
* Units of w, l, pd and ps are um, ad and as um2 (the kit sets scale=1u).
* FB is the IN end of Rf and Cf. The channel joins it to IN; the loop bench
* opens that joint with its probe.

.subckt sustz_core VDD VSS IN FB OUT IBIAS READY

* ---- Bias branches -------------------------------------------------------------
* One pfet unit (w=4 l=2) is the mirror cell for every PMOS source, at
* 0.5 uA and gm/ID 15, so that M4 and MSS keep 0.1 V of Vsd,sat at 1.62 V.

xmpb   IBIAS IBIAS VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ VBP diode, 0.5 uA from IBIAS
xrbp   IBIAS VBP   VSS       sky130_fd_pr__res_high_po w=0.35 l=500                                   $ VBP filter, 0.5 MOhm
xcbp   VBP   VDD             sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                      $ VBP filter, 0.8 pF, corner 0.4 MHz

xmpn_1 VBND  VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ VBN leg, 2 units, 1 uA charges CBN at power-up
xmpn_2 VBND  VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmnb_1 VBND  VBND  VSS  VSS  sky130_fd_pr__nfet_01v8 w=4  l=8    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ VBN diode, 2 sink units
xmnb_2 VBND  VBND  VSS  VSS  sky130_fd_pr__nfet_01v8 w=4  l=8    ad=1.16  as=1.16  pd=8.58  ps=8.58
xrbn   VBND  VBN   VSS       sky130_fd_pr__res_high_po w=0.35 l=4000                                  $ VBN filter, 4 MOhm
xcbn   VBN   VSS             sky130_fd_pr__cap_mim_m3_1 w=45 l=45                                      $ VBN filter, 4.2 pF, corner 10 kHz

* ---- Filter bypass at power-up -------------------------------------------------
* The dark level follows VBN, and the 18 us filter time constant would hold OUT
* off its level for over 100 us. XMBY shorts RBN until the timer node T, charged
* from VBP once the bias runs, crosses the inverter threshold. T sits at VDD
* afterwards, so the timer draws no current in operation.

xmtc   T     VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=8  ad=0.145 as=0.145 pd=1.58  ps=1.58   $ timer charge, about 50 nA at tt
xct    T     VSS             sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                      $ timer, 0.8 pF, about 14 us at tt
xmtip  FAST  T     VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter, long L limits the crowbar
xmtin  FAST  T     VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter
xmby   VBND  FAST  VBN  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bypass, 1 fF of gate, 0.4 mV on VBN at turn-off

* ---- Ready output --------------------------------------------------------------

xmrp   READY FAST  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter on FAST
xmrn   READY FAST  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- Input follower F ----------------------------------------------------------

xmf    VDD   IN    A    VSS  sky130_fd_pr__nfet_01v8 w=40 l=2    ad=11.6  as=11.6  pd=80.6  ps=80.6   $ gm/ID 24 at 1 uA, 80 um2 for flicker
xr1    A     VSS   VSS       sky130_fd_pr__res_high_po w=0.35 l=550                                   $ 0.53 MOhm, 1 uA at V(A) of 0.53 V

* ---- Gain stage G with self-bootstrapped load ----------------------------------
* M3 holds Y one Vsg above B, so ML sees a fixed Vsd and mirrors MD at N = 1.
* MS, M3, MD and ML share L = 0.2 um, so their Vsg track across the crossings.
* M3 runs at the current density of MS, so Y stays at OUT and M4 keeps the
* headroom of the output source. MD and ML run at 1.7 times that density, so
* G sits about 40 mV below B. Lengths near 0.25 um are avoided, because the
* kit's ss and ff parameters give a negative Eta0 there. The sink is long so
* that its gds, which ML multiplies into B with a negative sign, stays far
* below gds of MG.

xmg    B     A     VSS  VSS  sky130_fd_pr__nfet_01v8 w=40 l=2    ad=11.6  as=11.6  pd=80.6  ps=80.6   $ gm/ID 22 at 2.5 uA, 80 um2 for flicker
xml    B     G     Y    Y    sky130_fd_pr__pfet_01v8 w=30 l=0.2  ad=8.7   as=8.7   pd=60.6  ps=60.6   $ load, N = 1 against MD
xmd    G     G     Y    Y    sky130_fd_pr__pfet_01v8 w=30 l=0.2  ad=8.7   as=8.7   pd=60.6  ps=60.6   $ load diode, gm/ID 15 at 2.5 uA, 24 fF at G
xm3    VSS   B     Y    Y    sky130_fd_pr__pfet_01v8 w=20 l=0.2  ad=5.8   as=5.8   pd=40.6  ps=40.6   $ bootstrap follower, 1 uA at the density of MS
xm4_1  Y     VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 12 units, 6 uA into Y
xm4_2  Y     VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xm4_3  Y     VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xm4_4  Y     VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xm4_5  Y     VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xm4_6  Y     VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xm4_7  Y     VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xm4_8  Y     VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xm4_9  Y     VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xm4_10 Y     VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xm4_11 Y     VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xm4_12 Y     VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmk_1  G     VBN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4  l=8    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ sink, 5 units, 2.5 uA, gm/ID 17
xmk_2  G     VBN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4  l=8    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmk_3  G     VBN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4  l=8    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmk_4  G     VBN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4  l=8    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmk_5  G     VBN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4  l=8    ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---- Compensation --------------------------------------------------------------

xrc    B     C     VSS       sky130_fd_pr__res_high_po w=0.35 l=200                                   $ Rc 0.2 MOhm, four 50 um segments
xcc    C     VSS             sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                      $ Cc 0.8 pF, lead zero 1.0 MHz

* ---- Level shift S -------------------------------------------------------------

xms    VSS   B     OUT  OUT  sky130_fd_pr__pfet_01v8 w=60 l=0.2  ad=17.4  as=17.4  pd=120.6 ps=120.6  $ gm/ID 15 at 3 uA, B clears 0.25 V at sf 0 C
xmss_1 OUT   VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 6 units, 3 uA source
xmss_2 OUT   VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmss_3 OUT   VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmss_4 OUT   VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmss_5 OUT   VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmss_6 OUT   VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---- Feedback ------------------------------------------------------------------

xrf    OUT   FB    VSS       sky130_fd_pr__res_high_po w=0.69 l=425                                   $ Rf 200 kOhm
xcf    OUT   FB              sky130_fd_pr__cap_mim_m3_1 w=8  l=8                                       $ Cf 0.13 pF

.ends sustz_core
