* noise_groups.spice    core of known device groups for the noise-share tests
.subckt sustz_core VDD VSS IN FB OUT IBIAS
X0 a IN VDD VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
X1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
X2 b a VSS VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
X3 net_1 OUT VSS sky130_fd_pr__res_high_po_0p69 l=42.5
X4 FB net_1 VSS sky130_fd_pr__res_high_po_0p69 l=42.5
X5 a net_2 VSS sky130_fd_pr__res_high_po_0p35 l=44.445
X6 net_2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=44.445
X7 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=42.5
X8 y g b y sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=5 l=0.2
X9 g g y y sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=5 l=0.2
X10 g vbn ks1 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=8
X11 ks2 vbn g VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=8
X12 y b VSS y sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=5 l=0.2
X13 VSS b OUT OUT sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=5 l=0.2
X14 OUT vbp VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=2
X15 VDD vbp y VDD sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=2
X16 y vbp VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=2
X17 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=2
X18 IBIAS net_3 VSS sky130_fd_pr__res_high_po_0p35 l=44.445
X19 net_3 vbp VSS sky130_fd_pr__res_high_po_0p35 l=44.445
X20 vbp VDD sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X21 vbnd vbp VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=2
X22 vbnd vbnd vbnm VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=8
X23 vbnd net_4 VSS sky130_fd_pr__res_high_po_0p35 l=44.445
X24 net_4 vbn VSS sky130_fd_pr__res_high_po_0p35 l=44.445
X25 vbn VSS sky130_fd_pr__cap_mim_m3_1 l=45 w=45
X26 b net_5 VSS sky130_fd_pr__res_high_po_0p35 l=33.335
X27 net_5 c VSS sky130_fd_pr__res_high_po_0p35 l=33.335
X28 c VSS sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X29 t vbp VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=0.5 l=8
X30 OUT FB sky130_fd_pr__cap_mim_m3_1 l=8 w=8
X31 ks1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=40
X32 ks2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=40
X33 vbnm vbnd ns1 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=8
X34 ns1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=80
.ends sustz_core
