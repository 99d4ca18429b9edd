# Second VBN leg moved the dark level when it was switched off

## Failure

The VBN leg charges CBN with two units at power-up and runs on one unit afterwards. In the first version the second diode unit was a diode of its own, joined to VBND through an NMOS switch. At tt, 1.8 V and 27 C, VBND sat 3.4 mV higher with both legs than with one, so OUT drifted by about 2 mV after the bypass ended and came within 1 mV of dark only 36.0 us after the ramp (startup bench, tt, schematic). With the legs switched by FAST, the charge of the switch gates also kicked VBND by about 20 mV as the bypass opened, and OUT went 1.3 mV below dark at 24.2 us at ss_cold (startup bench, ss_cold, schematic), so startup_settle read 22.2 us.

## Cause

The switch in series with the second diode dropped about 10 mV at 0.5 uA. That diode therefore saw less gate voltage than the first and carried less current, and the first unit ran at a higher density. The kick came from four switch gates turning off at the same moment as the switch across RBN.

## Fix

The second diode unit (XMNB_2) has its gate on VBND and only its drain switched, so it mirrors the first unit whatever the switch drops. Both switches of the second leg are driven by DEAD, which falls once the VBN diode carries a good part of its current, well before the bypass opens, so their kick reaches VBND while RBN is still shorted and decays with the diode's own time constant. startup_settle is then 9.0 us at tt and 15.8 us at ss_cold (startup bench, schematic).
