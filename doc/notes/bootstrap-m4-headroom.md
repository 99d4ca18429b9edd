# M4 ran out of headroom at the top of the signal

The levels bench at the fs crossing, 0 C and 1.62 V, left M4 with 12 mV of Vds - Vdsat at the top of a 500 nA pulse, and at the sf crossing, 0 C and 1.62 V, B sat at 0.207 V in the dark. Y follows OUT - Vsg(MS) + Vsg(M3), and M3 at 10/1 um had about 0.17 V more Vsg than MS at 60/0.3 um, because |Vth| of the pfet rises steeply with L between 0.2 and 1 um (1.10 V against 0.92 V of Vsg at sf 0 C).

MS, M3, MD and ML now share L = 0.2 um. M3 runs at the current density of MS, so Y sits within a few mV of OUT and M4 keeps the headroom of the MSS source. MD and ML run at 1.7 times that density, so G sits about 40 mV below B. At L = 0.2 um MS also has less Vsg, so B rises to 0.30 V at sf 0 C. With the crossing runs of the levels bench (make crossings), the least margin of M4 is 194 mV (fs, 0 C, 1.62 V, 500 nA) and the least B is 0.30 V (sf, 0 C, 1.62 V, dark).

L = 0.25 um was tried first and met the same levels, but the kit's ss and ff parameters give a negative Eta0 between about 0.24 and 0.26 um (ngspice warns with model checking on), so that length is avoided.
