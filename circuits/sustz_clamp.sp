* ------------------------------------------------------------------------------
* sustz_clamp.sp    input overload clamp with output hold
* ------------------------------------------------------------------------------
* Units of w, l, pd and ps are um, ad and as um2 (the kit sets scale=1u).

.subckt sustz_clamp VDD VSS IN OUT ICLAMP

* ---- Replica current -----------------------------------------------------------

xmpm_1  ICLAMP ICLAMP VDD  VDD sky130_fd_pr__pfet_01v8 w=4   l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ mirror diode, 2 units, 0.1 uA from the bias
xmpm_2  ICLAMP ICLAMP VDD  VDD sky130_fd_pr__pfet_01v8 w=4   l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmps    VR     ICLAMP VDD  VDD sky130_fd_pr__pfet_01v8 w=4   l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 1 unit, 50 nA into the replica stack

* ---- Replica of the input stack ------------------------------------------------
* MF and MG run at an eighth of their core current density, so the replica
* of IN sits about 2 nUT ln(8) below the dark level of IN. At 1.62 V the
* stack runs out of headroom under XMPS and the offset grows, which only
* keeps the clamp further off.

xmgr    AR     AR     VSS  VSS sky130_fd_pr__nfet_01v8 w=6   l=2    ad=1.74  as=1.74  pd=12.58 ps=12.58  $ MG density / 7.5
xmfr    INR    INR    AR   VSS sky130_fd_pr__nfet_01v8 w=16  l=2    ad=4.64  as=4.64  pd=32.58 ps=32.58  $ MF density / 8, body at VSS as MF
xmdr_1  VR     VR     INR  VSS sky130_fd_pr__nfet_01v8 w=2   l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ clamp diode, 2 units at 25 nA each
xmdr_2  VR     VR     INR  VSS sky130_fd_pr__nfet_01v8 w=2   l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---- Gate filter ---------------------------------------------------------------

xrc     VR     VC     VSS      sky130_fd_pr__res_high_po w=0.35 l=500                                   $ 0.5 MOhm
xcc     VC     VSS             sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                     $ 1 pF, corner 0.3 MHz, holds VC on the input edge

* ---- Clamp and sense ------------------------------------------------------------
* Three clamp units share VC and IN. Two of them draw their current through
* the hold diode at D, which must stay above IN at ss_cold, so it is short.

xmci    VDD    VC     IN   VSS sky130_fd_pr__nfet_01v8 w=2   l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ clamp unit, drain on VDD
xmcs_1  D      VC     IN   VSS sky130_fd_pr__nfet_01v8 w=2   l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ sense, 2 clamp units
xmcs_2  D      VC     IN   VSS sky130_fd_pr__nfet_01v8 w=2   l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---- Output hold ---------------------------------------------------------------
* Above the source current of S the output stage holds OUT only at IN plus
* I(S) Rf, which is below the top of the linear range once IN has fallen.
* The hold mirrors the sense current into OUT at 8:1. The mirror stays a
* low-impedance node, because a current-source load at D made the hold loop
* oscillate at about 3 MHz.

xmpd    D      D      VDD  VDD sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ hold diode, one unit
xmpo_1  OUT    D      VDD  VDD sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ hold, 8 units
xmpo_2  OUT    D      VDD  VDD sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xmpo_3  OUT    D      VDD  VDD sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xmpo_4  OUT    D      VDD  VDD sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xmpo_5  OUT    D      VDD  VDD sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xmpo_6  OUT    D      VDD  VDD sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xmpo_7  OUT    D      VDD  VDD sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xmpo_8  OUT    D      VDD  VDD sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---- Hold reference ------------------------------------------------------------
* A second replica of the input stack with no clamp diode above it, so that it
* keeps its headroom at 1.62 V.

xmpq    REF    ICLAMP VDD  VDD sky130_fd_pr__pfet_01v8 w=4   l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 1 unit, 50 nA into the reference stack
xmfq    REF    REF    AREF VSS sky130_fd_pr__nfet_01v8 w=12  l=2    ad=3.48  as=3.48  pd=24.58 ps=24.58  $ MF density / 6, REF 155 to 200 mV below IN
xmgq    AREF   AREF   VSS  VSS sky130_fd_pr__nfet_01v8 w=4.8 l=2    ad=1.392 as=1.392 pd=10.18 ps=10.18  $ MG density / 6, also the tail mirror diode

* ---- Early hold ----------------------------------------------------------------
* The output hold acts only once the clamp conducts, about 200 mV below the
* dark level of IN, and without this pair OUT falls with IN until then. The
* pair senses IN at a gate, so it adds no current at IN, and steers its tail
* into HOLD as IN falls. The resistor spreads the steering over about 200 mV,
* down to where the clamp takes over, so OUT keeps rising. In the dark the hold
* puts 0.1 to 0.7 uA into OUT, which S sinks.
* The hold must already carry about nUT/Rf in the dark, because S cuts off
* about 25 mV below the dark level of IN and a pair in weak inversion has a
* slope of at most I/(n UT). The mirror units are small so that HOLD keeps up
* with the ramp at 5 nA. A 16:1 mirror of 2/1 um units let OUT fall 37 mV at
* ss_cold and 1.98 V, against 11 mV with units of 1/0.5 um.

xmta    SIN    AREF   VSS  VSS sky130_fd_pr__nfet_01v8 w=12  l=2    ad=3.48  as=3.48  pd=24.58 ps=24.58  $ gm/ID 24, 0.125 uA each
xmtb    SREF   AREF   VSS  VSS sky130_fd_pr__nfet_01v8 w=12  l=2    ad=3.48  as=3.48  pd=24.58 ps=24.58
xmha    VDD    IN     SIN  VSS sky130_fd_pr__nfet_01v8 w=2   l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2 um2 of gate keeps the load on IN small
xmhb    HOLD   REF    SREF VSS sky130_fd_pr__nfet_01v8 w=2   l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ matched to XMHA
xrh     SIN    SREF   VSS      sky130_fd_pr__res_high_po w=0.35 l=480                                   $ 0.48 MOhm, high_po as Rf, so the slope tracks 1/Rf

xmqd    HOLD   HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58   $ hold diode, gm/ID 17, one unit
xmqo_1  OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58   $ hold, 24 units, 6 uA at full steering
xmqo_2  OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xmqo_3  OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xmqo_4  OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xmqo_5  OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xmqo_6  OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xmqo_7  OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xmqo_8  OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xmqo_9  OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xmqo_10 OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xmqo_11 OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xmqo_12 OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xmqo_13 OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xmqo_14 OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xmqo_15 OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xmqo_16 OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xmqo_17 OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xmqo_18 OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xmqo_19 OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xmqo_20 OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xmqo_21 OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xmqo_22 OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xmqo_23 OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xmqo_24 OUT    HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58

.ends sustz_clamp
