# Regulated tester input in the injector

## Design

IREF_TEST enters a regulated input that holds the pin at the gate-source voltage of XMAMP whatever the tester current, so the pin no longer charges to a level set by the current through a diode. XMAMP senses the pin in weak inversion and carries a fixed bias of 2 uA plus the input current of the PMOS mirror XMLD. That mirror returns four times its current into XMGD, a diode of four times the current of XMDIODE that shares its gate. The loop therefore moves the gate until XMDIODE sinks exactly the tester current, and the pin sees the transconductance of XMAMP (about 60 uS at tt) in place of that of XMDIODE (about 3 uS). XMDIODE and XMOUT are unchanged at 1:1, w = 1 um and l = 20 um, in strong inversion.

The regulated input removes the pin's charge from the settling, because a pin that is held at one level has nothing left to settle once the loop has acquired it. It cannot tell whether a tester current flows at all, so VALID later also gained a reference-present signal (note VALID waits for the tester reference).

The devices are grouped as follows.

| Group            | Devices                   | Function                                                                 |
|------------------|---------------------------|--------------------------------------------------------------------------|
| Mirror           | XMDIODE, XMOUT            | 1:1 copy of the tester current, unchanged                                |
| Regulated input  | XMAMP, XMLD, XMLO1 to 4, XMGD | holds the pin at Vgs(XMAMP) and drives the mirror gate                |
| Pin capacitor    | XCPIN                     | 2 pF MIM, keeps the loop stable with nothing on the pin                  |
| Pin charge       | XMFS, XMBT, XMPU          | charges an empty pin from VDD until XMAMP carries its bias               |
| Output cascode   | XMCAS, XMCA, XMCB, XMBC   | holds the drain of XMOUT near the pin level                              |
| Bias             | XMBSW, XMBD, XMBA1 to 4   | 0.5 uA units from the bias block's 0.2 uA copy                           |
| Test-off switches| XMDSW, XMASW, XMSOFF, XMBOFF, XMFOFF, XMGRND | close the diode on the pin and switch every branch off |

The bias is a new output of sustz_bias, XMNI, which sinks 0.2 uA through the new port IINJ. At the earlier core current of 0.5 uA per unit device it was w = 4 um and l = 2 um (XMN1 at W/2.5). With the core current halved it is w = 8 um (0.8 of the width of XMN1) and keeps 0.2 uA. The results below were run at the earlier core current of 0.5 uA, and the teststep rows at the halved current are in the note on the reference detector.

With TEST_EN low, XMBSW opens the bias copy, every branch of the input is off and XMDSW closes XMDIODE as a diode on the pin. A tester current applied before TEST_EN therefore always has a path, and the pin sits at the diode level, or below it while the current is still charging the pin.

The pin charge works as follows. While the pin is below its level, XMAMP carries less than its bias and XMFS, a quarter of XMAMP, falls short of the threshold current of XMBT. The flag then rises and the follower XMPU charges the pin from VDD. The charge stops as XMAMP takes its bias, just before the mirror gate starts to rise, so it never holds the pin above the level that the tester current settles at.

The pin sits near 0.55 V while the steering pair leaves the tail near IN, and that drain-voltage difference moved the mirror ratio by about 1 %. XMCAS cascodes XMOUT with its gate on two diodes like XMAMP, so the drain of XMOUT sits at Vgs(XMCB), a few tens of millivolts below the pin at every corner.

## Results

The rows below come from `signoff sim signoff/sustz.toml teststep --corner C --schematic --samples 0 -j 2` at each corner, on the schematic. The figure is the worst single step after VALID in percent, and test_exit is in millivolts.

| Row                  | tt      | ss_cold | ss_hot  | ff_cold | ff_hot  |
|----------------------|---------|---------|---------|---------|---------|
| test_step_corners    | -0.3039 | -0.3001 | -0.4666 | -0.2482 | -0.3595 |
| test_exit            | -0.023  | -0.017  | -0.030  | -0.019  | -0.034  |
| test_step_powerup    | -0.303  | -0.3035 | -0.4662 | -0.2472 | -0.3581 |
| test_step_powerup_en | -0.444  | -0.429  | -0.5893 | -0.3459 | -0.4192 |
| test_step_pin_100p   | -0.4411 | -0.4356 | -0.5889 | -0.3432 | -0.414  |
| test_step_iref_lead  | -0.3029 | -0.3036 | -0.4662 | -0.2473 | -0.3582 |

With the boost design the same bench read -16.26 % in test_step_pin_100p and -8.276 % in test_step_iref_lead at tt.

test_step_mismatch over 20 samples at tt spans -1.525 to +1.717 % (`signoff sim signoff/sustz.toml teststep --samples 20 --corner tt --schematic -j 2`), against -1.356 to +1.47 % with the boost design.

Supply power at tt with test mode off is 19.7098 uW on the schematic (`signoff sim signoff/sustz.toml power --corner tt --schematic`), against 19.70978 uW with the boost design in the same run. The injector's own supply current with test mode off and no tester current is 44 pA at tt by operating point, against 35 pA before, and the bias copy draws nothing while IINJ is open. In test mode the regulated input, its bias and the cascode draw about 4.8 uA besides the tester current (injector alone at tt).

## Pin capacitance

The pin capacitance was changed in copies of the row decks, outside the rows, at tt and ss_cold. The table gives the worst step after VALID in percent.

| Case                                  | Pin    | tt      | ss_cold |
|---------------------------------------|--------|---------|---------|
| TEST_EN from power-up                 | 0 pF   | -0.4439 | -0.4291 |
| TEST_EN from power-up                 | 200 pF | -0.4534 | -1.638  |
| IREF_TEST 20 us before TEST_EN        | 0 pF   | -0.3029 | -0.3036 |
| IREF_TEST 20 us before TEST_EN        | 100 pF | -0.0493 | -1.843  |
| IREF_TEST 20 us before TEST_EN        | 200 pF | -2.054  | -17.35  |

In the first case IREF_TEST is applied 1 us after the supply ramp, and in the second after a ramp as in test_step_powerup. The steps therefore hold from 0 pF up to 200 pF when IREF_TEST is present 24 us or more before VALID, and up to 100 pF when it arrives 20 us before TEST_EN. In the second case with 200 pF at ss_cold, 500 nA leaves only about 50 mV on the pin by the time TEST_EN rises. The pull-up then needs a few microseconds to reach the pin's level at 1.62 V, and the loop settles with C_pin over its transconductance, about 5 us, so the steps read after VALID, 8.3 us after TEST_EN, are still low.

## Pin voltage and compliance

With 500 nA the pin sits at the following voltages, taken as iref_pin_v from the standard teststep case of each corner (schematic).

| Corner  | Pin (V) |
|---------|---------|
| tt      | 0.561   |
| ss_cold | 0.589   |
| ss_hot  | 0.548   |
| ff_cold | 0.567   |
| ff_hot  | 0.528   |

The compliance was found by replacing the tester source in copies of the standard teststep deck at the two 1.62 V corners with one whose current falls linearly to zero over the last 5 mV below a limit voltage. The steps stay within the budget down to a limit of 0.595 V at ss_cold (-0.30 %) and 0.56 V at ss_hot (-0.47 %), and miss at 0.59 V (-18.7 %) and 0.55 V (-13.1 %). A tester source therefore needs 0.6 V of compliance into IREF_TEST, against about 0.85 V for the diode input before.

## Failures met on the way

1. The pin at Vgs(XMAMP), 0.58 V at tt, against the tail near IN moved the mirror ratio to 1.0085 at tt and 1.0117 at ff_hot (injector alone, IN held at 1.2 V, 30 pF, not a signoff bench), over the 1 % share of the drain-voltage difference. A cascode with its gate on gate_out pulled the drain of XMOUT into triode and gave 0.968. The cascode now takes its gate from the XMCA and XMCB stack, and the ratio is 0.9962 to 0.9978 over the five corners on the same bench.
2. With nothing on the pin beyond its own devices the loop oscillated, 850 mV peak to peak at tt, because its crossing (transconductance over pin capacitance) rose above the pole at the mirror gate. With 1 pF it rang and decayed, and with 2 pF it settled within a microsecond at every corner. XCPIN puts 2 pF on the pin, and the same bench shows no ringing with 0 pF outside at the five corners.
3. A charge flag that sensed the mirror gate (XMFS as a copy of XMGD) stopped the pull-up only once the gate had risen. The pin overshot by 12 mV at ff_hot with 100 pF, and the diode carried 744 nA at first and was still 2 % high 10 us later. The flag now senses the current of XMAMP, which stops the charge before the gate rises.
4. A pull-up of w = 2 um and l = 0.5 um charged 200 pF in 2 us at ss_cold but overshot at tt, +7 % 11 us after TEST_EN with 200 pF, and an earlier threshold to offset it left ss_cold at -22 %. XMPU is w = 1 um and l = 0.5 um, which gave -2.1 % at tt with 200 pF and -1.8 % at ss_cold with 100 pF on the same bench.
