* ----------------------------------------------------------------------------
* rhitap_sequencer_cosim.spice -- sequencer in Icarus through d_cosim
* ----------------------------------------------------------------------------
.subckt rhitap_sequencer VDD VSS CLK RST_N TEST_EN TEST_SEL1 TEST_SEL0
+ S1_0 S1_1 S1_2 S1_3 S1_4 S1_5
+ S2_0 S2_1 S2_2 S2_3 S2_4 S2_5
+ S3_0 S3_1 S3_2 S3_3 S3_4 S3_5
+ D1 D2 D3
+ R0 R1 R2 R3 R4 R5
+ CL0 CL1 CL2 CL3 CL4 CL5
+ LR

* ----------------------------------------------------------------------------
* Input bridge, logic and output bridge
* ----------------------------------------------------------------------------
ainputs [CLK RST_N TEST_EN TEST_SEL1 TEST_SEL0]
+ [clk_d rst_n_d test_en_d test_sel1_d test_sel0_d] sequencer_in

alogic [clk_d rst_n_d test_en_d test_sel1_d test_sel0_d]
+ [s1_0_d s1_1_d s1_2_d s1_3_d s1_4_d s1_5_d
+  s2_0_d s2_1_d s2_2_d s2_3_d s2_4_d s2_5_d
+  s3_0_d s3_1_d s3_2_d s3_3_d s3_4_d s3_5_d
+  d1_d d2_d d3_d
+  r0_d r1_d r2_d r3_d r4_d r5_d
+  cl0_d cl1_d cl2_d cl3_d cl4_d cl5_d
+  lr_d] sequencer_logic

aoutputs [s1_0_d s1_1_d s1_2_d s1_3_d s1_4_d s1_5_d
+  s2_0_d s2_1_d s2_2_d s2_3_d s2_4_d s2_5_d
+  s3_0_d s3_1_d s3_2_d s3_3_d s3_4_d s3_5_d
+  d1_d d2_d d3_d
+  r0_d r1_d r2_d r3_d r4_d r5_d
+  cl0_d cl1_d cl2_d cl3_d cl4_d cl5_d
+  lr_d]
+ [S1_0 S1_1 S1_2 S1_3 S1_4 S1_5
+  S2_0 S2_1 S2_2 S2_3 S2_4 S2_5
+  S3_0 S3_1 S3_2 S3_3 S3_4 S3_5
+  D1 D2 D3
+  R0 R1 R2 R3 R4 R5
+  CL0 CL1 CL2 CL3 CL4 CL5
+  LR] sequencer_out

* ----------------------------------------------------------------------------
* Models
* ----------------------------------------------------------------------------
* Both thresholds sit at mid-supply, so an input edge never passes through an
* unknown state that Icarus would take for a clock edge.
.model sequencer_in adc_bridge (in_low={vdd/2} in_high={vdd/2}
+                               rise_delay=50p fall_delay=50p)

.model sequencer_logic d_cosim (simulation="ivlng" delay=350p
+                               sim_args=["$ROOT/build/rtl/rhitap_sequencer.vvp"])

.model sequencer_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+                                t_rise=200p t_fall=200p)

.ends rhitap_sequencer
