* ------------------------------------------------------------------------------
* sustz_bias.sp    beta-multiplier bias with start-up
* ------------------------------------------------------------------------------

.subckt sustz_bias VDD VSS IBIAS ICLAMP IINJ

* ---- PMOS mirror ----------------------------------------------------------------
XMP1 VP  VP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm/ID 8.5 to 12, L 8 for low CLM
XMP2 VN  VP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to XMP1

* ---- NMOS pair, K = 8 -----------------------------------------------------------
XMN1  VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ unit, gm/ID 21 to 26, weak inversion, 20 um2
XMN2A VP VN VR  VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ unit, gm/ID 22 to 28 at I/8
XMN2B VP VN VR  VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ unit
XMN2C VP VN VR  VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ unit
XMN2D VP VN VR  VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ unit
XMN2E VP VN VR  VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ unit
XMN2F VP VN VR  VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ unit
XMN2G VP VN VR  VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ unit
XMN2H VP VN VR  VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ unit

* ---- RB -------------------------------------------------------------------------
XRB1 VR  RB1 VSS sky130_fd_pr__res_high_po w=0.69 l=73  $ 280 kOhm in all, sets I = n UT ln(8) / RB
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=0.69 l=73  $ eight equal segments
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=0.69 l=73
XRB4 RB3 RB4 VSS sky130_fd_pr__res_high_po w=0.69 l=73
XRB5 RB4 RB5 VSS sky130_fd_pr__res_high_po w=0.69 l=73
XRB6 RB5 RB6 VSS sky130_fd_pr__res_high_po w=0.69 l=73
XRB7 RB6 RB7 VSS sky130_fd_pr__res_high_po w=0.69 l=73
XRB8 RB7 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=73

* ---- Output ---------------------------------------------------------------------
XMNO IBIAS VN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ copy of XMN1, 0.25 uA into the core VBP diode
XMNC ICLAMP VN VSS VSS sky130_fd_pr__nfet_01v8 w=3.8 l=2 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18  $ 0.086 uA into the clamp replica
XMNI IINJ   VN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ XMN1 at 0.8 W, 0.2 uA into the injector, test mode only

* ---- Start-up -------------------------------------------------------------------
* SU sits at VDD while VN is dead and XMSU draws VP into VN. The pull-up gates
* sit on VN so that they weaken once the core runs, and the chain is kept
* short because its gate charge couples into VN and sets the settling tail.
* L is 10 um because the bin that holds W 0.42 um at L 20 um has a negative
* Pclm at ss, which ngspice rejects with its model check on.
XMSU VP  SU  VN  VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ kick, pulls VP into VN
XMSS SU  VN  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sense, 0.1 uA capability, outruns the pull-up
XMSPA SU   VN SP1  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up, 16 x L 10, 12 nA at tt
XMSPB SP1  VN SP2  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSPC SP2  VN SP3  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSPD SP3  VN SP4  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSPE SP4  VN SP5  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSPF SP5  VN SP6  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSPG SP6  VN SP7  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSPH SP7  VN SP8  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSPI SP8  VN SP9  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSPJ SP9  VN SP10 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSPK SP10 VN SP11 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSPL SP11 VN SP12 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSPM SP12 VN SP13 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSPN SP13 VN SP14 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSPO SP14 VN SP15 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSPP SP15 VN VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sustz_bias
