# Step gain refused a complete pulse record

## 1 Failure

A transient of a 500 nA pulse source (2 us high, 4 us period, 1 ns edges) into 200 kOhm, written with wrdata to 18 us, was refused by the step-gain measurement as a truncated record, although the last interval was complete.

## 2 Cause

The edges are the midpoint crossings of the control. With 1 ns rise and fall times the rising crossings fall at 2.0005 us plus the period and the falling ones at 4.0015 us plus the period, so the intervals alternate between 2.001 and 1.999 us. The last edge looked forward one median interval (2.001 us) and its settled window ended 2.5 ns after the record.

## 3 Fix

A settled window may now end up to 1 % of its interval after the record, and is then cut at the record end. A record that stops inside the settled window (15 % of an interval short in the test case) is still refused. The test suite covers both sides of the limit (0.5 % short passes, 2 % short fails).
