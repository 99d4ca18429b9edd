* noise_cells_extracted.spice    extracted core devices for the noise-share tests
.subckt sustz_core VDD VSS IN FB OUT IBIAS
X2 b a VSS VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
X3 a IN VDD VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
X4 y g b y sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=5 l=0.2
X5 y vbp VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=2
X6 VSS b OUT OUT sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=5 l=0.2
X11 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=42.5
X24 net_101_59_66_145 OUT VSS sky130_fd_pr__res_high_po_0p69 l=53.125
X25 FB net_101_59_66_145 VSS sky130_fd_pr__res_high_po_0p69 l=53.125
X26 a VSS VSS sky130_fd_pr__res_high_po_0p35 l=44.445
X30 g vbn ks1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=20
X31 ks2 vbn g VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=20
X32 vbnd vbnd vbnm VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=20
X33 vbnm vbnd ns1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=20
.ends sustz_core
