* ------------------------------------------------------------------------------
* psrr.sp    supply gain to OUT, dark channel
* ------------------------------------------------------------------------------

.include fixture_dark.sp

iph    in     0      0

.control
* The co-simulated sequencer serves one analysis only, so the dark level is
* read from the operating point that keepopinfo saves ahead of the sweep.
option keepopinfo
alter @vdd[acmag] = 1
ac dec 20 100 100meg

let dark_out_mv = op1.v(out) / 1m

* Supply gain 20 log10 |v(out)/v(vdd)|, so a negative figure is rejection
let supply_db = db(v(out) / v(vdd))
meas ac gain_1k find supply_db at=1k
meas ac gain_100k find supply_db at=100k
meas ac gain_1m find supply_db at=1meg
let psrr_1k_db = gain_1k
let psrr_100k_db = gain_100k
let psrr_1m_db = gain_1m
print dark_out_mv psrr_1k_db psrr_100k_db psrr_1m_db
rusage time
.endc

.end
