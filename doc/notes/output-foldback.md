# Output folds back above the source current of S

## Failure

The iphsweep bench at ss_cold and 1.62 V showed OUT at 0.04 V with 3 uA of photocurrent, after a linear range up to 1.68 uA. The overload bench without a clamp gave OUT of -0.06 V and IN of -0.64 V during the 20 uA pulse at tt, so a bright source read as dark.

## Cause

Above the source current of S, MS cuts off and the MSS source alone drives Rf. The photocurrent that Rf cannot carry discharges IN until junctions conduct, and OUT follows IN at I(S) Rf above it.

A clamp that only holds IN does not restore the output. OUT then sits at IN plus I(S) Rf, and IN has to fall 150 to 200 mV before a clamp that is off in the linear range conducts. With the clamp alone (no output hold), the overload bench gave OUT of 1.22 V during the pulse against 1.68 V at the top of the linear range at tt, and 1.16 V against 1.57 V at ss_cold.

## Fix

The channel now contains sustz_clamp. An NMOS follower from VDD supplies IN, with its gate on a filtered replica of the MF and MG stack plus a diode of four clamp units. The replica runs at about an eighth of the current density of MF and MG, so the clamp sits about 2 nUT ln(8) below conduction at the dark level of IN. Two of the three clamp units draw their current through a PMOS diode, which is mirrored 8:1 into OUT, so OUT is driven to its top once the clamp conducts. The replica takes 0.1 uA from a new output of sustz_bias and adds 0.3 uW at tt (power bench, 21.83 to 22.14 uW).

The overload bench gave the following figures at the five corners in `signoff run signoff/sustz.toml`, with sustz_core extracted from its drawing. OUT at the top of the linear range is the highest OUT on a 0.5 uA/us ramp before IN falls 100 mV below dark. The leakage is the clamp current at the 1 % compression point of that ramp, and the offset is the dark level of IN less the replica of IN.

| Corner  | OUT at top (V) | Least OUT in pulse (V) | monotonic_mv | recovery_mv | Leakage (nA) | Offset (mV) | Ramp dip (mV) |
|---------|----------------|------------------------|--------------|-------------|--------------|-------------|---------------|
| tt      | 1.681          | 1.789                  | 107.3        | 0.418       | 0.090        | 206         | -161          |
| ss_cold | 1.567          | 1.611                  | 43.7         | 0.420       | 0.001        | 266         | -140          |
| ss_hot  | 1.553          | 1.613                  | 59.8         | 0.410       | 0.076        | 233         | -67           |
| ff_cold | 1.722          | 1.953                  | 231.2        | 0.322       | 0.132        | 185         | -184          |
| ff_hot  | 1.732          | 1.961                  | 228.9        | 0.383       | 0.337        | 207         | -158          |

At 1.62 V the replica stack runs out of headroom under its PMOS source, so the offset rises above 200 mV at the slow corners, which keeps the clamp further off. A replica at a tenth of the core density gave offsets of 196 to 257 mV and at most 0.18 nA of leakage, and one at a sixth gave 157 to 242 mV with 0.75 nA at ff_hot, too close to the 1 nA limit.

The runs of the next two paragraphs were made on the schematic core of the first landing, before its compensation was re-centred. The same deck was rerun by hand at the crossings of the review (sf and fs at 0 C and 70 C, ff and ss with the opposite passives, ff at 70 C and 1.62 V). The highest leakage was 0.32 nA (ff transistors, high passives, 70 C, 1.98 V), the offset stayed between 172 and 283 mV, and the smallest monotonic_mv was 36.8 mV (fs transistors, 0 C, 1.62 V).

The iphsweep bench gave the same linear range before and after the clamp: 2.85 uA at tt, 1.68 uA at ss_cold and 2.16 uA at ss_hot, and no 1 % compression up to 3.1 uA at ff_cold and ff_hot. The clamp and the hold load OUT with eight small drains, which lowers the phase margin at ff_cold from 55.0 to 54.5 deg (loop bench) and leaves the peaking at ff_hot at 0.57 dB (ac bench). With the re-centred core the linear range is 2.81 uA at tt, 1.65 uA at ss_cold and 2.12 uA at ss_hot (iphsweep on the schematic, make review).

## Open, since closed

The quasi-static transfer was not monotonic just above the source current of S. On the ramp, OUT fell by up to 184 mV (ff_cold) while IN moved down to the conduction level of the clamp. The early hold of the design note overload-dip closes this case, and the own row overload_ramp_fall holds the fall to 25 mV.
