* ------------------------------------------------------------------------------
* sustz_clamp.sp    input overload clamp with output hold
* ------------------------------------------------------------------------------
* Units of w, l, pd and ps are um, ad and as um2 (the kit sets scale=1u).

.subckt sustz_clamp VDD VSS IN OUT ICLAMP

* ---- Replica current -----------------------------------------------------------

xmpm   ICLAMP ICLAMP VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ mirror diode, 0.1 uA from the bias
xmps   VR     ICLAMP VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 0.1 uA into the replica stack

* ---- Replica of the input stack ------------------------------------------------
* MF and MG run at an eighth of their core current density, so the replica
* of IN sits about 2 nUT ln(8) below the dark level of IN. At 1.62 V the
* stack runs out of headroom under XMPS and the offset grows, which only
* keeps the clamp further off.

xmgr   AR     AR     VSS  VSS sky130_fd_pr__nfet_01v8 w=12 l=2    ad=3.48  as=3.48  pd=24.58 ps=24.58  $ MG density / 7.5
xmfr   INR    INR    AR   VSS sky130_fd_pr__nfet_01v8 w=32 l=2    ad=9.28  as=9.28  pd=64.58 ps=64.58  $ MF density / 8, body at VSS as MF
xmdr_1 VR     VR     INR  VSS sky130_fd_pr__nfet_01v8 w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ clamp diode, 4 units at 25 nA each
xmdr_2 VR     VR     INR  VSS sky130_fd_pr__nfet_01v8 w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmdr_3 VR     VR     INR  VSS sky130_fd_pr__nfet_01v8 w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmdr_4 VR     VR     INR  VSS sky130_fd_pr__nfet_01v8 w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---- Gate filter ---------------------------------------------------------------

xrc    VR     VC     VSS     sky130_fd_pr__res_high_po w=0.35 l=500                                   $ 0.5 MOhm
xcc    VC     VSS            sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                      $ 1 pF, corner 0.3 MHz, holds VC on the input edge

* ---- Clamp and sense ------------------------------------------------------------
* Three clamp units share VC and IN. Two of them draw their current through
* the hold diode at D, which must stay above IN at ss_cold, so it is short.

xmci   VDD    VC     IN   VSS sky130_fd_pr__nfet_01v8 w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ clamp unit, drain on VDD
xmcs_1 D      VC     IN   VSS sky130_fd_pr__nfet_01v8 w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ sense, 2 clamp units
xmcs_2 D      VC     IN   VSS sky130_fd_pr__nfet_01v8 w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---- Output hold ---------------------------------------------------------------
* Above the source current of S the output stage holds OUT only at IN plus
* I(S) Rf, which is below the top of the linear range once IN has fallen.
* The hold mirrors the sense current into OUT at 8:1. The mirror stays a
* low-impedance node, because a current-source load at D made the hold loop
* oscillate at about 3 MHz.

xmpd   D      D      VDD  VDD sky130_fd_pr__pfet_01v8 w=4  l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ hold diode, one unit
xmpo_1 OUT    D      VDD  VDD sky130_fd_pr__pfet_01v8 w=4  l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ hold, 8 units
xmpo_2 OUT    D      VDD  VDD sky130_fd_pr__pfet_01v8 w=4  l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xmpo_3 OUT    D      VDD  VDD sky130_fd_pr__pfet_01v8 w=4  l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xmpo_4 OUT    D      VDD  VDD sky130_fd_pr__pfet_01v8 w=4  l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xmpo_5 OUT    D      VDD  VDD sky130_fd_pr__pfet_01v8 w=4  l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xmpo_6 OUT    D      VDD  VDD sky130_fd_pr__pfet_01v8 w=4  l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xmpo_7 OUT    D      VDD  VDD sky130_fd_pr__pfet_01v8 w=4  l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xmpo_8 OUT    D      VDD  VDD sky130_fd_pr__pfet_01v8 w=4  l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---- Hold reference ------------------------------------------------------------
* A second replica of the input stack with no clamp diode above it, so that it
* keeps its headroom at 1.62 V.

xmpq   REF    ICLAMP VDD  VDD sky130_fd_pr__pfet_01v8 w=4   l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 0.1 uA into the reference stack
xmfq   REF    REF    AREF VSS sky130_fd_pr__nfet_01v8 w=24  l=2    ad=6.96  as=6.96  pd=48.58 ps=48.58  $ MF density / 6, REF 160 to 210 mV below IN
xmgq   AREF   AREF   VSS  VSS sky130_fd_pr__nfet_01v8 w=9.6 l=2    ad=2.784 as=2.784 pd=19.78 ps=19.78  $ MG density / 6, also the tail mirror diode

* ---- Early hold ----------------------------------------------------------------
* The output hold acts only once the clamp conducts, about 200 mV below the
* dark level of IN, and without this pair OUT falls with IN until then. The
* pair senses IN at a gate, so it adds no current at IN, and steers its tail
* into HOLD as IN falls. The resistor spreads the steering over about 200 mV,
* down to where the clamp takes over, so OUT keeps rising. In the dark the hold
* puts 30 to 270 nA into OUT, which S sinks.
* Keep the mirror near 9:1. A stronger or earlier hold keeps IN within 100 mV
* of dark beyond 5 uA at ff_hot, past the ramp of the overload bench.

xmta   SIN    AREF   VSS  VSS sky130_fd_pr__nfet_01v8 w=16  l=2    ad=4.64  as=4.64  pd=32.58 ps=32.58  $ 0.17 uA each, 3 uA of hold at full steering
xmtb   SREF   AREF   VSS  VSS sky130_fd_pr__nfet_01v8 w=16  l=2    ad=4.64  as=4.64  pd=32.58 ps=32.58
xmha   VDD    IN     SIN  VSS sky130_fd_pr__nfet_01v8 w=2   l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2 um2 of gate keeps the load on IN small
xmhb   HOLD   REF    SREF VSS sky130_fd_pr__nfet_01v8 w=2   l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ matched to XMHA
xrh    SIN    SREF   VSS      sky130_fd_pr__res_high_po w=0.35 l=360                                   $ 0.36 MOhm, high_po as Rf, so the slope tracks 1/Rf

xmqd   HOLD   HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=2   l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ hold diode, one unit
xmqo_1 OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=2   l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ hold, 9 units
xmqo_2 OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=2   l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmqo_3 OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=2   l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmqo_4 OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=2   l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmqo_5 OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=2   l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmqo_6 OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=2   l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmqo_7 OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=2   l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmqo_8 OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=2   l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmqo_9 OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=2   l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58

.ends sustz_clamp
