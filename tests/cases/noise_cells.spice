* noise_cells.spice    core devices for the noise-share tests
.subckt sustz_core VDD VSS IN FB OUT IBIAS
xmf    VDD   IN    A    VSS  sky130_fd_pr__nfet_01v8 w=40 l=2
xmg    B     A     VSS  VSS  sky130_fd_pr__nfet_01v8 w=40 l=2
xr1    A     VSS   VSS       sky130_fd_pr__res_high_po w=0.35 l=550   $ load of F
xml    B     G     Y    Y    sky130_fd_pr__pfet_01v8 w=30 l=0.2
xmd    G     G     Y    Y    sky130_fd_pr__pfet_01v8 w=30 l=0.2
xmk_1  G     VBN   KS1  VSS  sky130_fd_pr__nfet_01v8 w=4  l=20
xmk_2  G     VBN   KS2  VSS  sky130_fd_pr__nfet_01v8 w=4  l=20
xrk_1  KS1   VSS   VSS       sky130_fd_pr__res_high_po w=0.35 l=80
xrk_2  KS2   VSS   VSS       sky130_fd_pr__res_high_po w=0.35 l=80
xmnb_1 VBND  VBND  VBNM VSS  sky130_fd_pr__nfet_01v8 w=4  l=20
xmnb_2 VBNM  VBND  NS1  VSS  sky130_fd_pr__nfet_01v8 w=4  l=20
xrn    NS1   VSS   VSS       sky130_fd_pr__res_high_po w=0.35 l=148
xm4_1  Y     VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2
xms    VSS   B     OUT  OUT  sky130_fd_pr__pfet_01v8 w=60 l=0.2
xmss_1 OUT   VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2
xrf    OUT   FB    VSS       sky130_fd_pr__res_high_po w=0.69 l=425   $ Rf
xrd    VSS   VSS   VSS       sky130_fd_pr__res_high_po w=0.69 l=42.5  $ end dummy
xcf    OUT   FB              sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends sustz_core
