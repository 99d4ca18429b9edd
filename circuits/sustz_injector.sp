* ------------------------------------------------------------------------------
* sustz_injector.sp    test-current mirror and steering switch
* ------------------------------------------------------------------------------

.subckt sustz_injector VDD VSS IN IREF_TEST TEST_EN INJ_EN INJ_ON IINJ REF_OK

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
XMDIODE IREF_TEST gate_in   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 6.2 at tt op, 20 um2 for 2 % at 3 sigma
XMOUT   out_d     gate_out  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as diode, 1:1

* ---- Output cascode ------------------------------------------------------------
* The pin sits at Vgs(XMAMP), near 0.55 V, while the steering pair leaves the
* tail near IN. The cascode holds the drain of XMOUT at Vgs(XMCB), within a few
* tens of mV of the pin, which keeps the mirror ratio within 0.4 %.
XMCAS   tail      casc_g    out_d   VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ as XMAMP, 0.5 uA
XMCA    casc_g    casc_g    casc_m  VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ same body bias as XMCAS
XMCB    casc_m    casc_m    VSS     VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ sets the drain of XMOUT

* ---- Gate switches -------------------------------------------------------------
* With test mode off the diode is closed on the tester pin, so a tester current
* applied early always has a path and never lifts the pin towards its compliance.
XMDSW   IREF_TEST te_b    gate_in  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, test off
XMGN    gate_in   te      gate_out VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes 0.85 V at 1.62 V supply
XMGP    gate_in   te_b    gate_out VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cancels part of the NMOS charge
XMGRND  gate_out  te_b    VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ grounds gate_out, test off

* ---- Bias ----------------------------------------------------------------------
* IINJ sinks 0.2 uA from a copy of the bias core's unit device, and only
* while TEST_EN is high, so the supply power with test mode off is unchanged.
XMBSW   bias_p    te      IINJ     VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ open with test off
XMBOFF  bias_p    te      VDD      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ test off
XMBD    bias_p    bias_p  VDD      VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ 0.2 uA
XMBA1   sense     bias_p  VDD      VDD sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58    $ amplifier bias, four units of 0.5 uA
XMBA2   sense     bias_p  VDD      VDD sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMBA3   sense     bias_p  VDD      VDD sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMBA4   sense     bias_p  VDD      VDD sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMBC    casc_g    bias_p  VDD      VDD sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58    $ cascode bias, one unit
XMBT    flag      bias_p  VDD      VDD sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58    $ charge threshold, one unit

* ---- Regulated input -----------------------------------------------------------
* The pin is held at Vgs(XMAMP) whatever the tester current, so once the loop
* holds it the cable's charge no longer sets the settling. XMAMP carries the
* bias and the input current of the PMOS mirror, which sets the diode's gate
* through XMGD, so the pin sees gm(XMAMP) instead of gm(XMDIODE). XMGD keeps
* the gate a low-impedance node, because a gate pole below the loop's crossing
* would ring with a small pin capacitance.
XMAMP   sense     IREF_TEST amp_s   VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ weak inversion, 2.5 uA
XMASW   amp_s     te        VSS     VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ open with test off
XMSOFF  sense     te        VDD     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ test off
XMLD    sense     sense     VDD     VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ mirror input
XMLO1   gate_in   sense     VDD     VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ 4:1
XMLO2   gate_in   sense     VDD     VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLO3   gate_in   sense     VDD     VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLO4   gate_in   sense     VDD     VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGD    gate_in   gate_in   VSS     VSS sky130_fd_pr__nfet_01v8 w=1 l=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ four times the diode, 2 uA
XCPIN   IREF_TEST VSS             sky130_fd_pr__cap_mim_m3_1 w=32 l=32                                     $ 2 pF, stable with no tester attached

* ---- Pin charge ----------------------------------------------------------------
* XMFS, a quarter of XMAMP, outruns the threshold once XMAMP carries its bias.
* Below that the pin is short of its level, the flag rises and XMPU charges
* the pin from VDD, so an empty pin is not left to the tester current alone.
XMFS    flag      IREF_TEST flag_s  VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ quarter of XMAMP
XMFSW   flag_s    te        VSS     VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ own switch, no path from sense to flag
XMFOFF  flag      te_b      VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ test off
XMPU    VDD       flag      IREF_TEST VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower, stops below VDD - Vgs

* ---- Reference detector --------------------------------------------------------
* XMRS copies XMDIODE at a quarter of its gate area, so the mirror gate keeps its
* pole, and pulls ref_b low once the tester current passes the 0.2 uA of XMRB.
* REF_OK joins the sequencer's clear, because READY cannot see a tester current
* that is applied after the core has settled.
XMRS    ref_b     gate_in   ref_s   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ W/L of XMDIODE, gm/ID 6 at 0.5 uA
XMRSW   ref_s     te        VSS     VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ open with test off
XMRB    ref_b     bias_p    VDD     VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ as XMBD, 0.2 uA threshold, gm/ID 15
XMROFF  ref_b     te        VDD     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ test off
XMRP    REF_OK    ref_b     VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long L for leakage
XMRN    REF_OK    ref_b     VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for leakage

* ---- Steering pair -------------------------------------------------------------
XMSIN   IN        steer_in  tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMSVDD, keeps tail level
XMSVDD  VDD       steer_vdd tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMSIN, keeps tail level

.ends sustz_injector
