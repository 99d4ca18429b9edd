* noise_cells.spice    core resistors for the noise-share tests
.subckt sustz_core VDD VSS IN FB OUT IBIAS
xmg    B     A     VSS  VSS  sky130_fd_pr__nfet_01v8 w=40 l=2
xr1    A     VSS   VSS       sky130_fd_pr__res_high_po w=0.35 l=550   $ load of F
xrf    OUT   FB    VSS       sky130_fd_pr__res_high_po w=0.69 l=425   $ Rf
xrd    VSS   VSS   VSS       sky130_fd_pr__res_high_po w=0.69 l=42.5  $ end dummy
xcf    OUT   FB              sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends sustz_core
