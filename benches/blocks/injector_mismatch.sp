injector mirror ratio over mismatch samples
* ------------------------------------------------------------------------------
* injector_mismatch.sp    mirror ratio, fixed-seed mismatch samples
* ------------------------------------------------------------------------------

* ---- Corner --------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.param vdd=1.8
.temp 27

.include ../../circuits/sustz_injector.sp

* ---- Mirror on, current into IN ------------------------------------------------
vdd     vdd     0       {vdd}
iref    0       iref    dc 500n
vin     in_src  0       1.2
vmeas   in_src  in      0
vte     te      0       {vdd}
ven     en      0       {vdd}
von     on      0       {vdd}

* ---- Bias ----------------------------------------------------------------------
* A copy of 0.2 uA as the bias block sinks it, from its own supply so that the
* supply current stays the injector's.
vbias   vbias   0       {vdd}
ibref   vbias   ibd     200n
xbd     ibd     ibd     0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbc     iinj    ibd     0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xinj    vdd 0 in iref te en on iinj ref_ok sustz_injector

.control
set num_threads=1

* ---- Sample loop ---------------------------------------------------------------
* The kit draws mismatch when the netlist is parsed, so every sample reloads it
* with its own seed. The sample count is fixed, never a time limit.
set samples = 200
set sample = 1
echo "sample ratio" > mismatch_samples.txt
while $sample le $samples
  setseed $sample
  mc_source
  op
  let ratio = i(vmeas) / 500n
  echo "$sample $&ratio" >> mismatch_samples.txt
  let next = $sample + 1
  set sample = "$&next"
end
.endc
.end
