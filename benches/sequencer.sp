rhitap_sequencer as kit cells against its RTL: phases and power
* ----------------------------------------------------------------------------
* sequencer.sp -- synthesised sequencer checked against the d_cosim model
* ----------------------------------------------------------------------------
.include ../ip/rhitap_driver.spice
.include ../build/synth/rhitap_sequencer_cells.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* Window 0 opens at the third clock edge after release. The first frame runs
* in normal mode, the second with G1 alone and the third, cut short, with G3.
.param fclk     = 36e6
.param tclk     = {1/fclk}
.param tedge    = 100p
.param tfirst   = 2n
.param release  = {tfirst + 0.5*tclk}
.param frame0   = {tfirst + 3*tclk}
.param reselect = {frame0 + 24.5*tclk}
.param tstop    = {frame0 + 42*tclk}
.param v50      = {0.5*vdd}

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
vdd     vdd      0       {vdd}
vlogic  vlogic   0       {vdd}
vclk    clk_s    0       pulse(0 {vdd} {tfirst} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk    clk_s    clk     100
vrst    rst_s    0       pwl(0 0 {release} 0 {release + tedge} {vdd})
rrst    rst_s    rst_n   1k
vten    ten_s    0       {vdd}
rten    ten_s    test_en 1k
vsel1   sel1_s   0       pwl(0 0 {reselect} 0 {reselect + tedge} {vdd})
rsel1   sel1_s   test_sel1 1k
vsel0   sel0_s   0       pwl(0 {vdd} {reselect} {vdd} {reselect + tedge} {vdd})
rsel0   sel0_s   test_sel0 1k

* ----------------------------------------------------------------------------
* Sequencer as kit cells, on its own supply
* ----------------------------------------------------------------------------
xcells vlogic 0 clk rst_n test_en test_sel1 test_sel0
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5
+ s2_0 s2_1 s2_2 s2_3 s2_4 s2_5
+ s3_0 s3_1 s3_2 s3_3 s3_4 s3_5
+ d1 d2 d3
+ r0 r1 r2 r3 r4 r5
+ cl0 cl1 cl2 cl3 cl4 cl5
+ sample
+ rhitap_sequencer

* estimated wire loads, sequencer to driver
cwire_s1_0   s1_0   0 10f
cwire_s1_1   s1_1   0 10f
cwire_s1_2   s1_2   0 10f
cwire_s1_3   s1_3   0 10f
cwire_s1_4   s1_4   0 10f
cwire_s1_5   s1_5   0 10f
cwire_s2_0   s2_0   0 10f
cwire_s2_1   s2_1   0 10f
cwire_s2_2   s2_2   0 10f
cwire_s2_3   s2_3   0 10f
cwire_s2_4   s2_4   0 10f
cwire_s2_5   s2_5   0 10f
cwire_s3_0   s3_0   0 10f
cwire_s3_1   s3_1   0 10f
cwire_s3_2   s3_2   0 10f
cwire_s3_3   s3_3   0 10f
cwire_s3_4   s3_4   0 10f
cwire_s3_5   s3_5   0 10f
cwire_d1     d1     0 10f
cwire_d2     d2     0 10f
cwire_d3     d3     0 10f
cwire_r0     r0     0 10f
cwire_r1     r1     0 10f
cwire_r2     r2     0 10f
cwire_r3     r3     0 10f
cwire_r4     r4     0 10f
cwire_r5     r5     0 10f
cwire_cl0    cl0    0 10f
cwire_cl1    cl1    0 10f
cwire_cl2    cl2    0 10f
cwire_cl3    cl3    0 10f
cwire_cl4    cl4    0 10f
cwire_cl5    cl5    0 10f
cwire_sample sample 0 10f

* driver input gates
xin_s1_0   s1_0   vdd in_s1_0   vdd 0 rhitap_driver_nand wn=1 wp=1
xin_s1_1   s1_1   vdd in_s1_1   vdd 0 rhitap_driver_nand wn=1 wp=1
xin_s1_2   s1_2   vdd in_s1_2   vdd 0 rhitap_driver_nand wn=1 wp=1
xin_s1_3   s1_3   vdd in_s1_3   vdd 0 rhitap_driver_nand wn=1 wp=1
xin_s1_4   s1_4   vdd in_s1_4   vdd 0 rhitap_driver_nand wn=1 wp=1
xin_s1_5   s1_5   vdd in_s1_5   vdd 0 rhitap_driver_nand wn=1 wp=1
xin_s2_0   s2_0   vdd in_s2_0   vdd 0 rhitap_driver_nand wn=1 wp=1
xin_s2_1   s2_1   vdd in_s2_1   vdd 0 rhitap_driver_nand wn=1 wp=1
xin_s2_2   s2_2   vdd in_s2_2   vdd 0 rhitap_driver_nand wn=1 wp=1
xin_s2_3   s2_3   vdd in_s2_3   vdd 0 rhitap_driver_nand wn=1 wp=1
xin_s2_4   s2_4   vdd in_s2_4   vdd 0 rhitap_driver_nand wn=1 wp=1
xin_s2_5   s2_5   vdd in_s2_5   vdd 0 rhitap_driver_nand wn=1 wp=1
xin_s3_0   s3_0   vdd in_s3_0   vdd 0 rhitap_driver_nand wn=1 wp=1
xin_s3_1   s3_1   vdd in_s3_1   vdd 0 rhitap_driver_nand wn=1 wp=1
xin_s3_2   s3_2   vdd in_s3_2   vdd 0 rhitap_driver_nand wn=1 wp=1
xin_s3_3   s3_3   vdd in_s3_3   vdd 0 rhitap_driver_nand wn=1 wp=1
xin_s3_4   s3_4   vdd in_s3_4   vdd 0 rhitap_driver_nand wn=1 wp=1
xin_s3_5   s3_5   vdd in_s3_5   vdd 0 rhitap_driver_nand wn=1 wp=1
xin_d1     d1     in_d1     vdd 0 rhitap_driver_inv wn=0.5 wp=1
xin_d2     d2     in_d2     vdd 0 rhitap_driver_inv wn=0.5 wp=1
xin_d3     d3     in_d3     vdd 0 rhitap_driver_inv wn=0.5 wp=1
xin_r0     r0     in_r0     vdd 0 rhitap_driver_inv wn=0.7 wp=1.4
xin_r1     r1     in_r1     vdd 0 rhitap_driver_inv wn=0.7 wp=1.4
xin_r2     r2     in_r2     vdd 0 rhitap_driver_inv wn=0.7 wp=1.4
xin_r3     r3     in_r3     vdd 0 rhitap_driver_inv wn=0.7 wp=1.4
xin_r4     r4     in_r4     vdd 0 rhitap_driver_inv wn=0.7 wp=1.4
xin_r5     r5     in_r5     vdd 0 rhitap_driver_inv wn=0.7 wp=1.4
xin_cl0    cl0    in_cl0    vdd 0 rhitap_driver_inv wn=0.7 wp=1.4
xin_cl1    cl1    in_cl1    vdd 0 rhitap_driver_inv wn=0.7 wp=1.4
xin_cl2    cl2    in_cl2    vdd 0 rhitap_driver_inv wn=0.7 wp=1.4
xin_cl3    cl3    in_cl3    vdd 0 rhitap_driver_inv wn=0.7 wp=1.4
xin_cl4    cl4    in_cl4    vdd 0 rhitap_driver_inv wn=0.7 wp=1.4
xin_cl5    cl5    in_cl5    vdd 0 rhitap_driver_inv wn=0.7 wp=1.4

* ----------------------------------------------------------------------------
* RTL reference through d_cosim
* ----------------------------------------------------------------------------
areference_in [clk rst_n test_en test_sel1 test_sel0]
+ [clk_d rst_n_d test_en_d test_sel1_d test_sel0_d] reference_in

areference [clk_d rst_n_d test_en_d test_sel1_d test_sel0_d]
+ [s1_0_d s1_1_d s1_2_d s1_3_d s1_4_d s1_5_d
+  s2_0_d s2_1_d s2_2_d s2_3_d s2_4_d s2_5_d
+  s3_0_d s3_1_d s3_2_d s3_3_d s3_4_d s3_5_d
+  d1_d d2_d d3_d
+  r0_d r1_d r2_d r3_d r4_d r5_d
+  cl0_d cl1_d cl2_d cl3_d cl4_d cl5_d
+  sample_d] reference

areference_out [s1_0_d s1_1_d s1_2_d s1_3_d s1_4_d s1_5_d
+  s2_0_d s2_1_d s2_2_d s2_3_d s2_4_d s2_5_d
+  s3_0_d s3_1_d s3_2_d s3_3_d s3_4_d s3_5_d
+  d1_d d2_d d3_d
+  r0_d r1_d r2_d r3_d r4_d r5_d
+  cl0_d cl1_d cl2_d cl3_d cl4_d cl5_d
+  sample_d]
+ [ref_s1_0 ref_s1_1 ref_s1_2 ref_s1_3 ref_s1_4 ref_s1_5
+  ref_s2_0 ref_s2_1 ref_s2_2 ref_s2_3 ref_s2_4 ref_s2_5
+  ref_s3_0 ref_s3_1 ref_s3_2 ref_s3_3 ref_s3_4 ref_s3_5
+  ref_d1 ref_d2 ref_d3
+  ref_r0 ref_r1 ref_r2 ref_r3 ref_r4 ref_r5
+  ref_cl0 ref_cl1 ref_cl2 ref_cl3 ref_cl4 ref_cl5
+  ref_sample] reference_out

.model reference_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
.model reference d_cosim (simulation="ivlng" delay=350p
+                         sim_args=["$ROOT/build/rtl/rhitap_sequencer.vvp"])
.model reference_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)

* ----------------------------------------------------------------------------
* Comparison
* ----------------------------------------------------------------------------
* Outputs are compared from 3 ns after each clock edge to the next edge, after
* both views have settled. Each differing output adds 1 V to v(mismatch).
bsettled settled 0 v = 'time - tfirst - tclk*floor((time - tfirst)/tclk) > 3n'
bmismatch mismatch 0 v = 'v(settled) * (
+    abs((v(s1_0) > v50) - (v(ref_s1_0) > v50)) + abs((v(s1_1) > v50) - (v(ref_s1_1) > v50)) + abs((v(s1_2) > v50) - (v(ref_s1_2) > v50)) + abs((v(s1_3) > v50) - (v(ref_s1_3) > v50)) +
+    abs((v(s1_4) > v50) - (v(ref_s1_4) > v50)) + abs((v(s1_5) > v50) - (v(ref_s1_5) > v50)) + abs((v(s2_0) > v50) - (v(ref_s2_0) > v50)) + abs((v(s2_1) > v50) - (v(ref_s2_1) > v50)) +
+    abs((v(s2_2) > v50) - (v(ref_s2_2) > v50)) + abs((v(s2_3) > v50) - (v(ref_s2_3) > v50)) + abs((v(s2_4) > v50) - (v(ref_s2_4) > v50)) + abs((v(s2_5) > v50) - (v(ref_s2_5) > v50)) +
+    abs((v(s3_0) > v50) - (v(ref_s3_0) > v50)) + abs((v(s3_1) > v50) - (v(ref_s3_1) > v50)) + abs((v(s3_2) > v50) - (v(ref_s3_2) > v50)) + abs((v(s3_3) > v50) - (v(ref_s3_3) > v50)) +
+    abs((v(s3_4) > v50) - (v(ref_s3_4) > v50)) + abs((v(s3_5) > v50) - (v(ref_s3_5) > v50)) + abs((v(d1) > v50) - (v(ref_d1) > v50)) + abs((v(d2) > v50) - (v(ref_d2) > v50)) +
+    abs((v(d3) > v50) - (v(ref_d3) > v50)) + abs((v(r0) > v50) - (v(ref_r0) > v50)) + abs((v(r1) > v50) - (v(ref_r1) > v50)) + abs((v(r2) > v50) - (v(ref_r2) > v50)) +
+    abs((v(r3) > v50) - (v(ref_r3) > v50)) + abs((v(r4) > v50) - (v(ref_r4) > v50)) + abs((v(r5) > v50) - (v(ref_r5) > v50)) + abs((v(cl0) > v50) - (v(ref_cl0) > v50)) +
+    abs((v(cl1) > v50) - (v(ref_cl1) > v50)) + abs((v(cl2) > v50) - (v(ref_cl2) > v50)) + abs((v(cl3) > v50) - (v(ref_cl3) > v50)) + abs((v(cl4) > v50) - (v(ref_cl4) > v50)) +
+    abs((v(cl5) > v50) - (v(ref_cl5) > v50)) + abs((v(sample) > v50) - (v(ref_sample) > v50)))'

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.tran 0.2n {tstop}
.meas tran mismatch_vs      integ v(mismatch)          from={release} to={tstop}
.meas tran phase_mismatch_ns param='1e9*mismatch_vs'
.meas tran logic_current    avg i(vlogic)              from={frame0} to={frame0 + 18*tclk}
.meas tran sequencer_uw     param='-1e6*vdd*logic_current'
.meas tran windows          param='floor((tstop - release)/tclk)'
.end
