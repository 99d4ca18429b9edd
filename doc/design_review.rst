.. ------------------------------------------------------------------------------
.. design_review.rst    review findings and the runs that cover them
.. ------------------------------------------------------------------------------

=========================
sustz design review table
=========================

1 Findings on the plan
======================

The plan was reviewed before any circuit was designed, by reviewers who had only
the requirements and the plan. The table below holds each finding, its fix and
the run that covers it. ``signoff run`` is ``signoff run signoff/sustz.toml``,
in which sustz_core is simulated as the C-only extraction of its drawing and
the bias, clamp, injector and sequencer as schematics. ``make review`` and
``make crossings`` are the targets of ``mk/review.mk``. The levels and iphsweep
benches read device currents and margins, so they run on the schematic; the
other crossing benches read the extraction. Each run was made once on
2026-12-22 at the state of this table.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 28 36

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR1
     - PMOS Vsg of 0.8 to 1.0 V, not 0.45 V, leaves B at 0.1 to 0.35 V and
       no window for a 1 uA pulse at ss_cold.
     - high
     - Levels rebuilt from the kit thresholds. MF body at VSS, binding rows
       on 500 nA steps. MS, M3, MD and ML share L = 0.2 um (DR13).
     - ``levels`` bench at the five corners (``make review``) and at the
       crossings (``make crossings``). B is 0.42 to 0.46 V at the five
       corners and 0.30 V at worst (sf 0 C 1.62 V). Closed with DR13.
   * - DR2
     - The output follower sources only its bias into Rf, so MS cuts off
       and the OUT pole falls with photocurrent.
     - high
     - I(S) of 3 uA at tt (six mirror units), 2.34 uA at ss_cold.
     - ``iphsweep`` at the five corners (``make review``). 1 % compression
       at 2.89 uA (tt), 1.66 uA (ss_cold), 2.14 uA (ss_hot), none up to
       3.1 uA at ff. Above the range the clamp holds OUT (DR10).
       ``loop`` with 1 uA of DC photocurrent on the extraction: 60.7 deg at
       tt, 63.2 deg at ss_cold. The model carries I(S) - Iph in its DC
       transfer and pulse trains (``model`` bench).
   * - DR3
     - The bootstrapped load left out -N gds(sink), which can flip the sign
       of the conductance at B.
     - high
     - N = 1 (MD and ML equal), a 5-unit sink at L of 8 um, gm/ID 10.
     - ``gainnode`` rows in ``signoff run`` on the extraction, with gm and
       gds read from bench copies of MG and a sink unit at the core's
       operating point: conductance at B 404 to 560 nS at the five corners
       and 390 to 561 nS over 20 samples, against 500 nS for a plain PMOS
       source at tt. N gds(sink) / gds(MG) is 0.28 to 0.29 (row limit
       0.5). The schematic gives 355 nS at tt.
   * - DR4
     - Peaking above 1 dB at the fast corners with the Rc Cc zero below
       crossover.
     - high
     - Cc of 0.8 pF, Rc of 0.2 MOhm, Cf of 0.13 pF (re-centred for DR11).
     - ``ac`` and ``loop`` in ``signoff run`` on the extraction: peaking
       0.08 to 0.40 dB (worst ff_hot), phase margin 61.9 deg or more (worst
       ff_hot). At the crossings peaking 0.45 dB at most (ss with low
       passives, 70 C) and phase margin 60.6 deg at least.
   * - DR5
     - TEST_EN falling with CLK stopped left INJ_EN, INJ_ON and VALID set.
     - high
     - Asynchronous clear from TEST_EN and RST_N, and the raw TEST_EN gates
       the injector.
     - Icarus bench and reset test (``make sequencer-bench``, 0 failures,
       0 unknowns). The ``teststep`` deck exits with INJ_ON high and CLK
       stopped, and the own row test_exit holds OUT within 1 mV of dark
       (-0.019 to +0.007 mV at the five corners, -0.037 mV at worst at the
       crossings).
   * - DR6
     - The loop could not be opened on the extracted core.
     - high
     - sustz_core has the pin FB, joined to IN by sustz_channel.
     - ``loop`` bench with Tian's probe between FB and IN, at the five
       corners in ``signoff run`` on the extraction. LVS of the drawn core
       with FB as a pin matches (``signoff run signoff/sustz_core.toml``).
   * - DR7
     - Noise over the limit at ff_hot with 10 um2 input devices.
     - high
     - MF and MG of 80 um2. The VBN line is filtered at 10 kHz (4 MOhm,
       4.2 pF), because its resistor and the VBN diode were the largest
       noise sources at 0.8 MHz.
     - ``noise`` in ``signoff run`` on the extraction: 0.47 to 0.55 pA/rtHz
       at 70 C, worst at ff_hot. At the crossings 0.57 pA/rtHz at worst (ss
       transistors, low passives, 70 C). The post script finds Rf and the
       shorted dummy segments from the simulated netlist, so every other
       poly resistor must make noise. The planted fault vbn_filter_short,
       now a patch to both the netlist and the drawing, fails the noise
       row.
   * - DR8
     - The injector mirror missed its 3 % mismatch share.
     - medium
     - 1:1 mirror, W 1 um, L 20 um, gm/ID 6.2.
     - test_step_mismatch in ``signoff run``: -1.38 to +1.00 % over 20
       samples. ``make injector-mismatch``, 200 samples, rerun at the state
       of this table: sigma 0.762 %, 2.29 % at 3 sigma, mean ratio 1.0039.
   * - DR9
     - The CI budget did not add up.
     - medium
     - One teststep transient of 27 us, faults on the noise row.
     - ``.ci/run`` prints the analysis time of each bench. On the
       extraction every transient runs several times slower, because each
       resistor segment is a model instance with its own nodes. With print
       steps of 100 to 200 ns (figures within 0.5 % of a 10 ns step at tt),
       ``signoff run`` took 2 min 45 s of wall time on 8 cores and about
       18 CPU minutes, of which teststep took 13.

2 Cases from the second review
==============================

The second review of the plan added three cases, each checked by the shortest
run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 28 36

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R2.1
     - With MD at low gm/ID, V(G) = V(B) + Vsg(M3) - Vsg(MD) is near 0 V and
       the sink collapses.
     - high
     - N = 1, MD and ML wider (40/1 um) than M3 (10/1 um), so G sits about
       20 mV above B. The long uncascoded sink suffices.
     - A first cut with MD at gm/ID 13 put G at 65 mV in triode (design
       note bootstrap-sink-headroom). ``levels``: the sink keeps 240 mV or
       more of Vds - Vdsat at the five corners and 140 mV at sf 70 C.
   * - R2.2
     - The tester pin's 30 pF, charged from 0 V by 500 nA, is not ready when
       VALID rises.
     - high
     - The diode stays on IREF_TEST with test mode off, and only the output
       gate is grounded.
     - The ``teststep`` bench and every bench with the tester idle carry
       30 pF on IREF_TEST. test_step_corners: -0.38 to +0.37 %.
   * - R2.3
     - No row holds the extracted core to its limits.
     - high
     - signoff/sustz_core.toml (kind analog) holds the drawn core to DRC,
       LVS and core_transimpedance, and the channel configuration gives
       sustz_core its layout key.
     - ``signoff run signoff/sustz_core.toml``: SIGNOFF PASS, zero DRC
       errors in Magic and KLayout, LVS matched, core_transimpedance 174.1
       to 233.4 kOhm. The planted fault ms_well_on_vdd fails LVS.

3 Findings on the first landing
===============================

The first landing was read and simulated at tt and at crossings, and the
changed plan (input clamp, drawn core) was reviewed again. The table below
holds each finding and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 28 36

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR10
     - Above the source current of S, OUT folded back towards VSS (0.08 V
       at 5 uA, tt), so a bright source read as dark.
     - high
     - sustz_clamp: an NMOS clamp from VDD into IN, its gate on a filtered
       replica of the MF and MG stack plus a diode of clamp units, and an
       8:1 output hold mirrored from two of the clamp units into OUT.
     - Own rows in ``signoff run``: overload_monotonic 42.8 to 208 mV
       (limit 0 or more, worst ss_cold), overload_recovery 0.34 to 0.41 mV
       (limit 5). Clamp leakage at the top of the linear range 0.35 nA at
       ff_hot. Before the early hold of DR18 it was 0.32 nA at worst at the
       crossings (overload deck by hand). The linear range is not reduced
       by the clamp (``iphsweep``). The dip of OUT on a slow ramp is DR18.
   * - DR11
     - Layout capacitance on B, G and Y took the phase margin below 50 deg.
     - high
     - Wire loads on the schematic first, then MS, M3, MD and ML at
       L = 0.2 um, Rc of 0.2 MOhm and Cf of 0.13 pF. In the drawing the sink
       row lies on the load row and the n-well at Y is 10.2 by 5.4 um.
     - Extracted wiring of B 26.8 fF, G 17.9 fF, Y 51.2 fF, OUT 55.2 fF
       (design note core-layout-wiring). Phase margin 61.9 deg at worst
       (ff_hot) and peaking 0.40 dB at worst on the extraction in
       ``signoff run``. The schematic with estimated loads gave 62.5 deg
       and 0.41 dB.
   * - DR12
     - The start-up pull-up ran on a model bin that ngspice rejects at ss.
     - medium
     - Sixteen pfet_01v8 of W 0.42 um and L 10 um, the same total length.
     - ``make bias-modcheck`` passes with the model check on. The startup
       deck of the whole channel with the extracted core, rerun with the
       model check on at tt, ss_cold and ff_hot, reports no fatal error
       (only Eta0 warnings of the kit's bins for the bias and injector
       devices).
   * - DR13
     - M4 kept 12 mV of Vds - Vdsat at fs 0 C 1.62 V, and B fell to 0.21 V
       at sf 0 C 1.62 V.
     - medium
     - MS, M3, MD and ML share L = 0.2 um, and M3 runs at the current
       density of MS, so Y sits at OUT.
     - ``make crossings``, least Vds - Vdsat per case, taken at the top of a
       500 nA pulse and in the dark: see the crossings table below.
       Every case keeps 175 mV or more, and B stays at 0.299 V or more.
   * - DR14
     - The flow would time the asynchronous clear against a default input
       delay.
     - low
     - The SDC bounds RST_N and TEST_EN to the clear pins with
       set_max_delay -ignore_clock_latency 5 ns and waives their hold
       (set_false_path -hold). Release is safe at any time, because INJ_EN
       stays low for two edges after it.
     - ``flow`` bench (flow/run.sh, stock flow on sky130hd): 0 route
       violations, worst slack 0.631 ns slow and 0.158 ns fast, both set by
       hold between flops. The recovery path through the clear keeps 4.3 ns
       against its bound. The slack log names the removal path that the
       waiver hides (RST_N through the input buffer and the AND to the
       RESET_B of count[4]), which would read -0.531 ns slow and -0.166 ns
       fast against a 0 ns input delay.
   * - DR15
     - OUT settled over 100 us after power-up, because it follows VBN
       behind its 18 us filter, and VALID could rise first.
     - medium
     - A two-unit VBN diode leg and a switch across the VBN filter resistor,
       held by a timer (50 nA into 0.8 pF) until the bias has settled.
       startup_settle is now timed at OUT.
     - ``signoff run``: OUT within 1 mV of dark 5.9 to 14.8 us after the
       2 us ramp (stretch limit 20 us, worst ss_cold). IREF_TEST charges
       its 30 pF at 17 mV/us, so TEST_EN may rise 80 us after VDD with
       IREF_TEST applied from VDD up. Own row test_step_powerup: -1.15 to
       +0.17 % (limit 10 %). Design note powerup-vbn-settling.
   * - DR16
     - A two-pole A(s) cannot follow the amplifier above the Rc Cc lead
       zero, where A stays near 16 dB up to the crossover. Fitted without the
       zero at ss_hot, p2 lands above 1 GHz, the model misses \|Z\| by 50 %
       below 2 MHz and shows 2.8 dB of peaking against 0.1 dB.
     - medium
     - The model's A(s) carries the lead zero with its two poles, fitted
       together to the open-loop response from 100 Hz to 10 MHz.
     - ``model`` bench in ``signoff run``: model_agreement -0.07 to
       -0.09 % at the five corners (datasheet, Electrical
       characteristics), and \|Z\| within 1.5 % up to 2 MHz at ss_hot.
       Design note model-settling.
   * - DR17
     - The linear model settles sooner than the transistors, because it
       does not carry the pole at G or the OUT pole moving with the current
       of MS.
     - low
     - Stated as a limit of the model. Step settling is judged on the
       transistors only.
     - ``signoff sim ... channel`` and ``model`` at tt and ss_hot: to 1 %
       in 283 and 324 ns on the model, 402 and 505 ns on the transistors.
       Design note model-settling.
   * - DR18
     - On a 0.5 uA/us ramp just above the source current of S, OUT fell by
       63 to 184 mV below its peak before the clamp's output hold took
       over, because the hold grew only once the clamp conducted.
     - medium
     - An early hold in sustz_clamp senses IN at the gates of a degenerated
       NMOS pair against a second replica at a sixth of the core density,
       and mirrors its tail 9:1 into OUT. It draws no current at IN, so the
       clamp leakage is unchanged. It adds 0.84 uW at tt.
     - Own row overload_ramp_fall (25 mV max) in ``signoff run``. The case
       ss, 0 C, 1.98 V fell 48.6 mV and was closed by DR30. Design note
       overload-dip.

4 Findings on the margins
=========================

The landed channel met every row, and a third review read the margins that a
design review weighs: noise, power, recovery from a supply dip, overload at
both supply ends, the loop near the top of the linear range, VALID after
power-up and the model bins of the schematic. Each finding was shown by a
simulation of the landed netlist. ``signoff run`` below is the run of
2026-12-23 with the redrawn core, in which sustz_core is the C-only extraction
of its drawing.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 28 36

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR19
     - The VBP filter's corner lay at 0.4 MHz, so the VBP line carried
       26.8 % of the output noise power at ff_hot and the noise row read
       0.551 against 0.6 pA/rtHz.
     - medium
     - RBP of 5.6 MOhm with CBP of 1.46 pF (19.5 kHz), shorted by the
       power-up bypass as RBN is. The sink and the VBN diode units run at
       L = 20 um, each with a 75 kOhm source resistor, and CBN is
       2.05 pF. The noise post script prints shares by device group.
     - ``signoff run``: noise 0.422 to 0.486 pA/rtHz at 70 C (limit 0.6,
       target 0.5). Own rows noise_vbp_line and noise_vbn_line (5 % max):
       at most 1.79 and 2.17 %. The planted fault vbn_filter_short raises
       the VBN line to 11.2 to 12.0 % and is caught by noise_vbn_line. Design
       notes vbp-filter-noise and vbn-filter-fault.
   * - DR20
     - After a 10 us dip of VDD to 0.5 V, OUT needed 87 us to return
       within 1 mV of dark, because the timer node T held its charge and
       the bypass closed only briefly.
     - medium
     - FAST's rising edge on the return of VDD is coupled through 98 fF
       into KICK, which empties T, so the timer runs in full after every
       dip. The timer's first inverter is skewed high, so T left at the dip
       level reads as low at ss_cold, and READY has a slow edge.
     - Own row startup_dip (20 us max) in ``signoff run``: 2.0 to 7.1 us
       after VDD returns. startup_settle after a 2 us ramp: 7.0 to
       17.2 us (stretch). READY follows VDD below about 1.5 V, which the
       sequencer's clear on READY low makes harmless. Design notes
       dip-rearm, dip-rearm-extracted and ready-low-supply.
   * - DR21
     - Supply power was 24.05 uW at tt against the 16 uW headline.
     - medium
     - The load mirror at N = 2.5 (MD and the sink at 1 uA), the second
       VBN leg on only at power-up, M3 at 0.5 uA and M4 at eight units.
       The step to 16 uW was not taken, because it would cut the source of
       S and the current of G.
     - ``power`` in ``signoff run``: 19.68 uW at tt. ``signoff sim ...
       power``: 29.82 uW at ff_hot and 13.70 uW at ss_cold. Every row is
       met at the five corners and over mismatch, and ``make crossings``
       (section 5). Design note power-cuts.
   * - DR22
     - The overload bench took its monotonic figure from 0.5 us into the
       pulse and missed a short dip of OUT at the rising edge.
     - low
     - The bench prints the least OUT from the edge of each pulse as
       edge_min_mv, relative to the dark level before the pulse.
     - ``overload`` in ``signoff run``: edge_min_mv -12.2 (ff_hot) to
       -47.7 mV (ss_cold, 1.62 V), on the 20 uA pulse, for about 30 ns. It
       gates nothing and is stated in the datasheet.
   * - DR26
     - The OUT pole falls as DC photocurrent takes current from MS, so the
       loop lost its margins inside the stated linear range (2.5 uA at tt:
       51 deg and 1.19 dB).
     - medium
     - The stated linear range is 1.2 uA at every corner, the lesser of
       1 % compression (1.32 uA at ss_cold on the ramp) and the end of the
       loop's margins.
     - Own rows phase_margin_linear_top and peaking_linear_top at 1.2 uA in
       ``signoff run``: at least 62.4 deg and at most 0.68 dB. Design note
       linear-top-loop-margins.
   * - DR29
     - With TEST_EN high through power-up, VALID rose about 9 us after the
       ramp, before the channel had settled.
     - medium
     - The core gives READY, low until its bypass ends, and the sequencer
       holds its count cleared while READY is low. The injector charges the
       30 pF tester pin with a boost that fades below the diode's level.
     - Own row test_step_powerup_en in ``signoff run``: every step after
       VALID within -1.94 to +0.55 %; VALID 25.8 to 35.4 us after the
       start of the ramp.
       ``sequencer`` bench with READY cases: 0 failures and 0 unknowns.
       Design notes powerup-test-enable and injector-pin-boost.
   * - DR30
     - On the overload ramp OUT fell 48.6 mV below its running peak at ss,
       0 C, 1.98 V, and over 25 mV at other 1.98 V points, and a 3 uA pulse
       dipped below the linear top.
     - medium
     - The early hold mirrors its tail 28:1 through small PMOS units, so it
       keeps pace with the ramp, with 0.125 uA tails and the replicas at
       50 nA.
     - Own row overload_ramp_fall at 1.62 and 1.98 V in ``signoff run``:
       0 mV at every corner. overload_monotonic on pulses of 2, 3, 5 and
       20 uA: 3.73 mV at least. Design notes overload-ramp-high-supply and
       overload-pulse-transition.
   * - DR31
     - The schematic gave each device its whole width while the drawing
       split it into fingers in other model bins (VBP noise share 16.8 %
       against 26.8 %, dark level 10 to 19 mV apart).
     - medium
     - Every core device carries nf as drawn, which under ngbehavior=hsa
       bins on one finger's width. The core is redrawn to the netlist, with
       the sink and VBN diode units in one row.
     - ``noise`` and ``psrr`` on both views: 0.486 against 0.496 pA/rtHz
       and VBP share 1.79 against 2.28 % at ff_hot, dark level within
       2.4 mV. Design note fingers-as-drawn.

5 Findings on the status outputs, power and area
================================================

Two further reviews read the status outputs at the events that a system and a
tester meet, and the budget of the references and the area of the drawing.
``signoff run`` below is the run of 2026-12-23 at the state of this table, in
which sustz_core is the C-only extraction of its drawing.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 28 36

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR32
     - A dip of VDD that stayed above about 0.7 V left T at the dip level,
       so the bypass never re-armed and OUT stayed 30 to 50 mV off its dark
       level for 33 to 88 us while READY stayed high. On a 1 ms ramp READY
       rose at 1.15 V at tt. KICK rested 0.15 to 0.46 V below VSS.
     - high
     - A supply detector in the core compares a replica of the MF and MG
       stack, fed from VBP, with a reference current. While VDD no longer
       clears the replica, LOW empties T and pulls READY to VSS through a
       low-Vt device, and 0.2 pF from SD to VDD lets the replica follow a
       fast fall. The chain on VBND holds T while the bias is dead. The KICK
       re-arm is removed, and XMKT returns KP to VSS once T is up.
     - Own rows in ``signoff run`` at the five corners: startup_dip at 0.5,
       0.8, 1.0 and 1.2 V, 5.61 to 19.46 us (worst ss_hot, 0.5 V);
       ready_dip at most 4.2 mV; ready_ramp 1.330 to 1.595 V (worst ss_cold,
       200 us); test_step_ramp_en -0.35 to -0.70 % and test_step_dip -0.42
       to +3.24 % (worst ss_hot). Design notes ready-supply-detector,
       ready-detector-extracted, dip-step-before-valid and
       test-step-slow-ramp.
   * - DR33
     - With 100 pF on IREF_TEST every step after VALID read 9 to 15 % low,
       because the pin settled into the mirror diode after VALID had risen.
       On a slow ramp VALID could rise before the tester current was applied.
     - medium
     - IREF_TEST enters a regulated input that holds the pin at the Vgs of
       XMAMP whatever the current, and a reference detector in the injector
       gives REF_OK, which joins the sequencer's clear beside READY.
     - Own rows in ``signoff run`` at the five corners: test_step_pin_100p
       -0.31 to -0.47 %, test_step_iref_lead -0.22 to -0.40 % and
       test_step_powerup_en -0.32 to -0.47 %. The pin sits at 0.53 to
       0.59 V and needs 0.6 V of compliance. Design notes
       injector-regulated-input and valid-reference-present.
   * - DR34
     - A quarter of the supply current made references, and the channel
       drew 19.7 uW at tt.
     - medium
     - The bias core, the VBP diode and the VBN leg run at half their
       current, with M4 at 16:1 against the VBP diode. The early hold has 24
       output units.
     - ``power`` in ``signoff run``: 17.86 uW at tt. Noise 0.419 to 0.483 pA/rtHz at 70 C, and
       noise_vbp_line and noise_vbn_line at most 2.30 and 1.59 %.
       startup_settle 7.75 to 15.55 us. Design notes lean-references and
       powerup-lean-filters.
   * - DR35
     - The drawn core covered 39,595 um2, most of it the two filter
       resistors of 5.6 and 3.7 MOhm.
     - medium
     - Each filter is 2.14 MOhm (50 segments of 43 um) with 3.72 pF, its
       43 by 43 um MIM drawn over its own segments. The detector chains
       moved into the column, and inner strips of a series stack take no
       track.
     - ``make layout``: 232.9 by 110.2 um (25,671 um2).
       ``signoff run signoff/sustz_core.toml``: DRC and LVS clean. Design
       note core-layout-area.

6 Crossings
===========

The crossings of ``make crossings`` are listed below. M4, MSS, the sink and MG
give their least Vds - Vdsat in mV, taken at the top of a 500 nA pulse and in
the dark (``levels`` on the schematic). The phase margin, peaking, noise and
test-step error come from the extraction. The ramp fall, the clamp leakage at
the top of the linear range and overload_monotonic (OUT during the pulses of
2, 3, 5 and 20 uA above the ramp's level at lower currents) come from
``overload``. The run was made once on 2026-12-23 with the core and clamp of
section 4, after the change of design note sf-crossing-loop.

.. list-table::
   :header-rows: 1
   :widths: 20 7 6 6 6 6 7 7 7 7 7 7 7

   * - Case
     - B dark (V)
     - M4
     - MSS
     - Sink
     - MG
     - PM (deg)
     - Peaking (dB)
     - Noise (pA/rtHz)
     - Test step (%)
     - Ramp fall (mV)
     - Leak (nA)
     - Overload (mV)
   * - sf, 0 C, 1.62 V
     - 0.323
     - 307
     - 308
     - 121
     - 277
     - 66.6
     - 0.33
     - 0.396
     - -0.13
     - 0.0
     - 0.07
     - 6.4
   * - sf, 70 C, 1.62 V
     - 0.347
     - 419
     - 416
     - 85
     - 286
     - 61.5
     - 0.35
     - 0.449
     - -0.13
     - 0.0
     - 0.24
     - 5.5
   * - fs, 0 C, 1.62 V
     - 0.578
     - 183
     - 190
     - 372
     - 532
     - 70.5
     - 0.38
     - 0.396
     - -0.39
     - 0.3
     - 0.00
     - 4.6
   * - fs, 70 C, 1.62 V
     - 0.603
     - 292
     - 297
     - 336
     - 543
     - 68.6
     - 0.43
     - 0.448
     - -0.33
     - 0.0
     - 0.10
     - 7.3
   * - ff, 70 C, 1.62 V
     - 0.475
     - 392
     - 395
     - 211
     - 416
     - 69.4
     - 0.39
     - 0.447
     - -0.12
     - 0.0
     - 0.24
     - 5.4
   * - ss, low passives, 0 C, 1.62 V
     - 0.458
     - 205
     - 207
     - 244
     - 410
     - 65.9
     - 0.61
     - 0.444
     - -0.36
     - 0.0
     - 0.00
     - 8.3
   * - ss, low passives, 70 C, 1.62 V
     - 0.486
     - 309
     - 309
     - 208
     - 423
     - 64.4
     - 0.67
     - 0.501
     - -0.30
     - 0.0
     - 0.11
     - 2.9
   * - ff, high passives, 0 C, 1.98 V
     - 0.443
     - 636
     - 642
     - 238
     - 397
     - 76.6
     - 0.17
     - 0.359
     - 0.40
     - 0.0
     - 0.16
     - 8.6
   * - ff, high passives, 70 C, 1.98 V
     - 0.463
     - 754
     - 754
     - 199
     - 404
     - 75.3
     - 0.20
     - 0.410
     - 0.07
     - 0.0
     - 0.38
     - 8.6

The test-step error at the crossings lies between -0.39 and +0.40 %, and the
test-exit residual within 0.15 mV. Every crossing meets the own rows of the
overload bench.

7 Mismatch
==========

Over the 20 fixed-seed samples of channel_typical at tt (``signoff run`` of
2026-12-23, all devices with the kit's mismatch), the dark OUT level is
1137.7 mV on average with a sigma of 5.1 mV (1129.9 to 1148.4 mV). This spread
is the untrimmed output offset. The nominal extracted channel sits at
1136.9 mV, 0.8 mV below the schematic (1137.7 mV, ``signoff sim ... channel
--schematic``), now that the schematic carries the drawn fingers. The model
bench repeats the dark level over the same 20 seeds on its own block decks at
tt and gives a sigma of 5.14 mV (``signoff run``).
