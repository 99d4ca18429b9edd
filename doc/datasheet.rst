.. ------------------------------------------------------------------------------
.. datasheet.rst    sustz photodiode transimpedance front end
.. ------------------------------------------------------------------------------

===============
sustz datasheet
===============

Unless a section names another run, every figure in this datasheet comes from
``signoff run signoff/sustz.toml`` of 2026-12-22 at the five corners listed in
section 3. In that run every bench simulates sustz_core as the C-only
extraction of its drawing, with the bias, clamp, injector and sequencer as
schematics. Figures marked "schematic" were simulated with every block as a
schematic, and figures marked "model" come from the Python model.

1 Description
=============

sustz is an always-on photodiode transimpedance front end on SKY130 for an
optical proximity or pulse-light sensor. It converts the current of a 1 pF
on-chip photodiode into a voltage at 200 kOhm with more than 2 MHz of bandwidth.
A test mode injects 500 nA from a tester reference into the input, so that the
gain can be measured without a light source.

The amplifier is an inverting chain of three stages inside a shunt-feedback
loop. An NMOS source follower (F) buffers IN, a common-source stage (G) with a
self-bootstrapped PMOS load provides the gain, and a PMOS source follower (S)
drives OUT. Rf (200 kOhm, res_high_po) and Cf close the loop, and a series Rc Cc
on the gain node B sets the second pole. A beta-multiplier with a start-up
circuit biases the chain. Photocurrent leaves IN, so OUT rises with light.

::

                     Cf 0.13 pF
              +------||------+
           FB +---/\/\/\-----+          Rf 200 kOhm res_high_po
              |              |
    IN -------+-[F]--A--[G]--B--[S]-----+---- OUT   (200 fF load)
     |    |      NMOS    CS  |   PMOS
     PD 1 pF [C] follower    Rc  follower, 3 uA source
     |   clamp  R1 load     Cc
    [J] injector             |
     |                      VSS
    IREF_TEST, TEST_EN                  [BIAS] beta multiplier + start-up -> IBIAS
    CLK, RST_N, TEST_EN -> [SEQ] -> INJ_EN, INJ_ON, VALID

The load of G is a PMOS mirror whose common source node Y is held one Vsg
above B by a PMOS follower, so the load sees a fixed Vsd set by the stage's own
output. An input clamp (sustz_clamp) supplies photocurrent above the linear
range from VDD and holds OUT at its top, so a bright source never reads as
dark. The test sequencer is SystemVerilog, co-simulated in ngspice through
d_cosim on Icarus.

The blocks of the channel are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 55 25

   * - Block
     - Contents
     - View in sign-off
   * - sustz_core
     - F, G and S stages, Rf, Cf, Rc, Cc and the bias branches
     - drawn, C-only extraction
   * - sustz_bias
     - beta multiplier with start-up, sinks IBIAS
     - schematic
   * - sustz_clamp
     - input clamp and output hold
     - schematic
   * - sustz_injector
     - 1:1 NMOS mirror from IREF_TEST and the steering switches
     - schematic
   * - sustz_sequencer
     - test sequencer, 8 MHz clock
     - RTL in Icarus

2 Ports
=======

The channel (sustz_channel) has the following ports.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     - substrate and photodiode anode
   * - IN
     - input
     - photodiode cathode
   * - OUT
     - output
     - transimpedance output, rises with light
   * - IREF_TEST
     - input
     - 500 nA test reference from the tester, into a diode-connected NMOS
   * - TEST_EN
     - input
     - test enable, asynchronous to CLK
   * - CLK
     - input
     - 8 MHz tester clock, may stop at any time
   * - RST_N
     - input
     - asynchronous active-low reset of the sequencer
   * - VALID
     - output
     - test step valid

3 Operating conditions
======================

The channel is specified under the following conditions.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Value
     - Unit
   * - Supply VDD
     - 1.62 to 1.98
     - V
   * - Temperature
     - 0 to 70
     - C
   * - Photodiode capacitance on IN
     - 1
     - pF
   * - Load on OUT
     - 200
     - fF
   * - Tester pad and cable on IREF_TEST
     - 30
     - pF
   * - Test reference current
     - 500
     - nA

Sign-off runs five corners, which pair the transistor corner with the resistor
and capacitor corners as listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 36

   * - Corner
     - Transistors
     - VDD (V)
     - Temp (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - nominal
   * - ss_cold
     - ss
     - 1.62
     - 0
     - high
   * - ss_hot
     - ss
     - 1.62
     - 70
     - high
   * - ff_cold
     - ff
     - 1.98
     - 0
     - low
   * - ff_hot
     - ff
     - 1.98
     - 70
     - low

4 Electrical characteristics
============================

In the view column, "extracted core" means sustz_core as the C-only extraction
of its drawing with the other blocks as schematics. Signoff itself reports
these rows as met on the schematic, because the bias, clamp, injector and
sequencer are not drawn. The table is generated by ``make tables``
(doc/tables.py) and must not be edited by hand.

.. include:: electrical.rst

The transimpedance at the five corners is shown below. The plot was made by
doc/plots.py from ``signoff sim signoff/sustz.toml ac --corner C`` at each of
the five corners on 2026-12-22, whose figures equal those of the signoff run.

.. image:: sustz_transimpedance.png
   :width: 640

5 Dark level and supply rejection
=================================

The psrr bench drives a unit AC source on VDD with the channel dark and reads
OUT. Its dark level is the operating point of the same run.

.. include:: supply.rst

The untrimmed output offset over mismatch is 5.8 mV (sigma) at tt, from the
dark OUT level of the 20 samples of channel_typical in the signoff run.

6 Linear range and overload
===========================

Above the source current of S the output stage can no longer carry the
photocurrent into Rf. The clamp then supplies the excess from VDD and drives
OUT to its top, so the transfer stays above its linear top in overload. The
linear range ends at the first 1 % compression and is smallest at 1.62 V.

The linear range and the overload figures of each corner are listed below.
The DC range comes from the iphsweep bench on the schematic (``make review``
of 2026-12-22). The ramp range, the OUT levels and the dip come from the
overload bench in the signoff run, on a 0.5 uA/us ramp followed by a 20 uA
pulse of 4 us. Swing is OUT at the top of the linear range less the dark
level.

.. list-table::
   :header-rows: 1
   :widths: 12 9 13 13 11 11 10 11 10

   * - Corner
     - VDD (V)
     - DC range (uA)
     - Ramp range (uA)
     - Dark OUT (V)
     - OUT at top (V)
     - Swing (mV)
     - Least OUT in pulse (V)
     - Ramp dip (mV)
   * - tt
     - 1.8
     - 2.81
     - 2.46
     - 1.141
     - 1.681
     - 540
     - 1.789
     - -161
   * - ss_cold
     - 1.62
     - 1.65
     - 1.33
     - 1.218
     - 1.567
     - 349
     - 1.611
     - -140
   * - ss_hot
     - 1.62
     - 2.12
     - 1.77
     - 1.084
     - 1.553
     - 469
     - 1.613
     - -67
   * - ff_cold
     - 1.98
     - above 3.1
     - 3.13
     - 1.168
     - 1.722
     - 554
     - 1.953
     - -184
   * - ff_hot
     - 1.98
     - above 3.1
     - 3.80
     - 1.037
     - 1.732
     - 695
     - 1.961
     - -158

During the 20 uA pulse OUT stays above its level at the top of the linear
range at every corner, and it is back within 0.42 mV of dark 2 us after the
pulse (rows overload_monotonic and overload_recovery in section 4). The clamp
leaks at most 0.34 nA at the top of the linear range (ff_hot).

Note that the quasi-static transfer is not monotonic just above the source
current of S. On the slow ramp OUT dips below its top by up to 184 mV
(ff_cold) before the clamp's output hold takes over about 2 uA further on.
The 20 uA pulse lies beyond that region. This case is listed in section 13.

7 Noise
=======

The noise row of section 4 is taken at 100 kHz and 70 C at every corner, and
is worst at ff_hot, where Rf is lowest. The noisespec bench sweeps the same
circuit from 100 Hz to 100 MHz at the corner's own temperature.

.. include:: noise.rst

The output noise to 10 MHz is integrated by the deck as a power law between
points, as ngspice does for its own total, because the co-simulated sequencer
allows one analysis per run. Over the whole sweep it agrees with the ngspice
total within 0.09 %.

The spectrum is shown below, plotted by doc/plots.py from ``make
datasheet-runs`` of 2026-12-22.

.. image:: sustz_noise.png
   :width: 640

The noise post script of the signoff run lists the largest shares of the
output noise power at 100 kHz. At ff_hot and 70 C the output noise is
108.8 nV/rtHz. The ten segments of Rf carry 3.71 % each (37.1 % in all), the
diode XMN1 of the bias core 9.0 % and its output copy XMNO 4.1 %. No other
device carries more than 3.71 %.

8 Test mode
===========

While TEST_EN is high, the sequencer enables the injector after its
synchroniser, toggles INJ_ON every 32 clocks and raises VALID at the end of the
first full INJ_ON period. Each INJ_ON edge steps OUT by 500 nA times the
transimpedance, about 100 mV. The tester divides the settled steps after VALID
by its IREF_TEST current. TEST_EN low or RST_N low clears the sequencer at
once without a clock, and the raw TEST_EN also gates the injector, so leaving
test mode never depends on CLK.

The timing of test mode is listed below, from the teststep bench at the five
corners of the signoff run unless stated.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Parameter
     - Value
     - Unit
   * - CLK frequency
     - 8
     - MHz
   * - INJ_ON period (4 us high, 4 us low)
     - 8
     - us
   * - VALID after TEST_EN rises
     - 8.13
     - us
   * - TEST_EN after VDD is up, channel settled (worst ss_cold)
     - 15
     - us min
   * - TEST_EN after IREF_TEST is applied, 30 pF charged by 500 nA
     - 80
     - us min

IREF_TEST must only be applied with VDD up, because the tester current would
otherwise flow through the gate switch into the unpowered n-well. The test
step error rows in section 4 cover the corners, 20 mismatch samples and a run
from a 0 V supply ramp with TEST_EN 83 us after the ramp. The exit row holds
OUT within 1 mV of dark 1.5 to 2 us after TEST_EN falls with INJ_ON high and
CLK stopped.

The test-mode waveform at tt is shown below, plotted by doc/plots.py from
teststep.txt of the signoff run. The bench steps its own photocurrent source
by 500 nA first, then TEST_EN rises at 4 us and falls at 25 us.

.. image:: sustz_teststep.png
   :width: 640

9 Start-up
==========

The bias starts from a 0 V supply ramp of 2 us and of 1 ms at every corner
(row startup in section 4). The dark level of OUT follows VBN behind its
filter, so a switch across the VBN filter resistor is held closed by a timer
until the bias has settled. After a 2 us ramp the switch opens 15.6 us (ff_hot)
to 29.7 us (ss_cold) after the end of the ramp, and OUT is within 1 mV of its
dark level after 14.7 us at worst (ss_cold, stretch row startup_settle). After
a 1 ms ramp OUT has settled by the end of the ramp at every corner. The
channel can therefore be used 15 us after VDD reaches its operating level.

10 Layout
=========

sustz_core is drawn by the gdstk script layout/sustz_core.py and measures
189.9 by 91.0 um (17,284 um2). ``signoff run signoff/sustz_core.toml`` of
2026-12-22 holds it to zero DRC errors in Magic and KLayout, an LVS match in
netgen, and a transimpedance at 10 kHz of 174.1 to 233.4 kOhm on the extracted
core alone.

Devices are placed in rows by function. Devices that share a diffusion island
are placed in common-centroid order of their units, and a shorted dummy gate
closes each end of an island. The load row (ML, MD and M3) sits in its own
n-well at Y, the output follower MS in its own n-well at OUT, and the input
row is ringed by a guard. Every resistor is a group of equal straight
res_high_po segments with a dummy at each end, and Rf is ten segments of
42.5 um. The MIM capacitors are placed on met3 and met4. The sink row lies on
the load row, so that G stays short.

The extracted wiring capacitance of the nodes that the loop feels most is
listed below, summed over the capacitors of the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 30 30

   * - Net
     - Wiring (fF)
   * - B
     - 26.8
   * - G
     - 17.9
   * - Y
     - 51.2
   * - OUT
     - 55.2
   * - IN
     - 9.0
   * - FB
     - 14.3

The layout is shown below, drawn by layout/png.py from the GDS that
``make layout`` writes.

.. image:: sustz_core_layout.png

11 Model
========

The Python model (sustz/model.py) closes the loop as
Z(s) = Zf A / (1 + A + s CT Zf) with Zf = Rf / (1 + s Rf Cf). Its amplifier
gain A(s) = A0 (1 + s/z) / ((1 + s/p1)(1 + s/p2)) carries the lead zero of Rc
and Cc beside the two poles, because above that zero A stays near 16 dB up to
the crossover and a two-pole fit cannot follow it. The input-referred noise is
4kT/Rf plus en referred through \|1/Rf + j w CT\| plus the input current noise.
The DC transfer lets S carry I_S less the photocurrent, limits OUT to its
headroom and holds OUT at its highest level above the linear range.

The model bench of the signoff run takes every parameter from block decks at
the corner, run on the extracted core with the bias, clamp and injector. An
open-loop deck gives A(s), Rf, Cf, CT and en, a sweep with S held off gives
I_S against the level of OUT, and a closed-loop copy of the ac bench gives
the transistors' transimpedance for the comparison. The fitted parameters are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Unit
   * - Rf
     - 205.4
     - 227.3
     - 235.6
     - 175.8
     - 182.2
     - kOhm
   * - Cf
     - 133.0
     - 150.6
     - 150.6
     - 116.7
     - 116.7
     - fF
   * - CT
     - 1.154
     - 1.150
     - 1.156
     - 1.153
     - 1.157
     - pF
   * - A0
     - 39.8
     - 39.8
     - 39.8
     - 39.8
     - 39.5
     - dB
   * - p1
     - 65.2
     - 50.7
     - 50.2
     - 87.9
     - 86.3
     - kHz
   * - z
     - 0.71
     - 0.55
     - 0.56
     - 0.94
     - 0.94
     - MHz
   * - p2
     - 3.20
     - 2.76
     - 2.59
     - 4.07
     - 3.68
     - MHz
   * - en at 100 kHz
     - 76.3
     - 76.7
     - 85.3
     - 69.2
     - 80.3
     - nV/rtHz
   * - I_S at the dark level
     - 3.08
     - 2.36
     - 2.94
     - 3.46
     - 4.26
     - uA

The model's transimpedance at 10 kHz lies within 0.10 % of the transistors'
at every corner (row model_agreement in section 4), and its input noise at
100 kHz within 0.2 % of the transistors' .noise. The model against the
transistors at tt is shown below, plotted by doc/plots.py from model_zt.txt of
the signoff run.

.. image:: sustz_model.png
   :width: 640

The model also runs the records that are too long for a transistor run. They
are listed below at each corner's own supply.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Record
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Output noise, 1 kHz to 100 MHz (mV rms)
     - 0.90
     - 0.76
     - 0.96
     - 0.89
     - 1.07
   * - SNR of a 500 nA pulse (dB)
     - 41.0
     - 43.4
     - 41.7
     - 39.8
     - 38.5
   * - Mean step of 300 pulses of 500 nA, dark (mV)
     - 101.5
     - 112.2
     - 116.4
     - 86.9
     - 90.0
   * - The same on 1 uA of ambient current (mV)
     - 99.7
     - 104.9
     - 114.0
     - 85.7
     - 89.2
   * - The same on 2 uA of ambient current (mV)
     - 85.0
     - 0.0
     - 11.5
     - 80.2
     - 86.6
   * - Spread of the steps with the output noise (mV rms)
     - 1.20
     - 1.00
     - 1.27
     - 1.18
     - 1.42

On 2 uA of ambient current at ss_cold and ss_hot the pulse top lies beyond the
linear range, so the step collapses. The output offset is the spread of the
dark OUT level over 20 fixed-seed mismatch samples of the block decks at tt,
5.82 mV (sigma), which agrees with the 5.8 mV of the channel_typical samples.

The model holds within the following limits, which are compared with the
transistors in the design note model-settling:

- The step settles to 1 % in 283 ns at tt and 324 ns at ss_hot on the model,
  against 402 and 505 ns on the channel bench, because the pole at G and the
  OUT pole are not carried. \|Z\| agrees within 1.5 % up to 2 MHz at ss_hot and
  is 25 % low at 5 MHz.
- The loop gain is scaled by (I_S - Iph)/I_S with the poles kept in place, so
  the large-signal transfer is pessimistic where the follower keeps its gain
  at low current. At ff_cold and 1.98 V the model gives 6.8 % compression at
  3 uA, where the transistors' sweep of the same bench gives 0.1 %. At 1.62 V,
  where the rows are judged, the model gives 33.1 % at tt against 38.6 % on the
  transistors.
- The dip of the quasi-static transfer just above I_S (section 6) is not
  modelled.

12 Logic flow
=============

The sequencer is taken through the stock OpenROAD flow on sky130hd by
flow/run.sh (flow bench of the signoff run), with an 8 MHz clock, a 5 %
derate and the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty.
RST_N and TEST_EN are bounded to the clear pins by a 5 ns maximum delay and
their hold check is waived, because they are asynchronous to CLK. The results
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Limit
   * - Route violations
     - 0
     - 0 max
   * - Worst slack, slow corner
     - 0.631 ns
     - 0 min
   * - Worst slack, fast corner
     - 0.158 ns
     - 0 min

Hold sets the worst slack at both corners. The self-checking bench and the
reset test of the RTL in Icarus report no failure and no unknown output.

13 Unmet rows and open items
============================

The stretch rows compression and swing ask for at most 1 % compression up to
3 uA with 600 mV of swing at 1.62 V. They are judged on the model and are not
met at any corner, as listed below (model bench of the signoff run).

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12

   * - Figure at 1.62 V
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Compression at 3 uA (%)
     - 33.1
     - 49.0
     - 34.0
     - 27.0
     - 8.8
   * - Swing at 3 uA (mV)
     - 407
     - 343
     - 461
     - 380
     - 492

The chain cannot meet them. The dark level is two NMOS gate-source voltages
(1.03 to 1.22 V at 1.62 V), so 600 mV above it lies above the 1.62 V supply,
and 3 uA is about the whole source current of S. No fix was attempted,
because it needs another input stage and more supply current. On the
transistors the 1 % compression point at 1.62 V is 1.65 uA at ss_cold and
2.12 uA at ss_hot (iphsweep on the schematic, ``make review``).

One case of the design remains open. On a slow ramp OUT dips by up to 184 mV
below its top just above the source current of S (section 6). A hold that
acts sooner trades against the 1 nA clamp leakage limit at 70 C.
