# READY above VDD in a fast dip to 0.5 V

## Failure

With the supply detector in place and VDD falling from 1.8 to 0.5 V in 1 us, READY sat at 0.75 V through the first microseconds of the dip and was still at 0.61 V 4 us into it, above the 0.5 V supply (startup bench with dip = 1 and dip_level = 0.5, tt, schematic). The 0.8 V dip gave 0.67 V.

## Cause

LOW began to rise only when VDD had fallen to about 0.9 V, 0.5 us after it passed the trip. The replica's mid node carries about 120 fF of gate and is discharged only by the replica's own falling current, so the mirror kept LOW low for that long, and LOW then charged 10 fF of gate from a 26 nA reference. By the time LOW was up, VDD was too low for XMTL to empty the 0.52 pF timer within the dip, so T stayed above VDD, FAST stayed low and nothing pulled READY down. READY kept its charge above the falling supply.

## Fix

XMRL pulls READY to VSS from LOW directly, and XMTL and XMRL are 0.42/0.5 um, so LOW carries about 4 fF. At a 0.5 V supply LOW sits near VDD, where the NMOS in weak inversion still outruns READY's PMOS by far. READY then falls 0.3 us into the 1.2 V dip and 0.9 us into the 0.5 V dip at tt.

The own row ready_dip judges READY over the flat part of each dip from 1 us after VDD reaches its level, which leaves the detector that long. A READY stuck high reads the dip level there, 0.5 V or more, against the 0.1 V limit. At the five corners READY stays below 0.1 mV in that window at every dip level (`signoff sim signoff/sustz.toml startup --corner C --schematic`).

VBP is pushed below VSS by CBP during a fast fall to 0.5 V (-0.45 V at tt, -0.36 V 4 us later), because CBP keeps its charge while VDD falls faster than the VBP diode can follow. That is a transient of the dip and recovers on the return, but it forward-biases the junctions on VBP for the length of a deep dip.
