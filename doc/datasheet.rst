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
core shorts both filter resistors at power-up, again after a supply dip below
the trip of its supply detector (10 us dips to 0.5 to 1.2 V were run) and
after an outage of VDD to 0 V, and gives READY to the sequencer once it ends.
A dip that stays above the trip is not caught (section 13). The test sequencer is
SystemVerilog, co-simulated in ngspice through d_cosim on Icarus.

The blocks of the channel are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 55 25

   * - Block
     - Contents
     - View in sign-off
   * - sustz_core
     - F, G and S stages, Rf, Cf, Rc, Cc, the bias branches, the
       start-up timer and the bias and supply detectors with READY
     - drawn, C-only extraction
   * - sustz_bias
     - beta multiplier with start-up, sinks IBIAS
     - schematic
   * - sustz_clamp
     - input clamp, output hold and early hold
     - schematic
   * - sustz_injector
     - 1:1 NMOS mirror behind a regulated input on IREF_TEST, the
       reference detector (REF_OK) and the steering switches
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
     - 500 nA test reference from the tester, into a regulated input held
       at 0.53 to 0.59 V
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

Supply power at tt, 1.8 V and 27 C with test mode off is 17.86 uW (9.92 uA),
12 % above the 16 uW of the product's headline and within the 32 uW limit.
At ff_hot the channel draws 26.93 uW and at ss_cold 12.43 uW (``signoff sim
signoff/sustz.toml power --corner C``). The references now run at half their
earlier current (design note lean-references). The remaining 1.9 uW (1.0 uA)
to the headline would have to come from the signal path. The source of S
(3.05 uA) sets the linear range, and ML and MG (2.5 uA) set the gain stage's
transconductance, the crossover and the noise of MG. The architecture's
sketch of a 16.3 uW point ran S at 2 uA and ML at 2.1 uA, which cut the
linear range at ss_cold to 1.18 uA and the margin of the overload ramp fall
to 0.4 mV on an earlier netlist, so that step was not taken (design note
power-cuts).

5 Dark level and supply rejection
=================================

The psrr bench drives a unit AC source on VDD with the channel dark and reads
OUT. Its dark level is the operating point of the same run.

.. include:: supply.rst

The untrimmed output offset over mismatch is 4.9 mV (sigma) at tt, from the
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
loop keeps 63.3 deg and 0.58 dB at worst (rows phase_margin_linear_top and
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
     - 2.88
     - 2.59
     - 1.137
     - 1.732
     - 595
     - 1.791
     - -23.7
     - 0
   * - ss_cold
     - 1.62
     - 1.58
     - 1.33
     - 1.213
     - 1.578
     - 365
     - 1.612
     - -55.9
     - 0
   * - ss_hot
     - 1.62
     - 2.08
     - 1.81
     - 1.080
     - 1.572
     - 492
     - 1.614
     - -32.4
     - 0
   * - ff_cold
     - 1.98
     - above 3
     - 3.47
     - 1.165
     - 1.866
     - 701
     - 1.961
     - -14.8
     - 0
   * - ff_hot
     - 1.98
     - above 3
     - 4.29
     - 1.035
     - 1.885
     - 850
     - 1.965
     - -13.3
     - 0

During each pulse OUT stays at or above the highest OUT that the ramp reached
at lower currents, by 3.2 mV at least (ff_cold, row overload_monotonic), and
it is back within 0.21 mV of dark 2 us after the 20 uA pulse (row
overload_recovery). The clamp leaks at most 0.37 nA into IN at the top of the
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
87.3 nV/rtHz, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Group
     - Share (%)
   * - Rf
     - 44.6
   * - MF (input follower)
     - 19.8
   * - MG (gain device)
     - 15.7
   * - Load: ML, MD, the sink and its resistors
     - 14.5
   * - VBP line: bias core, VBP diode, filter
     - 2.4
   * - VBN line: leg, diode, filter
     - 1.6
   * - R1
     - 1.1
   * - M4, M3, level shift, Rc, clamp, injector
     - 0.4

The two bias lines are held to 5 % each by the own rows noise_vbp_line and
noise_vbn_line at every corner.

8 Test mode
===========

While TEST_EN is high, READY from the core is high and the injector reports a
tester current (REF_OK), the sequencer enables the injector after its
synchroniser, toggles INJ_ON every 32 clocks and raises VALID at the end of
the first full INJ_ON period. Each INJ_ON edge steps OUT by 500 nA times the
transimpedance, about 100 mV. The tester divides the settled steps after VALID
by its IREF_TEST current. TEST_EN low, RST_N low, READY low or REF_OK low
clears the sequencer at once without a clock, and the raw TEST_EN also gates
the injector, so leaving test mode never depends on CLK.

IREF_TEST enters a regulated input that holds the pin at the gate-source
voltage of its sense device whatever the current, so the cable's charge does
not set the settling. REF_OK rises once the mirror carries more than about
0.2 uA, and VALID follows it by a full INJ_ON period, so a step is never read
before the tester current flows. REF_OK tells presence, not accuracy, and a
tester current that sags to between 0.2 uA and its nominal value is not
caught. The regulated input and its bias draw about 4.8 uA in test mode only.
The tester pin has the properties listed below.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Parameter
     - Value
     - Unit
   * - Pin voltage at 500 nA, five corners
     - 0.53 to 0.59
     - V
   * - Compliance needed by the tester source
     - 0.6
     - V
   * - Pin capacitance with every step after VALID within 10 %, five corners
     - 100
     - pF max
   * - REF_OK threshold, rising (tt)
     - about 0.2
     - uA

The pin voltage is iref_pin_v of the teststep runs at the five corners. The
compliance and a pin capacitance of 200 pF were run on copies of the row
decks at tt and ss_cold at the earlier bias current only (design note
injector-regulated-input), so the datasheet states 100 pF, the row
test_step_pin_100p. REF_OK's threshold comes from the injector check
(``make injector-check``, design note valid-reference-present).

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
     - 8.25
     - us
   * - VALID after the start of a 2 us supply ramp, TEST_EN high throughout
     - 18.6 to 27.4
     - us
   * - Error of every step after VALID in that case
     - -0.53 to -0.33
     - %

With test mode off the mirror diode stays closed on the pin, so a tester
current applied early always has a path. The test step error rows in section 4
cover the corners, 20 mismatch samples, a run from a 0 V supply ramp with
TEST_EN 83 us after the ramp, runs with TEST_EN and CLK from the start of a
2 us and of a 200 us ramp with IREF_TEST from 1 us after it, a run through a
10 us dip of VDD to 1.0 V, 100 pF on the pin, and IREF_TEST applied 20 us
before TEST_EN. On the 200 us ramp VALID rises about 9 us after the tester
current starts. The exit row holds OUT within 1 mV of dark 1.5 to 2 us after
TEST_EN falls with INJ_ON high and CLK stopped.

The test-mode waveform at tt is shown below, plotted by doc/plots.py from
teststep.txt of the signoff run. The bench steps its own photocurrent source
by 500 nA first, then TEST_EN rises at 4 us and falls at 25 us.

.. image:: sustz_teststep.png
   :width: 640

9 Start-up
==========

The bias starts from a 0 V supply ramp of 2 us and of 1 ms at every corner
(row startup in section 4). The dark level of OUT follows VBN and VBP behind
their filters, so switches across both filter resistors are held closed while
a timer runs, and READY rises when the timer ends. The timer is held empty
while a bias detector on VBND sees the bias dead and while a supply detector
sees VDD too low for the channel. It then charges from VBP, and the bypass
ends 7.9 to 19.7 us after the end of a 2 us ramp (the timer node through
0.9 V). While the switches are closed a replica leg charges CBN. VBN and VBP
are within a few millivolts of their levels when the timer ends, and reach
them through the filters after READY has risen. The supply detector compares a replica of the
MF and MG stack with a reference current. Below its trip it empties the
timer, which re-arms the bypass, and drives READY to VSS. The supply at which
READY rises for good on a slow ramp with CLK low is 1.33 to 1.58 V over the
five corners, so READY is high over the whole supply range.

The settling of OUT after power-up is listed below. It is taken from the
startup bench of the signoff run as the time after the end of the ramp from
which OUT stays within 1 mV of its dark level, and the dark level is that of
the same run 200 us after the ramp, where OUT no longer moves.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Ramp
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 2 us (us)
     - 10.7
     - 13.6
     - 14.9
     - 8.6
     - 6.6
   * - 200 us (us)
     - 12.8
     - 11.5
     - 17.0
     - 9.2
     - 10.0
   * - 1 ms (us)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - READY rise, 200 us ramp (V)
     - 1.519
     - 1.578
     - 1.510
     - 1.456
     - 1.407
   * - READY rise, 1 ms ramp (V)
     - 1.433
     - 1.522
     - 1.414
     - 1.432
     - 1.331

OUT settles up to 17.0 us after the end of a 200 us ramp. The channel can
therefore be used 20 us after VDD reaches its operating level on any of these
ramps.

A dip of VDD below the trip drives READY to VSS and re-arms the bypass, as
was run for 10 us dips to 0.5, 0.8, 1.0 and 1.2 V with 1 us edges. OUT is
then within 1 mV of its dark level 2.3 to 10.7 us after VDD returns (own row
startup_dip, 20 us max, worst ss_cold at 1.2 V), and READY stays below 19 mV
from 1 us after VDD reaches the dip level (own row ready_dip). The sequencer clears its count
while READY is low, so VALID falls with it.

With VDD at 0 V neither detector has a supply, and the timer keeps about
0.4 V. On the return the rising edge of the timer's output empties the timer
and pulls VBP down, and 98 fF from VDD raises the bias detector, so the bypass
runs in full. The settling after outages to 0 V, timed from the return of VDD,
is listed below (own stretch rows).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Outage
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 10 us at 0 V, 1 us edges (us)
     - 9.3
     - 17.6
     - 18.0
     - 6.3
     - 5.7
   * - 50 us fall, 50 us at 0 V, 2 us return (us)
     - 10.0
     - 15.9
     - 13.6
     - 10.2
     - 6.5
   * - 1 us fall, 1 ms at 0 V, 2 us return (us)
     - 9.0
     - 21.0
     - 15.0
     - 9.2
     - 6.4

After 1 ms at 0 V the channel misses the 20 us of the stretch row at ss_cold,
because the bias core's VN stays about 1 mV high for 10 us after the return
(section 13).

10 Layout
=========

sustz_core is drawn by the gdstk script layout/sustz_core.py and measures
237.4 by 114.0 um (27,065 um2, ``make layout``). Each bias filter resistor is
50 segments of 43 um under its own 43 by 43 um MIM, and the MOS rows lie above
the resistor bank. ``signoff run signoff/sustz_core.toml`` of 2026-12-23 holds
it to zero DRC errors in Magic and KLayout, an LVS match in netgen, and a
transimpedance at 10 kHz of 173.8 to 233.0 kOhm on the extracted core alone.

Devices are placed in rows by function. Devices that share a diffusion island
are placed in common-centroid order of their units, or written out strip by
strip where a device has an odd finger count or shares no strip with its
neighbour, and a shorted dummy gate closes each end of an island. A strip
inside a series stack that no other device uses takes no metal. The load row
(ML, MD and M3, interleaved) sits in its own n-well at Y, the output follower
MS in its own n-well at OUT, and the input row is ringed by a guard. The sink
units and the VBN diode units lie in two rows on the load row, the diode units
on one diagonal and the sink units on the other, each unit with its own
degeneration resistor, so that G stays short. The degeneration nodes KS1 and
KS2 and the VBN diode nodes VBNM and NS1 carry labels, so the noise shares
find them by name. Every resistor is a group of equal straight res_high_po
segments with a dummy at each end, and Rf is ten segments of 42.5 um. The
MIM capacitors are placed on met3 and met4 over the bank. In each row the bias
nets take the tracks next to the diffusion and the timer's switching nets the
outer ones, and the replica's gate line VBPR, which swings by a volt when
the bypass ends, lies outermost, away from IBIAS. READY's pull-down is the
one low-Vt device, under its own lvtn.
The schematic carries every device with the fingers of this drawing.

The extracted wiring capacitance of the nodes that the loop feels most is
listed below, summed over the capacitors of the extracted netlist of that
run.

.. list-table::
   :header-rows: 1
   :widths: 30 30

   * - Net
     - Wiring (fF)
   * - B
     - 29.6
   * - G
     - 20.7
   * - Y
     - 51.3
   * - OUT
     - 65.8
   * - IN
     - 9.0
   * - FB
     - 17.9
   * - READY
     - 30.4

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
4.85 mV (sigma), which agrees with the channel_typical samples of the same run.

The model holds within the following limits, which are compared with the
transistors in the design note model-settling:

- The step settles to 1 % in 347 ns at tt and 384 ns at ss_hot on the model.
  On the earlier core the model settled 30 to 35 % sooner than the channel
  bench, because the pole at G and the OUT pole are not carried; that
  comparison was not repeated on this core.
- The loop gain is scaled by (I_S - Iph)/I_S with the poles kept in place, so
  the large-signal transfer is pessimistic where the follower keeps its gain
  at low current. At ff_cold and 1.98 V the model gives 2.9 % compression at
  3 uA, where the transistors' sweep of the same bench gives 0.05 %. At
  1.62 V, where the stretch rows are judged, the two lie within 3.8 points of
  each other (section 13).
- The small fall of OUT on a slow ramp into overload (section 6) is not
  modelled.

12 Logic flow
=============

The sequencer is taken through the stock OpenROAD flow on sky130hd by
flow/run.sh (flow bench of the signoff run), with an 8 MHz clock, a 5 %
derate and the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty.
RST_N, TEST_EN, READY and REF_OK are bounded to the clear pins by a 5 ns maximum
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
     - 0.625 ns
     - 0 min
   * - Worst slack, fast corner
     - 0.156 ns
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
compression point at 1.62 V is 1.58 uA at ss_cold and 2.08 uA at ss_hot
(iphsweep on the schematic).

The own stretch row startup_recycle (VDD at 0 V for 1 ms, 2 us return) reads
21.0 us at ss_cold against 20 us and is not met. The bias core's VN sits about
1 mV above its level from 3 to 12 us after the return, so the bias current is
2 % high and VBN is still 2.6 mV high when the bypass ends. Three attempts on
the core's capacitor from VDD to DEAD and on its timer are recorded in the
design note startup-settle-outage. Without that capacitor the case read
19.3 us but the slow outage read 23.2 us, and a longer timer moved READY
enough to fail test_step_dip. The case stands in the open items.

The bias, clamp and injector are not drawn yet, so the channel simulates them
as schematics. They stand in the open items with the stretch rows.

A dip of VDD that stays above the supply detector's trip neither pulls READY
low for long nor empties the timer, so the bypass is not re-armed, and the
bias lines leave OUT off its dark level after VDD returns while READY is
high. No detector compares the bias with its own level
at a good supply, and this stands in the open items (bias_level_detect).

The row test_step_ramp_en runs CLK from 5 us into the 200 us supply ramp, at a
supply of 40 to 45 mV, not from its very start. With the clock from 0 the
solver took minutes per simulated microsecond at ss_hot while clock edges met
a supply of a few millivolts, and RST_N holds the sequencer there in any case
(design note test-step-slow-ramp). This stands in the open items as well.
