* ------------------------------------------------------------------------------
* sustz_sequencer.sp    test sequencer, Icarus through d_cosim
* ------------------------------------------------------------------------------

.subckt sustz_sequencer VDD VSS CLK RST_N TEST_EN READY REF_OK INJ_EN INJ_ON VALID

* ---- Input bridges -------------------------------------------------------------
* Both thresholds sit at mid-supply. A band between them would send X on every
* slow edge, and a 0-X-1 pair is two rising edges to the flops.
aclk   [CLK RST_N TEST_EN READY REF_OK] [clk_d rst_n_d test_en_d ready_d ref_ok_d] sequencer_in

.model sequencer_in adc_bridge (in_low={vdd/2} in_high={vdd/2}
+                               rise_delay=50p fall_delay=50p)

* ---- Logic ---------------------------------------------------------------------
* Bracket order is most significant bit first, as in the wrapper's vectors.
alogic [clk_d rst_n_d test_en_d ready_d ref_ok_d] [inj_en_d inj_on_d valid_d] sequencer_logic

.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sustz_sequencer.vvp"] delay=150p

* ---- Output bridges ------------------------------------------------------------
aout   [inj_en_d inj_on_d valid_d] [INJ_EN INJ_ON VALID] sequencer_out

.model sequencer_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+                                t_rise=150p t_fall=150p input_load=1f)

.ends sustz_sequencer
