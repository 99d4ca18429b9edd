injector alone, mirror ratio, settling and leakage
* ------------------------------------------------------------------------------
* injector_alone.sp    injector block bench, one corner per run
* ------------------------------------------------------------------------------

* ---- Corner --------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27

.include ../../circuits/sustz_injector.sp

* ---- Supply and tester ---------------------------------------------------------
vdd     vdd     0       {vdd}
iref    0       iref    dc 500n
cpin    iref    0       30p

* ---- Input node ----------------------------------------------------------------
* The front end holds IN near 1.2 V. The current drawn out of IN is i(vmeas).
vin     in_src  0       1.2
vmeas   in_src  in      0

* ---- Logic inputs, 1 kOhm and 1 ns edges -------------------------------------
* TEST_EN falls at 50 us with INJ_EN and INJ_ON still high, as with a stopped clock.
vte     te_src  0       pwl(0 0 2u 0 2.001u {vdd} 50u {vdd} 50.001u 0)
ven     en_src  0       pwl(0 0 2.25u 0 2.251u {vdd})
von     on_src  0       pwl(0 0 2.25u 0 2.251u {vdd} 42u {vdd} 42.001u 0 46u 0 46.001u {vdd})
rte     te_src  te      1k
ren     en_src  en      1k
ron     on_src  on      1k

* ---- Bias ----------------------------------------------------------------------
* A copy of 0.2 uA as the bias block sinks it, from its own supply so that the
* supply current stays the injector's.
vbias   vbias   0       {vdd}
ibref   vbias   ibd     200n
xbd     ibd     ibd     0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbc     iinj    ibd     0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xinj    vdd 0 in iref te en on iinj ref_ok sustz_injector

* ---- Reference detector copy ---------------------------------------------------
* A second injector on its own supply sees no tester current until 10 us, then
* a ramp to 500 nA and back to zero before TEST_EN falls, which gives the
* detector's threshold in both directions.
vdd_r   vdd_r   0       {vdd}
iref_r  0       iref_rs pwl(0 0 10u 0 30u 500n 32u 500n 48u 0)
vref_r  iref_rs iref_r  0
cpin_r  iref_r  0       30p
vin_r   in_r    0       1.2
xbc_r   iinj_r  ibd     0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xinj_r  vdd_r 0 in_r iref_r te en on iinj_r ref_ok_r sustz_injector

.control
set num_threads=1
option reltol=1e-4
* Trapezoidal integration rings on the current through vmeas and moved the
* injected current by up to 20 %, depending on the step. Gear does not.
option method=gear
save v(vdd) i(vmeas) i(vdd) v(iref) v(xinj.gate_out) v(te) v(ref_ok) v(ref_ok_r) i(vref_r)
tran 2n 60u

* ---- Injected current ----------------------------------------------------------
meas tran inj_on_a   avg i(vmeas) from=38u to=41.9u
meas tran inj_off_a  avg i(vmeas) from=44u to=45.9u
meas tran iref_v     avg v(iref)  from=38u to=41.9u
let mirror_ratio = inj_on_a / 500n
* The error is masked after 41.9 us, because a windowed cross=last fails here.
let inj_error = abs(i(vmeas) - inj_on_a) / inj_on_a * (time lt 41.9u)
meas tran settle_end when inj_error=0.01 cross=last
let settle_us = (settle_end - 2u) * 1e6

* ---- Test off, 10 us after TEST_EN falls ------------------------------------
meas tran leak_in_a   avg i(vmeas) from=56u to=60u
meas tran supply_a    avg i(vdd)   from=56u to=60u
let supply_idle_a = -supply_a

* ---- Reference detector --------------------------------------------------------
let half = mean(v(vdd)) / 2
meas tran t_te        when v(te)=half rise=1
meas tran t_ref_ok    when v(ref_ok)=half rise=1
meas tran ref_ok_low  min v(ref_ok)   from=5u  to=49.9u
meas tran ref_ok_off  max v(ref_ok)   from=52u to=60u
meas tran absent_high max v(ref_ok_r) from=8u  to=10u
meas tran trip_on     find i(vref_r) when v(ref_ok_r)=half rise=1 from=10u
meas tran trip_off    find i(vref_r) when v(ref_ok_r)=half fall=1 from=32u
let ref_ok_delay_us = (t_ref_ok - t_te) * 1e6
* The pull-up overshoots an empty pin at entry, and the mirror then carries
* more than the threshold for about a microsecond with no tester current.
let absent_on = v(ref_ok_r) gt half
meas tran absent_on_s integ absent_on from=2u to=10u
let absent_on_us = absent_on_s * 1e6

echo "injector_on_current_a = $&inj_on_a"
echo "injector_off_current_a = $&inj_off_a"
echo "injector_mirror_ratio = $&mirror_ratio"
echo "injector_settle_us = $&settle_us"
echo "injector_iref_v = $&iref_v"
echo "injector_leak_in_a = $&leak_in_a"
echo "injector_supply_idle_a = $&supply_idle_a"
echo "injector_ref_ok_delay_us = $&ref_ok_delay_us"
echo "injector_ref_ok_min_v = $&ref_ok_low"
echo "injector_ref_ok_off_v = $&ref_ok_off"
echo "injector_ref_ok_absent_v = $&absent_high"
echo "injector_ref_ok_entry_pulse_us = $&absent_on_us"
echo "injector_ref_ok_rise_a = $&trip_on"
echo "injector_ref_ok_fall_a = $&trip_off"
.endc
.end
