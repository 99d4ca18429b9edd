* ------------------------------------------------------------------------------
* sustz_core.sp    three-stage transimpedance amplifier core
* ------------------------------------------------------------------------------
* Units of w, l, pd and ps are um, ad and as um2 (the kit sets scale=1u).
* FB is the IN end of Rf and Cf. The channel joins it to IN; the loop bench
* opens that joint with its probe.
*
* Every MOS is written with the fingers of its drawing (w total, nf fingers).
* Under ngbehavior=hsa the kit's bins follow w/nf, which a one-device run
* showed to give exactly the current of nf repeated instances of one finger,
* while plain ngspice bins on the whole w. ad, as, pd and ps count the shared
* 0.29 um strips, and the node named in a comment gets the fewer strips.

.subckt sustz_core VDD VSS IN FB OUT IBIAS READY

* ---- Bias branches -------------------------------------------------------------
* One pfet unit (w=4 l=2, two 2 um fingers) is the mirror cell for every PMOS
* source, at 0.5 uA and gm/ID 15, so that M4 and MSS keep 0.1 V of Vsd,sat at
* 1.62 V. The VBP diode and the VBN leg are one finger of that unit at 0.25 uA,
* and the VBN diode is two sink units in series with twice their resistor, so
* every bias node keeps the voltage that it had with whole units. A single
* sink unit of half the width is avoided, because it ran 3 to 7 % below the
* density of the sink over the corners.
* Each filter is 2.14 MOhm and 3.72 pF, with its resistor drawn as 50 straight
* segments of 43 um under its own MIM, so the two take about equal areas.

xmpb   IBIAS IBIAS VDD  VDD  sky130_fd_pr__pfet_01v8 w=2  l=2  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ VBP diode, one finger, 0.25 uA from IBIAS
xrbp   IBIAS VBP   VSS       sky130_fd_pr__res_high_po w=0.35 l=2150                                       $ VBP filter, 2.14 MOhm
xcbp   VBP   VDD             sky130_fd_pr__cap_mim_m3_1 w=43 l=43                                           $ VBP filter, 3.72 pF, corner 20 kHz

xmpn   VBND  VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=2  l=2  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ VBN leg, one finger, 0.25 uA
xmnb_1 VBND  VBND  VBNM VSS  sky130_fd_pr__nfet_01v8 w=4  l=20 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ VBN diode, longest bin for its noise
xmnb_2 VBNM  VBND  NS1  VSS  sky130_fd_pr__nfet_01v8 w=4  l=20 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xrn    NS1   VSS   VSS       sky130_fd_pr__res_high_po w=0.35 l=148                                        $ 139 kOhm, 7 % under twice that of a sink unit
xrbn   VBND  VBN   VSS       sky130_fd_pr__res_high_po w=0.35 l=2150                                       $ VBN filter, 2.14 MOhm
xcbn   VBN   VSS             sky130_fd_pr__cap_mim_m3_1 w=43 l=43                                           $ VBN filter, 3.72 pF, corner 20 kHz

* ---- Power-up legs -------------------------------------------------------------
* CBP and CBN would take over 10 us to charge from 0.25 uA. While DEAD is high,
* XMKP pulls VBP down. While FAST is high, a replica leg of two whole units
* with its own diode at VBNN is joined to VBND, where it charges CBN and
* absorbs an overshoot at several times the conductance of the VBN diode. Both
* ends sit at the same density, so the join carries almost no current when
* FAST falls and VBND does not move.
* The replica is switched at its gates (VBPR), and its drain stays on VBNN.
* A switch in the drain would open before XMJN at the slow corners, so the
* replica diode would pull VBND down through XMJN, and the drain's swing to
* VDD would couple into VBP, just as the bypass opens.
* A supply dip or outage leaves DEAD low, and VBP returns with VDD high above
* its level, because its junctions clamp it below VSS meanwhile. The rising
* edge of FAST therefore also pulls VBP down, and XMKX empties T, which an
* outage to 0 V leaves at about 0.4 V because no detector has a supply there.
* XMKS returns KP to VSS once VBND is up, because XMKK alone lets KP creep
* down for the whole bypass while XMKE holds VBP a millivolt low.
* The fall of FAST pushes KP below VSS through XCKP, and the fall of DEAD pushes
* KPM below VSS through the gates of the kick. XMKT and XMKQ return both to VSS
* once T has risen, so neither rests on a forward-biased junction.

xmkp_1 VBP   DEAD  KPM  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ VBP kick while DEAD is high, two in series, L 20 um bin fails at ss
xmkp_2 KPM   DEAD  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkq   KPM   T     VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ returns KPM to VSS once T is up, after the fall of DEAD pushed it below
xckp   FAST  KP              sky130_fd_pr__cap_mim_m3_1 w=7  l=7                                            $ 98 fF, edge of FAST
xmkk   KP    KP    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ diode, KP near 0.7 V on the edge
xmks   KP    VBND  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ KP to VSS once VBND is up
xmke   VBP   KP    VSS  VSS  sky130_fd_pr__nfet_01v8 w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ VBP kick on the edge of FAST
xmkx   T     KP    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties T on the edge of FAST
xmkt   KP    T     VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ returns KP to VSS once T is up, after the fall of FAST pushed it below

xmpr_1 VBNN  VBPR  VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2  nf=2 ad=0.58  as=1.16  pd=4.58  ps=9.16   $ replica leg, 2 units, 1 uA
xmpr_2 VBNN  VBPR  VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2  nf=2 ad=0.58  as=1.16  pd=4.58  ps=9.16
xmnr_1 VBNN  VBNN  NR1  VSS  sky130_fd_pr__nfet_01v8 w=4  l=20 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ replica diode, 2 sink units
xrr_1  NR1   VSS   VSS       sky130_fd_pr__res_high_po w=0.35 l=80                                         $ 75 kOhm, as each sink unit
xmnr_2 VBNN  VBNN  NR2  VSS  sky130_fd_pr__nfet_01v8 w=4  l=20 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xrr_2  NR2   VSS   VSS       sky130_fd_pr__res_high_po w=0.35 l=80

* ---- Filter bypass at power-up -------------------------------------------------
* The dark level follows VBN, and the filter time constants would hold OUT off
* its level for over 100 us. FAST shorts RBN and RBP until the timer node T,
* charged from VBP once both detectors below release it, crosses the inverter
* threshold. T then sits at VDD and the timer draws no current.

xmtc   T     VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.5  l=8 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  $ timer charge, about 50 nA at tt
xct    T     VSS             sky130_fd_pr__cap_mim_m3_1 w=10 l=19                                           $ timer, 0.38 pF and 0.1 pF of wiring
xmtip  FAST  T     VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ inverter, skewed high
xmtin  FAST  T     VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter
xmby   VBND  FAST  VBN  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ RBN bypass, 1 fF of gate
xmbp   IBIAS FAST  VBP  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ RBP bypass, 1 fF of gate on 3.72 pF
xmjn   VBNN  FAST  VBND VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ joins the replica to VBND
xmjg   VBP   FAST  VBPR VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ replica gates on VBP
xmju   VBPR  FAST  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ replica gates to VDD, slowly, so their edge stays off VBP

* ---- Bias detector -------------------------------------------------------------
* DEAD stays high until the VBN diode carries a good part of its current, so T
* does not start before CBN has charged, and the second VBN leg runs only
* then. The chain's gates sit on VBND, so it weakens once the bias runs.
* After an outage CBN still holds VBND near the chain's threshold, and the
* chain would raise DEAD only over 15 us or so. XCDD lifts DEAD on the return
* of VDD instead, and XMDN pulls it back down where the bias still runs.

xmdp_1 DEAD  VBND  DP1  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak chain, L 10 for a bin that passes at ss
xmdp_2 DP1   VBND  DP2  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdp_3 DP2   VBND  DP3  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdp_4 DP3   VBND  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdn   DEAD  VBND  DS   VSS  sky130_fd_pr__nfet_01v8 w=4  l=20 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ sink unit with its resistor, outruns the chain once VBND is up
xrd    DS    VSS   VSS       sky130_fd_pr__res_high_po w=0.35 l=80
xmtd   T     DEAD  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds T while DEAD is high
xcdd   DEAD  VDD             sky130_fd_pr__cap_mim_m3_1 w=7  l=7                                            $ 98 fF, lifts DEAD when VDD returns

* ---- Supply detector -----------------------------------------------------------
* A replica of the MF and MG stack sits under a PMOS feed on VBP. Its top
* devices run at about 100 times the current density of MF, so the top node SD
* stands 0.30 to 0.35 V above the dark level, and that margin grows with
* temperature where the dark level falls. Once VDD no longer clears SD by the
* feed's headroom, the replica's current falls below the reference, LOW rises,
* T is emptied and READY is pulled to VSS. CBP holds VBP one Vsg below a
* falling VDD, so both currents last through a fast dip until LOW has risen.
* The ratio of the reference to the feed sets the trip, and a larger fraction
* raises it steeply. Feed and reference are single-stack devices at about
* 90 and 40 nA, so LOW still charges fast at a 0.5 V supply. XCSD ties SD to
* VDD, so the replica follows a fast fall of VDD at once and not at the feed's
* current into its gates and wiring.

xmsf   SD    VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feed, about 90 nA at tt
xcsd   SD    VDD             sky130_fd_pr__cap_mim_m3_1 w=5  l=20                                           $ 0.2 pF, SD follows a falling VDD
xmsr1  SD    SD    SM   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ replica of MF, L of 24 um in two, body at VSS as in MF
xmsr1b SM    SD    SE   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=8  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsr2  SE    SE    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=4  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ replica of MG
xmsm   LOW   SE    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=4  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ mirror, 1:1
xmsq_1 LOW   VBP   SQ1  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=4.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reference, 0.44 of the feed
xmsq_2 SQ1   VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=4.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtl   T     LOW   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties T, small gate keeps LOW fast
xmrl   READY LOW   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ READY to VSS, low Vt for a gate of 0.5 V in a 0.5 V dip

* ---- Ready output --------------------------------------------------------------
* The NMOS is four times stronger than the PMOS, so READY stays at VSS while
* FAST is high even at a supply of 0.5 V, where both are in weak inversion.

xmrp   READY FAST  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter on FAST, slow edge keeps READY off IBIAS and VBP
xmrn   READY FAST  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- Input follower F ----------------------------------------------------------

xmf    VDD   IN    A    VSS  sky130_fd_pr__nfet_01v8 w=40 l=2  nf=8 ad=7.25  as=5.8   pd=52.9  ps=42.32  $ A, gm/ID 24 at 1 uA, 80 um2 for flicker
xr1    A     VSS   VSS       sky130_fd_pr__res_high_po w=0.35 l=550                                        $ 0.53 MOhm, 1 uA at V(A) of 0.53 V

* ---- Gain stage G with self-bootstrapped load ----------------------------------
* M3 holds Y one Vsg above B, so ML sees a fixed Vsd and mirrors MD at N = 2.5.
* MS, M3, MD and ML share L = 0.2 um, so their Vsg track across the crossings.
* M3 runs at the current density of MS, so Y stays at OUT and M4 keeps the
* headroom of the output source. MD and ML run at twice that density, so G
* sits below B. Lengths near 0.25 um are avoided, because the kit's ss and ff
* parameters give a negative Eta0 there. ML multiplies the sink's noise and
* gds into B by N, the gds with a negative sign. The sink units are therefore
* in the longest bin and degenerated by 75 kOhm each, which costs about
* 40 mV of the sink's headroom at G, and the VBN diode units carry the same
* resistor so that they match. Twice that resistor left the sink with 40 mV
* of headroom at sf, 70 C, 1.62 V, where N gds(sink) nearly cancelled the
* conductance at B and the loop lost its margin.

xmg    B     A     VSS  VSS  sky130_fd_pr__nfet_01v8 w=40 l=2  nf=8 ad=5.8   as=7.25  pd=42.32 ps=52.9   $ B, gm/ID 22 at 2.5 uA, 80 um2 for flicker
xml    B     G     Y    Y    sky130_fd_pr__pfet_01v8 w=25 l=0.2 nf=5 ad=4.35 as=4.35  pd=31.74 ps=31.74  $ load, 2.5 uA, N = 2.5 against MD
xmd    G     G     Y    Y    sky130_fd_pr__pfet_01v8 w=10 l=0.2 nf=2 ad=1.45 as=2.9   pd=10.58 ps=21.16  $ G, load diode at 1 uA, gm/ID 15
xm3    VSS   B     Y    Y    sky130_fd_pr__pfet_01v8 w=10 l=0.2 nf=2 ad=2.9  as=1.45  pd=21.16 ps=10.58  $ Y, bootstrap follower, 0.5 uA at the density of MS
xm4_1  Y     VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2  nf=2 ad=0.58  as=1.16  pd=4.58  ps=9.16   $ 8 units, 4 uA into Y
xm4_2  Y     VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2  nf=2 ad=0.58  as=1.16  pd=4.58  ps=9.16
xm4_3  Y     VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2  nf=2 ad=0.58  as=1.16  pd=4.58  ps=9.16
xm4_4  Y     VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2  nf=2 ad=0.58  as=1.16  pd=4.58  ps=9.16
xm4_5  Y     VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2  nf=2 ad=0.58  as=1.16  pd=4.58  ps=9.16
xm4_6  Y     VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2  nf=2 ad=0.58  as=1.16  pd=4.58  ps=9.16
xm4_7  Y     VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2  nf=2 ad=0.58  as=1.16  pd=4.58  ps=9.16
xm4_8  Y     VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2  nf=2 ad=0.58  as=1.16  pd=4.58  ps=9.16
xmk_1  G     VBN   KS1  VSS  sky130_fd_pr__nfet_01v8 w=4  l=20 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ sink, 2 units, 1 uA, gm/ID 13 before degeneration
xmk_2  G     VBN   KS2  VSS  sky130_fd_pr__nfet_01v8 w=4  l=20 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xrk_1  KS1   VSS   VSS       sky130_fd_pr__res_high_po w=0.35 l=80                                         $ 75 kOhm each, gm Rs of 0.5
xrk_2  KS2   VSS   VSS       sky130_fd_pr__res_high_po w=0.35 l=80

* ---- Compensation --------------------------------------------------------------

xrc    B     C     VSS       sky130_fd_pr__res_high_po w=0.35 l=160                                        $ Rc 0.15 MOhm, four 40 um segments
xcc    C     VSS             sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                           $ Cc 0.8 pF, lead zero 1.3 MHz

* ---- Level shift S -------------------------------------------------------------

xms    VSS   B     OUT  OUT  sky130_fd_pr__pfet_01v8 w=60 l=0.2 nf=10 ad=10.44 as=8.7 pd=75.48 ps=62.9   $ OUT, gm/ID 15 at 3 uA, B clears 0.25 V at sf 0 C
xmss_1 OUT   VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2  nf=2 ad=0.58  as=1.16  pd=4.58  ps=9.16   $ 6 units, 3 uA source
xmss_2 OUT   VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2  nf=2 ad=0.58  as=1.16  pd=4.58  ps=9.16
xmss_3 OUT   VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2  nf=2 ad=0.58  as=1.16  pd=4.58  ps=9.16
xmss_4 OUT   VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2  nf=2 ad=0.58  as=1.16  pd=4.58  ps=9.16
xmss_5 OUT   VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2  nf=2 ad=0.58  as=1.16  pd=4.58  ps=9.16
xmss_6 OUT   VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2  nf=2 ad=0.58  as=1.16  pd=4.58  ps=9.16

* ---- Feedback ------------------------------------------------------------------

xrf    OUT   FB    VSS       sky130_fd_pr__res_high_po w=0.69 l=425                                   $ Rf 200 kOhm
xcf    OUT   FB              sky130_fd_pr__cap_mim_m3_1 w=8  l=8                                       $ Cf 0.13 pF

.ends sustz_core
