* noise_cells_extracted.spice    extracted core resistors for the noise-share tests
.subckt sustz_core VDD VSS IN FB OUT IBIAS
X3 a IN VDD VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
X11 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=42.5
X24 net_101_59_66_145 OUT VSS sky130_fd_pr__res_high_po_0p69 l=53.125
X25 FB net_101_59_66_145 VSS sky130_fd_pr__res_high_po_0p69 l=53.125
.ends sustz_core
