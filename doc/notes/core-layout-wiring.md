# Wiring of the drawn core costs peaking and phase margin

The first extraction of the drawn core raised the peaking of the core bench at ff_hot from 0.59 dB on the schematic (without estimated wire loads) to 1.12 dB. Capacitance added to one net at a time on the schematic, at ff_hot, showed that B dominates. 40 fF from B to VSS gave 1.10 dB, while the same on Y, OUT, A or FB moved the peaking by less than 0.1 dB and on G lowered it. Capacitance from B to A acts as a Miller capacitance of MG (6 fF gave 0.76 dB). In that layout the B spine ran next to the A spine, and the B and A tracks under the passives were neighbours.

The B spine was then moved one free slot away from the G and OUT spines, the B band track placed between C and OUT, Rc put at the channel end of the resistor bank, and the B tracks made the nearest to their rows. Met1 stays off the diffusion strips except at their foot. B fell from about 44 fF to 29.9 fF. With that core in the channel, the loop bench still gave only 49.6 deg at ff_cold against the 50 deg minimum. Removing the extracted capacitance of one net at a time gave back 5.0 deg for B, 3.2 deg for Y, 2.8 deg for G and 1.1 deg for OUT. G carried the track of a 116 um sink row above the passives, far from the load row, and the n-well at Y held ML and MD at 40/1 um.

The core is now drawn to the netlist with ML and MD at 30/0.2 um, M3 at 20/0.2 um and MS at 60/0.2 um. The load row with its n-well at Y is 10.2 by 5.4 um and is tapped only at its channel end, as is the shift row at OUT. The sink row lies directly on the load row. Its five units are drawn as two 10 um fingers and the two VBN diode units as two 4 um fingers, with dummies of at most 1 um, so the row is about 45 um long instead of 116 um and the single G strip sits near the channel. The power-up timer inverter and bypass switch (MTIN, MBY) sit at the far end of the sink row and the timer charge and inverter pfets (MTC, MTIP) at the far end of the source row.

The wiring capacitance of the extracted core (`signoff run signoff/sustz_core.toml`, summed over the capacitors of its netlist) is listed below.

| Net | Before, fF | Now, fF |
|-----|-----------:|--------:|
| B   | 29.9       | 26.8    |
| G   | 39.9       | 17.9    |
| Y   | 58.8       | 51.2    |
| OUT | 50.2       | 55.2    |
| IN  |            | 9.0     |
| FB  |            | 14.3    |

OUT rose because the column with the sink row on top is taller, so the source row above it and the OUT spine reach higher. The weight of OUT in the loop is the smallest of the four. The core measures 189.9 by 91.0 um (17,284 um2).

With this extraction in the channel, the loop bench gives 62.8 deg of phase margin at ff_cold and 61.8 deg at ff_hot (`signoff sim signoff/sustz.toml loop --corner ff_cold`), and the ac bench 0.40 dB of peaking at ff_hot. The core bench alone gives 0.55 dB of peaking at ff_hot.

Rf is drawn as ten segments of 42.5 um. The model gives every segment its own head resistance and 0.247 um of extra length, so the extracted core reads 203.5 kOhm at 10 kHz at tt where the schematic reads 199.0 kOhm (core bench).
