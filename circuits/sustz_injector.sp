* ------------------------------------------------------------------------------
* sustz_injector.sp    test-current mirror and steering switch
* ------------------------------------------------------------------------------

.subckt sustz_injector VDD VSS IN IREF_TEST TEST_EN INJ_EN INJ_ON

* ---- Input buffers -------------------------------------------------------------
XMTEP1  te_b    TEST_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ long L for leakage
XMTEN1  te_b    TEST_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long L for leakage
XMTEP2  te      te_b    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ long L for leakage
XMTEN2  te      te_b    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long L for leakage

XMENP1  en_b    INJ_EN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ long L for leakage
XMENN1  en_b    INJ_EN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long L for leakage
XMENP2  en      en_b    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ long L for leakage
XMENN2  en      en_b    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long L for leakage

XMONP1  on_b    INJ_ON  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ long L for leakage
XMONN1  on_b    INJ_ON  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long L for leakage
XMONP2  on      on_b    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ long L for leakage
XMONN2  on      on_b    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long L for leakage

* ---- Steering gate -------------------------------------------------------------
* steer_vdd = NAND(te, en, on), steer_in is its complement. Raw TEST_EN low
* forces the IN switch open whatever the sequencer outputs hold.
XMNDP1  steer_vdd te    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 pull-up
XMNDP2  steer_vdd en    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 pull-up
XMNDP3  steer_vdd on    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 pull-up
XMNDN1  steer_vdd te    nand_1  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, 2x width
XMNDN2  nand_1    en    nand_2  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, 2x width
XMNDN3  nand_2    on    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, 2x width

XMSTP   steer_in steer_vdd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long L for leakage
XMSTN   steer_in steer_vdd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for leakage

* ---- Mirror --------------------------------------------------------------------
* The diode stays on the tester pin in every mode, because 500 nA needs tens of
* microseconds to charge the pin's 30 pF from 0 V. Only gate_out is switched.
XMDIODE IREF_TEST IREF_TEST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 6.2 at tt op, 20 um2 for 2 % at 3 sigma
XMOUT   tail      gate_out  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as diode, 1:1

* ---- Gate switch ---------------------------------------------------------------
XMGN    IREF_TEST te      gate_out VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes 0.85 V at 1.62 V supply
XMGP    IREF_TEST te_b    gate_out VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cancels part of the NMOS charge
XMGRND  gate_out  te_b    VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ grounds gate_out, test off

* ---- Steering pair -------------------------------------------------------------
XMSIN   IN        steer_in  tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMSVDD, keeps tail level
XMSVDD  VDD       steer_vdd tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMSIN, keeps tail level

.ends sustz_injector
