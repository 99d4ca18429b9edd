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

The gain stage G has a self-bootstrapped PMOS load: a follower holds the load's source one Vsg above B, so the load mirrors a diode at a fixed Vsd. An input clamp (sustz_clamp) supplies photocurrent above the linear range from VDD and holds OUT at its top, so a bright source never reads as dark. Each block is one subcircuit under circuits/. The sequencer is SystemVerilog (rtl/), co-simulated in ngspice through d_cosim on Icarus.

The amplifier core (sustz_core: the three stages, Rf, Cf, Rc, Cc and the bias branches) is drawn by the gdstk script layout/sustz_core.py, which writes build/gds/sustz_core.gds. The bias, clamp, injector and sequencer stay schematics. The Python model (sustz/model.py) takes its parameters from block decks at each corner and carries the transimpedance, noise, offset, large-signal limits and long pulse-train records. The sequencer goes through the stock OpenROAD flow on sky130hd by flow/run.sh.

## 2 Results

The following figures come from `signoff run signoff/sustz.toml` of 2026-12-22 at the five corners (tt; ss 1.62 V at 0 and 70 C with high passives; ff 1.98 V at 0 and 70 C with low passives). Every bench simulates sustz_core as the C-only extraction of its drawing, with the other blocks as schematics (signoff marks these rows "met on the schematic" because those blocks are not drawn).

| Row                                     | Limit        | Worst         | Where              |
|-----------------------------------------|--------------|---------------|--------------------|
| Step transimpedance, tt, 20 samples     | 180 to 220 k | 203.7 k       | tt sample 5        |
| Step transimpedance, corners            | 150 to 250 k | 233.4 k       | ss_hot             |
| Transimpedance at 10 kHz                | 150 to 250 k | 233.4 k       | ss_hot             |
| Bandwidth                               | 2 MHz min    | 3.59 MHz      | ss_hot             |
| Peaking                                 | 1 dB max     | 0.40 dB       | ff_hot             |
| Phase margin                            | 50 deg min   | 61.9 deg      | ff_hot             |
| Noise at 100 kHz, 70 C                  | 0.6 pA/rtHz  | 0.55          | ff_hot             |
| Supply power, tt                        | 32 uW max    | 24.1 uW       | tt                 |
| Bias start-up current                   | 100 nA min   | 400 nA        | ss_cold, 2 us ramp |
| Settled at OUT after power-up (stretch) | 20 us max    | 14.8 us       | ss_cold            |
| Test-step error, corners                | 10 % max     | +0.41 %       | ff_cold            |
| Test-step error, 20 samples             | 10 % max     | -1.38 %       | tt sample 17       |
| Test-step error after power-up          | 10 % max     | -1.15 %       | ss_hot             |
| Overload, OUT above the linear top      | 0 mV min     | 42.8 mV       | ss_cold            |
| Overload recovery after 2 us            | 5 mV max     | 0.41 mV       | ff_hot             |
| Overload, fall on a slow ramp           | 25 mV max    | 15.7 mV       | ff_cold            |
| Sequencer bench failures                | 0            | 0             | Icarus             |
| Sequencer reset unknowns                | 0            | 0             | Icarus             |
| Model against transistors, 10 kHz       | 5 % max      | -0.09 %       | ss_hot, model      |
| Route violations of the sequencer       | 0            | 0             | OpenROAD, sky130hd |
| Sequencer slack, slow and fast          | 0 ns min     | 0.158 ns      | fast Liberty       |
| Compression at 3 uA, 1.62 V (stretch)   | 1 % max      | 48.6 %, unmet | ss_cold, model     |
| Swing at 3 uA, 1.62 V (stretch)         | 600 mV min   | 346 mV, unmet | ss_cold, model     |

`signoff run signoff/sustz_core.toml` of the same day holds the drawn core alone to zero DRC errors in Magic and KLayout, an LVS match in netgen and its transimpedance at 10 kHz (174.1 to 233.4 kOhm, extracted). The core measures 189.9 by 91.0 um (17,284 um2). The extracted wiring capacitance of its nodes is listed below, summed over the capacitors of the extracted netlist.

| Net | Wiring (fF) |
|-----|------------:|
| B   | 26.8        |
| G   | 17.9        |
| Y   | 51.2        |
| OUT | 55.2        |
| IN  | 9.0         |
| FB  | 14.3        |

![Layout of sustz_core](doc/sustz_core_layout.png)

The channel is usable 15 us after VDD reaches its operating level (OUT within 1 mV of dark, worst ss_cold). IREF_TEST must only be applied with VDD up, and it needs about 80 us to charge its 30 pF of pad and cable with 500 nA, so TEST_EN may rise 80 us after IREF_TEST is applied. The two stretch rows on the model are out of reach at 1.62 V, because 600 mV above the dark level lies above the supply; they stand in signoff/pending with one open case of the design, the fall of OUT on a slow overload ramp at ss, 0 C and 1.98 V, a supply crossing outside the five corners. The design review table holds each finding, its fix and the run that covers it.

The datasheet (doc/datasheet.rst) gives every row at minimum, typical and maximum over the five corners with the view and run of each figure, and adds the supply rejection, the noise spectrum, the linear range per supply, test-mode timing, the model's parameters and long records, and the flow's results. `make datasheet-runs`, `make tables` and `make plots` refresh its tables and plots from a signoff run.

## 3 Use

The project needs `signoff`, the sign-off command installed on the machine; only its last line SIGNOFF PASS means signed off. It also needs ngspice with d_cosim, Icarus Verilog, Magic, netgen and KLayout, the sky130A PDK under $PDK_ROOT, and Python 3 with numpy, pytest and gdstk. The sequencer's flow needs OpenROAD-flow-scripts under $FLOW_HOME with openroad and yosys, and `make plots` needs matplotlib.

Run the whole channel at typical and print its figures:

    make channel

Run the tests:

    make test

`make layout` writes the GDS of the core, `make signoff` runs every check, `make review` and `make crossings` repeat the design-review runs outside CI, and `bash .ci/run` is the CI script.
