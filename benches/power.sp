* ------------------------------------------------------------------------------
* power.sp    supply power with test mode off
* ------------------------------------------------------------------------------
* Taken from a transient, because a failed operating point would fall back to
* a transient one without saying so.

.include fixture_dark.sp

iph    in     0      0

.control
save i(vdd) vdd
tran 10n 40u
meas tran idd avg i(vdd) from=20u to=40u
meas tran vsupply avg v(vdd) from=20u to=40u
let supply_uw = -idd * vsupply / 1u
print supply_uw
rusage time
.endc

.end
