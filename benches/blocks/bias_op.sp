* bias operating point and device headroom
* ------------------------------------------------------------------------------
* bias_op.sp       bias operating point and headroom
* ------------------------------------------------------------------------------

* ---- Corner -------------------------------------------------------------------
* bias_run.spice is written into the run folder by mk/bias.mk.
.include bias_run.spice
.include ../../circuits/sustz_bias.sp

* ---- Bias with its core load ----------------------------------------------------
.subckt bias_channel VDD VSS
xbias VDD VSS IBIAS ICLAMP IINJ sustz_bias
XMLOAD IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ core VBP diode
XMLOADC ICLAMP ICLAMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ clamp mirror diode
.ends bias_channel

Vdd vdd 0 {vsupply}
xdut vdd 0 bias_channel

* The zero state is also a solution, so the operating point starts from the
* running state.
.nodeset v(xdut.xbias.vn)=0.45 v(xdut.xbias.vp)=0.6 v(xdut.xbias.su)=0

.control
set num_threads=1
op

* ---- Saturation margin of each core device ------------------------------------
let xmn1_margin = abs(@m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[vdsat])
let xmn1_na = abs(@m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]) * 1e9
let xmn1_gmid = @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id])
echo "device xmn1 id_na=$&xmn1_na margin_v=$&xmn1_margin gm_id=$&xmn1_gmid"
let xmn2a_margin = abs(@m.xdut.xbias.xmn2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmn2a.msky130_fd_pr__nfet_01v8[vdsat])
let xmn2a_na = abs(@m.xdut.xbias.xmn2a.msky130_fd_pr__nfet_01v8[id]) * 1e9
let xmn2a_gmid = @m.xdut.xbias.xmn2a.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xdut.xbias.xmn2a.msky130_fd_pr__nfet_01v8[id])
echo "device xmn2a id_na=$&xmn2a_na margin_v=$&xmn2a_margin gm_id=$&xmn2a_gmid"
let xmno_margin = abs(@m.xdut.xbias.xmno.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmno.msky130_fd_pr__nfet_01v8[vdsat])
let xmno_na = abs(@m.xdut.xbias.xmno.msky130_fd_pr__nfet_01v8[id]) * 1e9
let xmno_gmid = @m.xdut.xbias.xmno.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xdut.xbias.xmno.msky130_fd_pr__nfet_01v8[id])
echo "device xmno id_na=$&xmno_na margin_v=$&xmno_margin gm_id=$&xmno_gmid"
let xmp1_margin = abs(@m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
let xmp1_na = abs(@m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]) * 1e9
let xmp1_gmid = @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id])
echo "device xmp1 id_na=$&xmp1_na margin_v=$&xmp1_margin gm_id=$&xmp1_gmid"
let xmp2_margin = abs(@m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
let xmp2_na = abs(@m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[id]) * 1e9
let xmp2_gmid = @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[id])
echo "device xmp2 id_na=$&xmp2_na margin_v=$&xmp2_margin gm_id=$&xmp2_gmid"
* A missing device vector leaves present at 0, so the check fails.
let present = 0
let present = length(xmn1_margin) + length(xmn2a_margin) + length(xmno_margin) + length(xmp1_margin) + length(xmp2_margin)
if present < 5
  echo "bias_op: FAIL a device vector is missing"
  quit 1
end
compose margins values $&xmn1_margin $&xmn2a_margin $&xmno_margin $&xmp1_margin $&xmp2_margin
let worst = vecmin(margins)

let vn = v(xdut.xbias.vn)
let vp = v(xdut.xbias.vp)
let vr = v(xdut.xbias.vr)
let vibias = v(xdut.ibias)
echo "result op_vn_v $&vn"
echo "result op_vp_v $&vp"
echo "result op_vr_v $&vr"
echo "result op_vibias_v $&vibias"
echo "result op_margin_v $&worst"

* A weak-inversion device is saturated from about 4 UT, so 50 mV above the
* model's vdsat is asked of every core device.
if worst < 0.05
  echo "bias_op: FAIL a core device is within 50 mV of saturation"
  quit 1
end
quit 0
.endc
.end
