# sustz

sustz is an always-on photodiode transimpedance front end on SKY130 for an optical proximity or pulse-light sensor. It turns the current of a 1 pF on-chip photodiode into a voltage at 200 kOhm with more than 2 MHz of bandwidth, and a test mode injects 500 nA from a tester reference so that gain can be measured with no light.

## 1 Design

```
                 Cf 0.1 pF
          +------||------+
       FB +---/\/\/\-----+          Rf 200 kOhm res_high_po
          |              |
IN -------+-[F]--A--[G]--B--[S]-----+---- OUT   (200 fF load)
 |           NMOS    CS  |   PMOS
 PD 1 pF     follower    Rc  follower, 3 uA source
 |           R1 load     Cc
[J] injector             |
 |                      VSS
IREF_TEST, TEST_EN                  [BIAS] beta multiplier + start-up -> IBIAS
CLK, RST_N, TEST_EN -> [SEQ] -> INJ_EN, INJ_ON, VALID
```

The gain stage G has a self-bootstrapped PMOS load: a follower holds the load's source one Vsg above B, so the load mirrors a diode at a fixed Vsd. Each block is one subcircuit under circuits/. The sequencer is SystemVerilog (rtl/), co-simulated in ngspice through d_cosim on Icarus.

## 2 Results

The following figures come from `signoff run signoff/sustz.toml` of 2026-12-22, on the schematic at the five corners (tt; ss 1.62 V at 0 and 70 C with high passives; ff 1.98 V at 0 and 70 C with low passives). No layout is drawn yet, so no figure is from an extracted netlist.

| Row                                 | Limit          | Worst      | Where          |
|-------------------------------------|----------------|------------|----------------|
| Step transimpedance, tt, 20 samples | 180 to 220 k   | 198.7 k    | tt sample 3    |
| Step transimpedance, corners        | 150 to 250 k   | 170.6 k    | ff_cold        |
| Transimpedance at 10 kHz            | 150 to 250 k   | 170.5 k    | ff_cold        |
| Bandwidth                           | 2 MHz min      | 5.21 MHz   | ss_hot         |
| Peaking                             | 1 dB max       | 0.55 dB    | ff_hot         |
| Phase margin                        | 50 deg min     | 55.0 deg   | ff_cold        |
| Noise at 100 kHz, 70 C              | 0.6 pA/rtHz    | 0.51       | ff_cold        |
| Supply power, tt                    | 32 uW max      | 21.8 uW    | tt             |
| Bias start-up current               | 100 nA min     | 400 nA     | ss_cold, 1 ms  |
| Test-step error, corners            | 10 % max       | -0.38 %    | ss_cold        |
| Test-step error, 20 samples         | 10 % max       | -1.35 %    | tt sample 4    |
| Sequencer bench failures            | 0              | 0          | Icarus         |
| Sequencer reset unknowns            | 0              | 0          | Icarus         |

The model row and the flow rows are not built yet and stand in signoff/pending with the other open items.

## 3 Use

The project needs `signoff`, the sign-off command installed on the machine; only its last line SIGNOFF PASS means signed off. It also needs ngspice with d_cosim, Icarus Verilog, the sky130A PDK under $PDK_ROOT and Python 3 with numpy and pytest.

Run the whole channel at typical and print its figures:

    make channel

Run the tests:

    make test

`make signoff` runs every check, `make review` and `make crossings` repeat the design-review runs outside CI, and `bash .ci/run` is the CI script.
