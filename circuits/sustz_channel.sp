* ------------------------------------------------------------------------------
* sustz_channel.sp    whole front-end channel, FB joined to IN
* ------------------------------------------------------------------------------

.include sustz_bias.sp
.include sustz_core.sp
.include sustz_clamp.sp
.include sustz_injector.sp
.include sustz_sequencer.sp

.subckt sustz_channel VDD VSS IN OUT IREF_TEST TEST_EN CLK RST_N VALID

xbias  VDD VSS IBIAS ICLAMP IINJ                                  sustz_bias
xcore  VDD VSS IN IN OUT IBIAS READY                              sustz_core
xclamp VDD VSS IN OUT ICLAMP                                      sustz_clamp
xinj   VDD VSS IN IREF_TEST TEST_EN INJ_EN INJ_ON IINJ REF_OK     sustz_injector
xseq   VDD VSS CLK RST_N TEST_EN READY REF_OK INJ_EN INJ_ON VALID sustz_sequencer

* ---- Estimated wire loads ------------------------------------------------------

cw_ibias  IBIAS  VSS 10f
cw_iclamp ICLAMP VSS 10f
cw_iinj   IINJ   VSS 10f
cw_ready  READY  VSS 10f
cw_ref_ok REF_OK VSS 10f

.ends sustz_channel
