* ------------------------------------------------------------------------------
* noise.sp    input-referred current noise at 100 kHz
* ------------------------------------------------------------------------------

.include fixture_dark.sp

iph    in     0      dc 0 ac 1

.control
noise v(out) iph dec 1 100k 100k 1

* Every device's contribution, for the shares that the post script prints
print all

let in_100k_pa = inoise_spectrum / 1p
print in_100k_pa
rusage time
.endc

.end
