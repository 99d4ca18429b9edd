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
the run that covers it. Figures come from the schematic (no layout exists yet).
``signoff run`` is ``signoff run signoff/sustz.toml``, ``make review`` and
``make crossings`` are the targets of ``mk/review.mk``, and each was run once on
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
     - Levels rebuilt from the kit thresholds. MS is wide with short L
       (60/0.3 um), MF body at VSS, binding rows on 500 nA steps.
     - ``levels`` bench at the five corners (``make review``) and at the
       crossings (``make crossings``). B is 0.32 to 0.35 V at the five
       corners, 0.21 V at sf 0 C 1.62 V and 0.46 V at fs 70 C. At fs 0 C
       1.62 V, M4 keeps only 12 mV of Vds - Vdsat at the top of a 500 nA
       pulse. No row fails there. Open, listed as headroom_fs_cold.
   * - DR2
     - The output follower sources only its bias into Rf, so MS cuts off
       and the OUT pole falls with photocurrent.
     - high
     - I(S) of 3 uA at tt (six mirror units), 2.34 uA at ss_cold.
     - ``iphsweep`` at the five corners (``make review``). 1 % compression
       at 2.85 uA (tt), 1.68 uA (ss_cold), 2.16 uA (ss_hot), none up to
       3.1 uA at ff. Above the range at ss, OUT folds back towards VSS.
       ``loop`` with 1 uA of DC photocurrent: 54.3 deg at tt, 53.6 deg at
       ss_cold. The model's I(S) - Iph term waits for the model.
   * - DR3
     - The bootstrapped load left out -N gds(sink), which can flip the sign
       of the conductance at B.
     - high
     - N = 1 (MD and ML equal), a 5-unit sink at L of 8 um, gm/ID 10.
     - ``gainnode`` rows in ``signoff run``: conductance at B 274 to 395 nS
       at the five corners and 284 to 361 nS over 20 samples, against
       489 nS for a plain PMOS source at tt. N gds(sink) / gds(MG) is 0.31
       to 0.32 (row limit 0.5).
   * - DR4
     - Peaking above 1 dB at the fast corners with the Rc Cc zero below
       crossover.
     - high
     - Cc of 0.8 pF, Rc of 0.22 MOhm, Cf of 0.1 pF.
     - ``ac`` and ``loop`` in ``signoff run``: peaking 0.10 to 0.55 dB
       (worst ff_hot), phase margin 55.0 deg or more (worst ff_cold). At the
       crossings (``make crossings``) peaking 0.60 dB at most (ss with low
       passives, 70 C) and phase margin 54.4 deg at least.
   * - DR5
     - TEST_EN falling with CLK stopped left INJ_EN, INJ_ON and VALID set.
     - high
     - Asynchronous clear from TEST_EN and RST_N, and the raw TEST_EN gates
       the injector.
     - Icarus bench and reset test (``make sequencer-bench``, 0 failures,
       0 unknowns). The ``teststep`` deck exits with INJ_ON high and CLK
       stopped, and the own row test_exit holds OUT within 1 mV of dark
       (-0.03 to -0.04 mV at the five corners, -0.10 mV at worst at the
       crossings).
   * - DR6
     - The loop could not be opened on the extracted core.
     - high
     - sustz_core has the pin FB, joined to IN by sustz_channel.
     - ``loop`` bench with Tian's probe between FB and IN, at the five
       corners in ``signoff run``. LVS with FB as a pin waits for the
       layout.
   * - DR7
     - Noise over the limit at ff_hot with 10 um2 input devices.
     - high
     - MF and MG of 80 um2. The VBN line is filtered at 10 kHz (4 MOhm,
       4.2 pF), because its resistor and the VBN diode were the largest
       noise sources at 0.8 MHz.
     - ``noise`` in ``signoff run``: 0.43 to 0.51 pA/rtHz at 70 C, worst at
       ff_cold taken at 70 C. Shares at ff_hot 70 C (``signoff sim ... noise
       --corner ff_hot``): Rf 41 %, MF 18 %, MG 14 %, VBN filter 6 %, ML and
       MD 4 % each, sink 9 %. The planted fault
       vbn_filter_short raises it to 0.91 pA/rtHz at tt.
   * - DR8
     - The injector mirror missed its 3 % mismatch share.
     - medium
     - 1:1 mirror, W 1 um, L 20 um, gm/ID 6.2.
     - test_step_mismatch in ``signoff run``: -1.35 to +1.14 % over 20
       samples. ``make injector-mismatch``, 200 samples: sigma 0.76 %,
       2.3 % at 3 sigma.
   * - DR9
     - The CI budget did not add up.
     - medium
     - One teststep transient of 27 us, faults on the noise row.
     - ``.ci/run`` prints the analysis time of each bench. The whole
       ``signoff run`` took 24 s of wall time on 8 cores.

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
     - A configuration of kind analog for sustz_core with the same corners
       and rows is planned with the layout.
     - Not built yet, listed as layout in the open items.
