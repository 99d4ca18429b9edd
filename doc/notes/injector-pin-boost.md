# Tester pin boost in the injector

## Design

With TEST_EN high, the injector charges the tester pin itself, so the mirror diode reaches its level within a few microseconds of VDD and IREF_TEST being present. A copy of the diode (XMSNS, same W at a quarter of the length) carries four times the diode current. A PMOS mirror turns that current onto the sense node, where XMTH2 sinks a threshold of Vgs(XMTH1) / R, 1.3 uA at tt. While the copy carries less than the threshold, the shortfall flows in the diode XMBDIO and XMBST returns it twenty times over into the pin. The boost therefore fades as the pin nears the threshold and is zero above it, with no comparator delay to overshoot. Everything is switched off by TEST_EN low, and the sense node is then held high, so a settled pin gets no boost pulse when TEST_EN rises. XMDIODE and XMOUT are unchanged.

The level at which the boost holds the pin with no tester current is the effective threshold. It must stay below the 500 nA that the tester applies at every corner, because above it the boost would hold the pin high. It was taken from the mirror output after 100 us with IREF_TEST at 0 (injector alone, VDD ramp of 2 us with TEST_EN, 30 pF on the pin, IN held at 1.1 V, not a signoff bench). The crossings use nominal resistors unless stated.

| Case                               | Held level (nA) |
|------------------------------------|-----------------|
| tt, 1.8 V, 27 C                    | 335             |
| ss_cold                            | 310             |
| ss_hot                             | 275             |
| ff_cold                            | 403             |
| ff_hot                             | 360             |
| ss, 1.62 V, 0 C, low resistors     | 410             |
| ff, 1.98 V, 0 C, high resistors    | 304             |
| ff, 1.62 V, 70 C, low resistors    | 331             |
| sf, 1.98 V, 0 C                    | 346             |
| sf, 1.62 V, 70 C                   | 282             |
| fs, 1.62 V, 0 C                    | 348             |
| fs, 1.98 V, 70 C                   | 340             |

With 500 nA applied 1 us after the ramp, the same deck shows no mirror output above its final value at any of these cases (largest excess 0.002 %).

## Results

The figures below come from `signoff sim signoff/sustz.toml teststep --corner C --schematic --at powerup_en=1 --samples 0` (row test_step_powerup_en, every step after VALID) and from the same command without `--at` (the other teststep rows), all on the schematic.

| Corner  | test_step_powerup_en | Before the boost |
|---------|----------------------|------------------|
| tt      | -1.825 %             | -99.61 %         |
| ss_cold | -1.601 %             | -98.97 %         |
| ss_hot  | -3.33 %              | -98.2 %          |
| ff_cold | +0.553 %             | -99.95 %         |
| ff_hot  | -2.425 %             | -99.63 %         |

The standard teststep case at tt gives test_step_corners +0.090 % (+0.044 % before), test_step_powerup -0.364 % (-0.409 % before) and test_exit -0.024 mV (unchanged). At ff_cold the same rows give +0.438 %, +0.197 % and -0.025 mV (+0.382 %, +0.142 % and -0.024 mV before). test_step_mismatch at tt over 20 samples spans -1.356 to +1.47 %. Supply power at tt with test mode off is 24.02609 uW (24.02608 uW before). In `make injector-check` the mirror ratio moves by less than 0.01 % (1.00289 at tt, 0.99883 at ss, 1.00575 at ff) and the idle supply current of the injector with test mode off rises from 36 to 85 pA at tt, which is leakage of the off boost device. In test mode the boost and threshold add 3.6 to 5.3 uA of supply current.

## Limits

The boost hastens the pin but does not gate VALID. A reference-present signal that joins READY before the sequencer counts would need two more ports on sustz_injector. The gainnode, levels and loop benches instantiate the injector with its present seven ports, so that change was not made. If IREF_TEST is absent in test mode, the boost holds the pin at the level in the table above and the test steps read low.

## Attempts

1. A Vgs/R reference with a PMOS mirror, giving both the threshold and a mirrored boost, sat in its wrong state. pfet_01v8 needs about 1.3 V of Vsg at 1.2 uA with W of 1 and L of 4, which leaves the NMOS of the loop no headroom even at 1.8 V. The current became (VDD - Vsg) / R and the pin was released far too low (-40 % at 8 us at tt, -100 % at ss_cold, and still -21 % at 24 us at ss_cold, injector alone). The fix was to take the threshold from XMTH2 as a sink and turn the copy around with the PMOS mirror instead.
2. A switched boost (a PMOS source gated by an inverter on the sense node) overshot. With the resistor at 0.35 MOhm the boost held the pin above its level (+26 % at tt, +47 % at ff_hot). At 0.5 MOhm the inverter's trip delay against a boost of up to 20 uA still overshot by +17 % at ff_cold and +8.5 % at ff_hot, while at 1.62 V the inverter tripped on the sense node's low level near 0.6 V and released ss_cold at -26 %. Moving the flag's NMOS source onto the resistor to avoid that latched the boost on at ss_cold, where the mirror output ended at 737 nA. The fix is the proportional boost described above.
3. With four full-length copies of the diode as the sense, the standard test step at tt moved from +0.044 % to -0.484 %, because the copies take their channel charge from the pin when TEST_EN rises, a dip that the diode recovers with its time constant of about 10 us. One copy at a quarter of the length takes a sixteenth of that charge and gives +0.090 %.

## Replacement

The boost, the sense copy and the threshold are removed. With 100 pF on the pin the steps after VALID still read 9 to 15 % low, because the boost fades well below the tester current and the rest of the charge settles with C_pin / gm(XMDIODE), about 32 us at 100 pF, while VALID waits only for READY. IREF_TEST now enters a regulated input that holds the pin at one level whatever the current (note Regulated tester input in the injector).
