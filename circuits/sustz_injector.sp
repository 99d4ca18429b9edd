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

* ---- Reference sense -----------------------------------------------------------
* One copy of the diode at a quarter of its length carries four times its
* current. The short copy takes little channel charge from the pin when TEST_EN
* rises, which would otherwise pull a settled reference down.
XMSNS   sense_d   IREF_TEST sense_s VSS sky130_fd_pr__nfet_01v8 w=1 l=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ gm/ID 6.4 as XMDIODE, 1.9 uA at tt
XMSEN   sense_s   te        VSS     VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ switch, few mV at 2 uA
XMSDP   sense_d   sense_d   VDD     VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ gm/ID 15, leaves XMSNS 0.5 V at ss_cold
XMSOP   sense     sense_d   VDD     VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ same as XMSDP, 1:1

* ---- Threshold -----------------------------------------------------------------
* XMTH2 sinks Vgs(XMTH1) / R from the sense node, 1.3 uA at tt. Vth and the
* resistor both rise at ss, so the threshold moves less than a supply-referred
* one would.
XMTPU   th_d      te_b      VDD     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.5 to 2 uA, XMTH1 only needs weak inversion
XMTH1   th_d      th_a      VSS     VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ gm/ID 16, Vgs 0.645 V at tt
XMTH2   sense     th_d      th_a    VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ gm/ID 23, headroom for th_d at 1.62 V
XRTH1   th_a      th_r      VSS     sky130_fd_pr__res_high_po w=0.35 l=250                                 $ 0.5 MOhm in all
XRTH2   th_r      th_sw     VSS     sky130_fd_pr__res_high_po w=0.35 l=250                                 $ two equal segments
XMTEN   th_sw     te        VSS     VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ switch, few mV at 1.3 uA
XMTOFF  th_d      te_b      VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ test off

* ---- Pin boost -----------------------------------------------------------------
* XMBDIO carries the shortfall of the sense copy against the threshold, and
* XMBST returns it twenty times over into the tester pin. The boost fades as
* the diode nears 275 to 410 nA (over corners) and is zero above, so it never
* holds the pin above the level that 500 nA settles at. The sense node is held
* high with test mode off, so a pin already at its level gets no boost pulse
* when TEST_EN rises.
XMSPRE  sense     te        VDD     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ test off
XMBDIO  sense     sense     VDD     VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ mirror input
XMBST   boost     sense     VDD     VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 20:1, 9 to 16 uA at an empty pin
XMBTE   IREF_TEST te_b      boost   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off with test mode

* ---- Steering pair -------------------------------------------------------------
XMSIN   IN        steer_in  tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMSVDD, keeps tail level
XMSVDD  VDD       steer_vdd tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMSIN, keeps tail level

.ends sustz_injector
