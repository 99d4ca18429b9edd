# sustz

sustz is an always-on photodiode transimpedance front end on SKY130 for an optical proximity or pulse-light sensor. It turns the current of a 1 pF on-chip photodiode into a voltage at 200 kOhm with more than 2 MHz of bandwidth, and a test mode injects 500 nA from a tester reference so that gain can be measured with no light.

## 1 Design

```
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
```

The gain stage G has a self-bootstrapped PMOS load: a follower holds the load's source one Vsg above B, so the load mirrors a diode at a fixed Vsd. The load mirror runs at N = 2.5, and its sink is long and degenerated, so the gain stage draws 2.5 uA through MG with 1 uA in the diode. An input clamp (sustz_clamp) supplies photocurrent above the linear range from VDD and holds OUT at its top, so a bright source never reads as dark. The bias lines VBP and VBN are RC filtered below 20 kHz, and a timer in the core shorts both filter resistors at power-up and again after a supply dip below the trip of its supply detector. A supply detector (a replica of the input stack against a reference current) and a bias detector hold the timer empty and READY at VSS while VDD is too low for the channel or the bias is dead, so READY and the bypass follow 10 us dips to 0.5 to 1.2 V and supply ramps of 2 us to 1 ms, the cases that were run. At VDD of 0 V neither detector has a supply, so on the return the rising edge of the timer's output empties the timer and a capacitor from VDD raises the bias detector. A dip that stays above the trip is not caught, and READY stays high while OUT recovers (signoff/pending, bias_level_detect). The tester reference enters a regulated input that holds IREF_TEST at one voltage, and the injector reports a tester current as REF_OK. The sequencer waits for READY and REF_OK before it counts towards VALID. Each block is one subcircuit under circuits/. The sequencer is SystemVerilog (rtl/), co-simulated in ngspice through d_cosim on Icarus.

The amplifier core (sustz_core: the three stages, Rf, Cf, Rc, Cc, the bias branches, the start-up timer and its detectors) is drawn by the gdstk script layout/sustz_core.py, which writes build/gds/sustz_core.gds. Every schematic device of the core carries the fingers of its drawing. The bias, clamp, injector and sequencer stay schematics. The Python model (sustz/model.py) takes its parameters from block decks at each corner and carries the transimpedance, noise, offset, large-signal limits and long pulse-train records. The sequencer goes through the stock OpenROAD flow on sky130hd by flow/run.sh.

## 2 Results

The following figures come from `signoff run signoff/sustz.toml` of 2026-12-23 at the five corners (tt; ss 1.62 V at 0 and 70 C with high passives; ff 1.98 V at 0 and 70 C with low passives). Every bench simulates sustz_core as the C-only extraction of its drawing, with the other blocks as schematics (signoff marks these rows "met on the schematic" because those blocks are not drawn). The run ended SIGNOFF PASS.

| Row                                     | Limit        | Worst          | Where              |
|-----------------------------------------|--------------|----------------|--------------------|
| Step transimpedance, tt, 20 samples     | 180 to 220 k | 203.9 k        | tt sample 16       |
| Step transimpedance, corners            | 150 to 250 k | 233.1 k        | ss_hot             |
| Transimpedance at 10 kHz                | 150 to 250 k | 233.0 k        | ss_hot             |
| Bandwidth                               | 2 MHz min    | 3.30 MHz       | ss_hot             |
| Peaking                                 | 1 dB max     | 0.46 dB        | ff_hot             |
| Phase margin                            | 50 deg min   | 65.1 deg       | ff_hot             |
| Phase margin at 1.2 uA of DC light      | 50 deg min   | 63.3 deg       | ff_hot             |
| Peaking at 1.2 uA of DC light           | 1 dB max     | 0.58 dB        | ff_hot             |
| Noise at 100 kHz, 70 C                  | 0.6 pA/rtHz  | 0.483          | ff, 1.98 V         |
| Noise share of the VBP and VBN lines    | 5 % max each | 2.38 %, 1.59 % | ff, 1.98 V         |
| Supply power, tt                        | 32 uW max    | 17.86 uW       | tt                 |
| Bias start-up current                   | 100 nA min   | 196 nA         | ss_cold, 2 us ramp |
| Settled at OUT after power-up (stretch) | 20 us max    | 14.9 us        | ss_hot             |
| Settled at OUT after dips to 0.5 to 1.2 V | 20 us max  | 10.7 us        | ss_cold, 1.2 V     |
| Settled after 10 us at 0 V (stretch)    | 20 us max    | 18.0 us        | ss_hot             |
| Settled after a 50 us fall to 0 V (stretch) | 20 us max | 15.9 us       | ss_cold            |
| Settled after 1 ms at 0 V (stretch)     | 20 us max    | 21.0 us, unmet | ss_cold            |
| READY through those dips                | 0.1 V max    | 18.4 mV        | ss_cold, 0.5 V     |
| READY rise on 200 us and 1 ms ramps     | 1.30 to 1.60 V | 1.331, 1.578 V | ff_hot, ss_cold  |
| Test-step error, corners                | 10 % max     | -0.40 %        | ss_hot             |
| Test-step error, 20 samples             | 10 % max     | -1.74 %        | tt sample 7        |
| Test-step error after power-up          | 10 % max     | -0.40 %        | ss_hot             |
| Test steps, TEST_EN high from power-up  | 10 % max     | -0.53 %        | ss_hot             |
| Test steps on a 200 us ramp             | 10 % max     | -0.51 %        | ss_hot             |
| Test steps through a dip to 1.0 V       | 10 % max     | +3.32 %        | tt                 |
| Test steps with 100 pF on IREF_TEST     | 10 % max     | -0.52 %        | ss_hot             |
| Test steps, IREF_TEST 20 us before TEST_EN | 10 % max  | -0.40 %        | ss_hot             |
| Overload, OUT above the lower ramp      | 0 mV min     | 3.18 mV        | ff_cold            |
| Overload recovery after 2 us            | 5 mV max     | 0.21 mV        | ff_hot             |
| Overload, fall on a slow ramp, 1.62 and 1.98 V | 25 mV max | 0 mV     | every corner       |
| Sequencer bench failures                | 0            | 0              | Icarus             |
| Sequencer reset unknowns                | 0            | 0              | Icarus             |
| Model against transistors, 10 kHz       | 5 % max      | +0.03 %        | ss_cold, model     |
| Route violations of the sequencer       | 0            | 0              | OpenROAD, sky130hd |
| Sequencer slack, slow and fast          | 0 ns min     | 0.156 ns       | fast Liberty       |
| Compression at 3 uA, 1.62 V (stretch)   | 1 % max      | 47.2 %, unmet  | ss_cold, model     |
| Swing at 3 uA, 1.62 V (stretch)         | 600 mV min   | 355 mV, unmet  | ss_cold, model     |

Supply power at tt is 17.86 uW (9.92 uA), 12 % above the 16 uW headline of the specification and within its 32 uW limit. At ff_hot the channel draws 26.93 uW and at ss_cold 12.43 uW (`signoff sim signoff/sustz.toml power --corner ff_hot,ss_cold`). The references run at half their earlier current. The remaining 1.9 uW (1.0 uA) would have to come from the signal path, where the source of S sets the linear range and ML and MG set the gain stage's transconductance, the crossover and the noise of MG, so that step was not taken (design notes lean-references and power-cuts).

`signoff run signoff/sustz_core.toml` of the same day holds the drawn core alone to zero DRC errors in Magic and KLayout, an LVS match in netgen and its transimpedance at 10 kHz (173.8 to 233.0 kOhm, extracted), and ends SIGNOFF PASS. The core measures 237.4 by 114.0 um (27,065 um2, `make layout`), with each bias filter's MIM over its own resistor segments. The extracted wiring capacitance of its nodes is listed below, summed over the capacitors of the extracted netlist of that run.

| Net   | Wiring (fF) |
|-------|------------:|
| B     | 29.6        |
| G     | 20.7        |
| Y     | 51.3        |
| OUT   | 65.8        |
| IN    | 9.0         |
| FB    | 17.9        |
| READY | 30.4        |

![Layout of sustz_core](doc/sustz_core_layout.png)

The stated linear range is 1.2 uA at every corner, the lesser of 1 % compression (1.33 uA at ss_cold on the overload ramp) and the photocurrent at which the loop keeps 50 deg and 1 dB. The channel is usable 20 us after VDD reaches its operating level on a 2 us, 200 us or 1 ms ramp (OUT within 1 mV of its settled dark level 14.9 us after a 2 us ramp at worst, ss_hot), and 11 us after VDD returns from a 10 us dip to 0.5 to 1.2 V, below the trip. After 10 us at 0 V it settles within 18.0 us of the return, and after 1 ms at 0 V within 21.0 us, which misses the stretch row at ss_cold. READY is driven to VSS whenever VDD is below the trip of the core's supply detector, and it rises for good between 1.33 and 1.58 V on slow ramps. With TEST_EN high from power-up, VALID rises 18.6 to 27.4 us after the start of a 2 us supply ramp, once READY and REF_OK are high and a full INJ_ON period has passed. IREF_TEST is held at 0.53 to 0.59 V, needs 0.6 V of compliance, and the steps hold with up to 100 pF on the pin. The two stretch rows on the model are out of reach at 1.62 V, because 600 mV above the dark level lies above the supply. They stand in signoff/pending with three recorded attempts, beside the power cycle with 1 ms at 0 V, the bias, clamp and injector, which are not drawn yet, the start of the clock in the slow-ramp row and the missing detector of a partial bias shift. The design review table holds each finding, its fix and the run that covers it.

The datasheet (doc/datasheet.rst) gives every row at minimum, typical and maximum over the five corners with the view and run of each figure, and adds the supply rejection, the noise spectrum, the linear range per supply, test-mode timing, the model's parameters and long records, and the flow's results. `make datasheet-runs`, `make tables` and `make plots` refresh its tables and plots from a signoff run.

## 3 Use

The project needs `signoff`, the sign-off command installed on the machine; only its last line SIGNOFF PASS means signed off. It also needs ngspice with d_cosim, Icarus Verilog, Magic, netgen and KLayout, the sky130A PDK under $PDK_ROOT, and Python 3 with numpy, pytest and gdstk. The sequencer's flow needs OpenROAD-flow-scripts under $FLOW_HOME with openroad and yosys, and `make plots` needs matplotlib.

Run the whole channel at typical and print its figures:

    make channel

Run the tests:

    make test

`make layout` writes the GDS of the core, `make signoff` runs every check, `make review` and `make crossings` repeat the design-review runs outside CI, and `bash .ci/run` is the CI script.
