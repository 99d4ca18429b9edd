# Core drawing over its area target after the detector was added

## Failure

The first drawing of the lean core with the supply detector, its tables simply brought up to the netlist, came out at 264.9 by 118.2 um (31,314 um2) against the 26,000 um2 target (`python3 layout/sustz_core.py`). The two filter resistors, now 2150 um each, no longer set the width, because the two MOS rows above the passives were wider than the bank.

## Cause

Every strip of an island had its own met2 track, so the series chains of the detectors (DP1 to DP3, SF, SM, SN and SQ1 to SQ3) added nine tracks of 0.8 um to the two rows. The detector chains and the replica leg also made both rows wider than the bank (158 and 186 um), which set the width of the whole core.

## Fix

A strip that only joins two gates of one series stack takes no metal and no track, because the shared diffusion connects it. The bias detector's PMOS chain moved to the foot of the column, where no row above the passives uses the channel. The replica leg's diode joined the column above the sink rows. The supply replica's chain stayed in the timer row. At the top of the column its tracks crossed those of the source row in the channel for every lift tried, and at the foot of the column it widened the column by 4.4 um (26,467 um2). The floor plan's search for a lift that keeps the channel tracks apart now runs to 12 um.

The first build with the stripped tracks failed DRC in both tools (`signoff run signoff/sustz_core.toml`): the contacts of those strips still had their mcons, which no met1 enclosed (9 KLayout and 36 Magic results). Such strips now carry licon and li only.

The core is now 236.4 by 109.4 um (25,864 um2, `make layout`), and `signoff run signoff/sustz_core.toml --only drc,lvs` passes both.
