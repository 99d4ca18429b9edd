# Wiring of the drawn core costs peaking and phase margin

The first extraction of the drawn core raised the peaking of the core bench at ff_hot from 0.59 dB on the schematic (without estimated wire loads) to 1.12 dB. Capacitance added to one net at a time on the schematic, at ff_hot, showed that B dominates. 40 fF from B to VSS gave 1.10 dB, while the same on Y, OUT, A or FB moved the peaking by less than 0.1 dB and on G lowered it. Capacitance from B to A acts as a Miller capacitance of MG (6 fF gave 0.76 dB). In that layout the B spine ran next to the A spine, and the B and A tracks under the passives were neighbours.

The B spine now lies one free slot away from the G and OUT spines, the B band track lies between C and OUT, Rc sits at the channel end of the resistor bank, the B tracks are the nearest to their rows, met1 stays off the diffusion strips except at their foot, and short rows are tapped at their ends only, which keeps the n-wells at Y and OUT small. B fell from about 44 fF to 29.9 fF (11.7 fF to the rails and 2.6 fF to A), and the core bench peaking at ff_hot from 1.12 dB to 0.78 dB (`signoff sim signoff/sustz_core.toml core --corner ff_hot`).

The phase margin is still short. With the extracted core in the channel (sustz_core given its layout key), the loop bench gives 49.6 deg at ff_cold against the 50 deg minimum, where the schematic without wire loads gives 56.9 deg. Removing the extracted capacitance of one net at a time gives back 5.0 deg for B, 3.2 deg for Y, 2.8 deg for G and 1.1 deg for OUT. Y and OUT include their n-wells (about 20 fF each), and G includes the track of the 116 um sink row. These follow from the placement rules, so the missing margin has to come from the compensation.

Rf is drawn as ten segments of 42.5 um. The model gives every segment its own head resistance and 0.247 um of extra length, so the extracted core reads 204.0 kOhm at 10 kHz at tt where the schematic reads 199.3 kOhm (core bench).
