# Bootstrapped load left the sink in triode

The first cut of the gain stage ran MD and ML at 20/2 um, so MD had about 1.07 V of Vsg at 2.5 uA, while M3 carried only 80 nA. G then sat at 65 mV, the sink under MD was in triode (gds 17 uS) and the load current fell to 2.1 uA.

The load units were made wider and shorter (40/1 um) than M3 (10/1 um), and M3 was given 1 uA, so Vsg(M3) is slightly above Vsg(MD) and G sits about 20 mV above B. N was set to 1. Mirror ratios were also rebuilt from repeated w=4 units, because a single W=48 device mirrored from a W=4 diode gave only 74 % of the intended current.
