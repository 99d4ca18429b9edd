.. ------------------------------------------------------------------------------
.. datasheet.rst    sustz photodiode transimpedance front end
.. ------------------------------------------------------------------------------

===============
sustz datasheet
===============

Unless a section names another run, every figure in this datasheet comes from
``signoff run signoff/sustz.toml`` of 2026-12-23 at the five corners listed in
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
dark. The bias lines VBP and VBN are RC filtered below 20 kHz. A timer in the
core shorts both filter resistors at power-up and again after every supply
dip, and gives READY to the sequencer once it ends. The test sequencer is
SystemVerilog, co-simulated in ngspice through d_cosim on Icarus.

The blocks of the channel are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 55 25

   * - Block
     - Contents
     - View in sign-off
   * - sustz_core
     - F, G and S stages, Rf, Cf, Rc, Cc, the bias branches and the
       start-up timer with READY
     - drawn, C-only extraction
   * - sustz_bias
     - beta multiplier with start-up, sinks IBIAS
     - schematic
   * - sustz_clamp
     - input clamp, output hold and early hold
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

The transimpedance at the five corners is shown below, plotted by doc/plots.py
from the ac runs of the signoff run.

.. image:: sustz_transimpedance.png
   :width: 640

Supply power at tt, 1.8 V and 27 C with test mode off is 19.68 uW (10.9 uA),
23 % above the 16 uW of the product's headline and within the 32 uW limit. At
ff_hot the channel draws 29.8 uW and at ss_cold 13.7 uW (``signoff sim
signoff/sustz.toml power --corner C``). The remaining 3.7 uW to the headline
would have to come from the source of S and the current of G, which set the
linear range and the bandwidth, so it was not taken (design note power-cuts).

5 Dark level and supply rejection
=================================

The psrr bench drives a unit AC source on VDD with the channel dark and reads
OUT. Its dark level is the operating point of the same run.

.. include:: supply.rst

The untrimmed output offset over mismatch is 5.1 mV (sigma) at tt, from the
dark OUT level of the 20 samples of channel_typical in the signoff run.

6 Linear range and overload
===========================

Above the source current of S the output stage can no longer carry the
photocurrent into Rf. The clamp then supplies the excess from VDD and drives
OUT to its top, so the transfer stays above its linear top in overload. Near
the top of the range MS carries only the source current less the
photocurrent, so the OUT pole falls into the loop's crossover before the
transfer bends. The stated linear range is therefore 1.2 uA at every corner,
the lesser of 1 % compression and the photocurrent at which the loop keeps
50 deg of phase margin and 1 dB of peaking. At 1.2 uA of DC photocurrent the
loop keeps 62.4 deg and 0.68 dB at worst (rows phase_margin_linear_top and
peaking_linear_top in section 4). At ss_cold the loop gain falls steeply above
1.2 uA, so the stated range lies below the compression point of that corner
(design note linear-top-loop-margins).

The linear range and the overload figures of each corner are listed below.
The DC range comes from the iphsweep bench on the schematic (``make review``
of 2026-12-23, 1 % compression on a DC sweep). The ramp range, the OUT
levels, the edge minimum and the ramp fall come from the overload bench in the
signoff run, on a 0.5 uA/us ramp to 8 uA followed by pulses of 2, 3, 5 and
20 uA. Swing is OUT at the top of the ramp range less the dark level. The edge
minimum is the least OUT from the rising edge of the 20 uA pulse, relative to
the dark level before it, and lasts about 30 ns. The ramp fall is the largest
fall of OUT below its running peak on the ramp, at the corner's own supply and
at 1.62 and 1.98 V.

.. list-table::
   :header-rows: 1
   :widths: 12 8 11 11 10 10 9 11 9 9

   * - Corner
     - VDD (V)
     - DC range (uA)
     - Ramp range (uA)
     - Dark OUT (V)
     - OUT at top (V)
     - Swing (mV)
     - Least OUT in 20 uA pulse (V)
     - Edge min (mV)
     - Ramp fall (mV)
   * - tt
     - 1.8
     - 2.91
     - 2.58
     - 1.137
     - 1.736
     - 599
     - 1.791
     - -21.6
     - 0
   * - ss_cold
     - 1.62
     - 1.58
     - 1.32
     - 1.214
     - 1.578
     - 364
     - 1.612
     - -47.7
     - 0
   * - ss_hot
     - 1.62
     - 2.09
     - 1.80
     - 1.079
     - 1.572
     - 493
     - 1.614
     - -30.1
     - 0
   * - ff_cold
     - 1.98
     - above 3
     - 3.53
     - 1.165
     - 1.887
     - 722
     - 1.962
     - -13.3
     - 0
   * - ff_hot
     - 1.98
     - above 3
     - 4.34
     - 1.034
     - 1.896
     - 862
     - 1.966
     - -12.2
     - 0

During each pulse OUT stays at or above the highest OUT that the ramp reached
at lower currents, by 3.7 mV at least (ff_cold, row overload_monotonic), and
it is back within 0.70 mV of dark 2 us after the 20 uA pulse (row
overload_recovery). The clamp leaks at most 0.44 nA into IN at the top of the
linear range (ff_hot).

Above the source current of S the output stage can feed Rf only with a fixed
current, and IN starts to fall. An early hold in the clamp senses IN at the
gates of an NMOS pair and mirrors its tail 28:1 into OUT, so OUT keeps rising
while IN falls towards the clamp's conduction level. On the slow ramp OUT
never falls below its running peak at 1.62 or 1.98 V at any corner (row
overload_ramp_fall, 25 mV max).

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
datasheet-runs`` of 2026-12-23.

.. image:: sustz_noise.png
   :width: 640

The noise post script of the signoff run groups the shares of the output
noise power at 100 kHz by device, with fingers and segments of one device
counted together. The shares at ff_hot and 70 C, where the output noise is
87.8 nV/rtHz, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Group
     - Share (%)
   * - Rf
     - 44.0
   * - MF (input follower)
     - 19.6
   * - MG (gain device)
     - 15.7
   * - Load: ML, MD, the sink and its resistors
     - 15.3
   * - VBN line: leg, diode, filter
     - 2.2
   * - VBP line: bias core, VBP diode, filter
     - 1.8
   * - R1
     - 1.1
   * - M4, M3, level shift, Rc, clamp, injector
     - 0.4

The two bias lines are held to 5 % each by the own rows noise_vbp_line and
noise_vbn_line at every corner.

8 Test mode
===========

While TEST_EN is high and READY from the core's start-up timer is high, the
sequencer enables the injector after its synchroniser, toggles INJ_ON every 32
clocks and raises VALID at the end of the first full INJ_ON period. Each INJ_ON
edge steps OUT by 500 nA times the transimpedance, about 100 mV. The tester
divides the settled steps after VALID by its IREF_TEST current. TEST_EN low,
RST_N low or READY low clears the sequencer at once without a clock, and the
raw TEST_EN also gates the injector, so leaving test mode never depends on
CLK. While TEST_EN is high the injector also charges the tester pin with a
boost current that fades out below the mirror diode's level, so the reference
is present when VALID rises even if IREF_TEST arrives with VDD. The boost and
its threshold draw 3.6 to 5.3 uA in test mode only.

The timing of test mode is listed below, from the teststep bench at the five
corners of the signoff run.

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
   * - VALID after TEST_EN rises, channel settled
     - 8.13
     - us
   * - VALID after the start of a 2 us supply ramp, TEST_EN high throughout
     - 25.8 to 35.4
     - us
   * - Error of every step after VALID in that case
     - -1.94 to +0.55
     - %

IREF_TEST must only be applied with VDD up, because the tester current would
otherwise flow through the gate switch into the unpowered n-well. The test
step error rows in section 4 cover the corners, 20 mismatch samples, a run
from a 0 V supply ramp with TEST_EN 83 us after the ramp, and a run with
TEST_EN and CLK running from the start of the ramp and IREF_TEST from 1 us
after it. The exit row holds OUT within 1 mV of dark 1.5 to 2 us after TEST_EN
falls with INJ_ON high and CLK stopped.

The test-mode waveform at tt is shown below, plotted by doc/plots.py from
teststep.txt of the signoff run. The bench steps its own photocurrent source
by 500 nA first, then TEST_EN rises at 4 us and falls at 25 us.

.. image:: sustz_teststep.png
   :width: 640

9 Start-up
==========

The bias starts from a 0 V supply ramp of 2 us and of 1 ms at every corner
(row startup in section 4). The dark level of OUT follows VBN and VBP behind
their filters, so switches across both filter resistors are held closed by a
timer until the bias has settled, and READY rises when the timer ends. After
a 2 us ramp OUT is within 1 mV of its dark level after 17.2 us at worst
(ss_cold, stretch row startup_settle), and after a 1 ms ramp it has settled by
the end of the ramp at every corner. The channel can therefore be used 20 us
after VDD reaches its operating level.

A dip of VDD re-arms the timer. When VDD falls to 0.5 V for 10 us and
returns, the rising edge of the timer's inverter empties the timer capacitor,
so both filters are bypassed again, and OUT is within 1 mV of dark 2.0 to
7.1 us after VDD returns (own row startup_dip, 20 us max). READY follows VDD
while VDD is below about 1.5 V and falls once the timer restarts. The
sequencer clears its count while READY is low, so this short high cannot
raise VALID (design note ready-low-supply).

10 Layout
=========

sustz_core is drawn by the gdstk script layout/sustz_core.py and measures
366.6 by 108.0 um (39,595 um2). Most of that area is the res_high_po of the two
bias filters (5.6 and 3.7 MOhm), with the MIM capacitors placed over the
resistor bank. ``signoff run signoff/sustz_core.toml`` of 2026-12-23 holds it
to zero DRC errors in Magic and KLayout, an LVS match in netgen, and a
transimpedance at 10 kHz of 173.6 to 232.8 kOhm on the extracted core alone.

Devices are placed in rows by function. Devices that share a diffusion island
are placed in common-centroid order of their units, or written out strip by
strip where a device has an odd finger count or shares no strip with its
neighbour, and a shorted dummy gate closes each end of an island. The load
row (ML, MD and M3, interleaved) sits in its own n-well at Y, the output
follower MS in its own n-well at OUT, and the input row is ringed by a guard.
The sink units and the VBN diode units lie in one row on the load row, the
diode units either side of the sink pair, each unit with its own
degeneration resistor, so that G stays short. Every resistor is a group of
equal straight res_high_po segments with a dummy at each end, and Rf is ten
segments of 42.5 um. The MIM capacitors are placed on met3 and met4, with the
timer capacitors beside the channel. The schematic carries every device with
the fingers of this drawing.

The extracted wiring capacitance of the nodes that the loop feels most is
listed below, summed over the capacitors of the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 30 30

   * - Net
     - Wiring (fF)
   * - B
     - 26.2
   * - G
     - 16.8
   * - Y
     - 49.7
   * - OUT
     - 73.8
   * - IN
     - 9.0
   * - FB
     - 30.0
   * - READY
     - 23.5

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
the transistors' transimpedance for the comparison. The model also runs the
records that are too long for a transistor run.

.. include:: model.rst

The model's transimpedance at 10 kHz lies within 0.11 % of the transistors'
at every corner (row model_agreement in section 4), and its input noise at
100 kHz within 0.3 % of the transistors' .noise. The model against the
transistors at tt is shown below, plotted by doc/plots.py from model_zt.txt of
the signoff run.

.. image:: sustz_model.png
   :width: 640

On 2 uA of ambient current at ss_cold and ss_hot the pulse top lies beyond the
linear range, so the step collapses. The output offset is the spread of the
dark OUT level over 20 fixed-seed mismatch samples of the block decks at tt,
5.14 mV (sigma), which agrees with the channel_typical samples of the same run.

The model holds within the following limits, which are compared with the
transistors in the design note model-settling:

- The step settles to 1 % in 405 ns at tt and 468 ns at ss_hot on the model.
  On the earlier core the model settled 30 to 35 % sooner than the channel
  bench, because the pole at G and the OUT pole are not carried; that
  comparison was not repeated on this core.
- The loop gain is scaled by (I_S - Iph)/I_S with the poles kept in place, so
  the large-signal transfer is pessimistic where the follower keeps its gain
  at low current. At ff_cold and 1.98 V the model gives 2.3 % compression at
  3 uA, where the transistors' sweep of the same bench gives 0.04 %. At
  1.62 V, where the stretch rows are judged, the two lie within 3.9 points of
  each other (section 13).
- The small fall of OUT on a slow ramp into overload (section 6) is not
  modelled.

12 Logic flow
=============

The sequencer is taken through the stock OpenROAD flow on sky130hd by
flow/run.sh (flow bench of the signoff run), with an 8 MHz clock, a 5 %
derate and the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty.
RST_N, TEST_EN and READY are bounded to the clear pins by a 5 ns maximum
delay and their hold check is waived, because they are asynchronous to CLK. The results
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
met at any corner.

.. include:: stretch.rst

The chain cannot meet them. The dark level is two NMOS gate-source voltages
(1.03 to 1.21 V at 1.62 V), so 600 mV above it lies above the 1.62 V supply,
and 3 uA is about the whole source current of S. Three attempts were recorded
on the model bench at ss_cold on the schematic. MF with its body at its source
gave 27.9 % and 476 mV, ten MSS units as well gave 23.6 % and 505 mV, and a
1 uA offset current into IN as well gave 2.6 % and 642 mV, but only with B at
77 mV and the sink out of saturation in the dark, which breaks the headroom of
every binding row (design notes stretch-isolated-input-well,
stretch-output-source and stretch-input-offset). On the transistors the 1 %
compression point at 1.62 V is 1.58 uA at ss_cold and 2.09 uA at ss_hot
(iphsweep on the schematic).

The bias, clamp and injector are not drawn yet, so the channel simulates them
as schematics. They stand in the open items with the two stretch rows.
