* ----------------------------------------------------------------------------
* driver_fixture.sp -- driver block, its loads and its measurements
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param fclk    = 36e6
.param tclk    = {1/fclk}
.param tedge   = 100p
.param tfirst  = 2n
* RST_N rises with a rising CLK edge, and window 0 reaches the switches three
* windows later
.param release = {tfirst + tclk}
.param window0 = {release + 3*tclk}
.param edge1   = {window0 + tclk}
.param edge2   = {window0 + 2*tclk}
.param v10     = {0.1*vdd}
.param v50     = {0.5*vdd}
.param v90     = {0.9*vdd}

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
vdd     vdd      0       {vdd}
vlogic  vlogic   0       {vdd}
vchan   vchan    0       0.9
vclk    clk_s    0       pulse(0 {vdd} {tfirst} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk    clk_s    clk     100
vrst    rst_s    0       pwl(0 0 {release} 0 {release + tedge} {vdd})
rrst    rst_s    rst_n   1k
rten    0        test_en 1k
rsel1   0        test_sel1 1k
rsel0   0        test_sel0 1k

* ----------------------------------------------------------------------------
* Sequencer and driver
* ----------------------------------------------------------------------------
xsequencer vlogic 0 clk rst_n test_en test_sel1 test_sel0
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5
+ s2_0 s2_1 s2_2 s2_3 s2_4 s2_5
+ s3_0 s3_1 s3_2 s3_3 s3_4 s3_5
+ d1 d2 d3
+ r0 r1 r2 r3 r4 r5
+ cl0 cl1 cl2 cl3 cl4 cl5
+ lr rhitap_sequencer

xdut vdd 0 clk
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5
+ s2_0 s2_1 s2_2 s2_3 s2_4 s2_5
+ s3_0 s3_1 s3_2 s3_3 s3_4 s3_5
+ d1 d2 d3
+ r0 r1 r2 r3 r4 r5
+ cl0 cl1 cl2 cl3 cl4 cl5 lr
+ en_s1_0 enb_s1_0 en_s1_1 enb_s1_1 en_s1_2 enb_s1_2
+ en_s1_3 enb_s1_3 en_s1_4 enb_s1_4 en_s1_5 enb_s1_5
+ en_s2_0 enb_s2_0 en_s2_1 enb_s2_1 en_s2_2 enb_s2_2
+ en_s2_3 enb_s2_3 en_s2_4 enb_s2_4 en_s2_5 enb_s2_5
+ en_s3_0 enb_s3_0 en_s3_1 enb_s3_1 en_s3_2 enb_s3_2
+ en_s3_3 enb_s3_3 en_s3_4 enb_s3_4 en_s3_5 enb_s3_5
+ en_d1 enb_d1 en_d2 enb_d2 en_d3 enb_d3
+ en_r0 enb_r0 en_r1 enb_r1 en_r2 enb_r2
+ en_r3 enb_r3 en_r4 enb_r4 en_r5 enb_r5
+ en_cl0 enb_cl0 en_cl1 enb_cl1 en_cl2 enb_cl2
+ en_cl3 enb_cl3 en_cl4 enb_cl4 en_cl5 enb_cl5
+ sample rhitap_driver

* estimated wire loads, sequencer to driver
cwire_s1_0  s1_0  0 10f
cwire_s1_1  s1_1  0 10f
cwire_s1_2  s1_2  0 10f
cwire_s1_3  s1_3  0 10f
cwire_s1_4  s1_4  0 10f
cwire_s1_5  s1_5  0 10f
cwire_s2_0  s2_0  0 10f
cwire_s2_1  s2_1  0 10f
cwire_s2_2  s2_2  0 10f
cwire_s2_3  s2_3  0 10f
cwire_s2_4  s2_4  0 10f
cwire_s2_5  s2_5  0 10f
cwire_s3_0  s3_0  0 10f
cwire_s3_1  s3_1  0 10f
cwire_s3_2  s3_2  0 10f
cwire_s3_3  s3_3  0 10f
cwire_s3_4  s3_4  0 10f
cwire_s3_5  s3_5  0 10f
cwire_d1    d1    0 10f
cwire_d2    d2    0 10f
cwire_d3    d3    0 10f
cwire_r0    r0    0 10f
cwire_r1    r1    0 10f
cwire_r2    r2    0 10f
cwire_r3    r3    0 10f
cwire_r4    r4    0 10f
cwire_r5    r5    0 10f
cwire_cl0   cl0   0 10f
cwire_cl1   cl1   0 10f
cwire_cl2   cl2   0 10f
cwire_cl3   cl3   0 10f
cwire_cl4   cl4   0 10f
cwire_cl5   cl5   0 10f
cwire_lr    lr    0 10f

* ADC strobe pin and its route
cstrobe     sample 0 25f

* ----------------------------------------------------------------------------
* Switch gate loads
* ----------------------------------------------------------------------------
* Two transmission-gate devices of the array's largest size on each output,
* channels at VREF, plus the estimated wire load of 20 fF.
.subckt tg_gates EN ENB VDD VSS VCHAN
xn1 VCHAN EN  VCHAN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 VCHAN EN  VCHAN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1 VCHAN ENB VCHAN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 VCHAN ENB VCHAN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_en  EN  VSS 20f
cwire_enb ENB VSS 20f
.ends tg_gates

xload_s1_0  en_s1_0  enb_s1_0  vdd 0 vchan tg_gates
xload_s1_1  en_s1_1  enb_s1_1  vdd 0 vchan tg_gates
xload_s1_2  en_s1_2  enb_s1_2  vdd 0 vchan tg_gates
xload_s1_3  en_s1_3  enb_s1_3  vdd 0 vchan tg_gates
xload_s1_4  en_s1_4  enb_s1_4  vdd 0 vchan tg_gates
xload_s1_5  en_s1_5  enb_s1_5  vdd 0 vchan tg_gates
xload_s2_0  en_s2_0  enb_s2_0  vdd 0 vchan tg_gates
xload_s2_1  en_s2_1  enb_s2_1  vdd 0 vchan tg_gates
xload_s2_2  en_s2_2  enb_s2_2  vdd 0 vchan tg_gates
xload_s2_3  en_s2_3  enb_s2_3  vdd 0 vchan tg_gates
xload_s2_4  en_s2_4  enb_s2_4  vdd 0 vchan tg_gates
xload_s2_5  en_s2_5  enb_s2_5  vdd 0 vchan tg_gates
xload_s3_0  en_s3_0  enb_s3_0  vdd 0 vchan tg_gates
xload_s3_1  en_s3_1  enb_s3_1  vdd 0 vchan tg_gates
xload_s3_2  en_s3_2  enb_s3_2  vdd 0 vchan tg_gates
xload_s3_3  en_s3_3  enb_s3_3  vdd 0 vchan tg_gates
xload_s3_4  en_s3_4  enb_s3_4  vdd 0 vchan tg_gates
xload_s3_5  en_s3_5  enb_s3_5  vdd 0 vchan tg_gates
xload_d1    en_d1    enb_d1    vdd 0 vchan tg_gates
xload_d2    en_d2    enb_d2    vdd 0 vchan tg_gates
xload_d3    en_d3    enb_d3    vdd 0 vchan tg_gates
xload_r0    en_r0    enb_r0    vdd 0 vchan tg_gates
xload_r1    en_r1    enb_r1    vdd 0 vchan tg_gates
xload_r2    en_r2    enb_r2    vdd 0 vchan tg_gates
xload_r3    en_r3    enb_r3    vdd 0 vchan tg_gates
xload_r4    en_r4    enb_r4    vdd 0 vchan tg_gates
xload_r5    en_r5    enb_r5    vdd 0 vchan tg_gates
xload_cl0   en_cl0   enb_cl0   vdd 0 vchan tg_gates
xload_cl1   en_cl1   enb_cl1   vdd 0 vchan tg_gates
xload_cl2   en_cl2   enb_cl2   vdd 0 vchan tg_gates
xload_cl3   en_cl3   enb_cl3   vdd 0 vchan tg_gates
xload_cl4   en_cl4   enb_cl4   vdd 0 vchan tg_gates
xload_cl5   en_cl5   enb_cl5   vdd 0 vchan tg_gates

* estimated wire load, CLK route to the sequencer
cwire_clk  clk  0 20f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* analysis time in the log, for the simulation budget
.option acct
.tran 0.5n {edge1 + 4*tclk}

* ----------------------------------------------------------------------------
* Edge 1: G1 moves from pair 0 to 5, G2 from pair 5 to 0, last_read rises
* ----------------------------------------------------------------------------
.meas tran clk1        when v(clk)=v50                 rise=1 td={edge1 - 1n}
.meas tran wide_on1    when v(xdut.wide)=v50           rise=1 td={edge1 - 1n}
.meas tran wide_off1   when v(xdut.wide)=v50           fall=1 td={edge1 - 1n}
.meas tran dump_on1    when v(xdut.dump)=v50           rise=1 td={edge1 - 1n}
.meas tran dump_off1   when v(xdut.dump)=v50           fall=1 td={edge1 - 1n}

* latched phases leaving and reaching their rails
.meas tran leave1_a    when v(xdut.xs1_0.q)=v90        fall=1 td={edge1 - 1n}
.meas tran leave1_b    when v(xdut.xs1_5.q)=v10        rise=1 td={edge1 - 1n}
.meas tran leave1_c    when v(xdut.xs2_5.q)=v90        fall=1 td={edge1 - 1n}
.meas tran leave1_d    when v(xdut.xs2_0.q)=v10        rise=1 td={edge1 - 1n}
.meas tran leave1_e    when v(xdut.lr_q)=v10           rise=1 td={edge1 - 1n}
.meas tran settle1_a   when v(xdut.xs1_0.q)=v10        fall=1 td={edge1 - 1n}
.meas tran settle1_b   when v(xdut.xs1_5.q)=v90        rise=1 td={edge1 - 1n}
.meas tran settle1_c   when v(xdut.xs2_5.q)=v10        fall=1 td={edge1 - 1n}
.meas tran settle1_d   when v(xdut.xs2_0.q)=v90        rise=1 td={edge1 - 1n}
.meas tran settle1_e   when v(xdut.lr_q)=v90           rise=1 td={edge1 - 1n}

* switch gates
.meas tran s10_off_n   when v(en_s1_0)=v50     fall=1 td={edge1 - 1n}
.meas tran s10_off_p   when v(enb_s1_0)=v50    rise=1 td={edge1 - 1n}
.meas tran d1_on_n     when v(en_d1)=v50       rise=1 td={edge1 - 1n}
.meas tran d1_on_p     when v(enb_d1)=v50      fall=1 td={edge1 - 1n}
.meas tran d1_off_n    when v(en_d1)=v50       fall=1 td={edge1 - 1n}
.meas tran d1_off_p    when v(enb_d1)=v50      rise=1 td={edge1 - 1n}
.meas tran s15_on_n    when v(en_s1_5)=v50     rise=1 td={edge1 - 1n}
.meas tran s15_on_p    when v(enb_s1_5)=v50    fall=1 td={edge1 - 1n}
.meas tran s25_off_n   when v(en_s2_5)=v50     fall=1 td={edge1 - 1n}
.meas tran s25_off_p   when v(enb_s2_5)=v50    rise=1 td={edge1 - 1n}
.meas tran d2_on_n     when v(en_d2)=v50       rise=1 td={edge1 - 1n}
.meas tran d2_on_p     when v(enb_d2)=v50      fall=1 td={edge1 - 1n}
.meas tran d2_off_n    when v(en_d2)=v50       fall=1 td={edge1 - 1n}
.meas tran d2_off_p    when v(enb_d2)=v50      rise=1 td={edge1 - 1n}
.meas tran s20_on_n    when v(en_s2_0)=v50     rise=1 td={edge1 - 1n}
.meas tran s20_on_p    when v(enb_s2_0)=v50    fall=1 td={edge1 - 1n}

* held across the edge: read 4, clear 1 and the dump of G3
.meas tran r4_en_min1   min v(en_r4)   from={edge1 - 0.5n} to={edge1 + 5n}
.meas tran r4_enb_max1  max v(enb_r4)  from={edge1 - 0.5n} to={edge1 + 5n}
.meas tran cl1_en_min1  min v(en_cl1)  from={edge1 - 0.5n} to={edge1 + 5n}
.meas tran cl1_enb_max1 max v(enb_cl1) from={edge1 - 0.5n} to={edge1 + 5n}
.meas tran d3_en_min1   min v(en_d3)   from={edge1 - 0.5n} to={edge1 + 5n}
.meas tran d3_enb_max1  max v(enb_d3)  from={edge1 - 0.5n} to={edge1 + 5n}

* ----------------------------------------------------------------------------
* Edge 2: G1 and G2 to their dumps, G3 to pair 0, read moves from pair 4 to 5
* ----------------------------------------------------------------------------
.meas tran clk2        when v(clk)=v50                 rise=1 td={edge2 - 1n}
.meas tran wide_on2    when v(xdut.wide)=v50           rise=1 td={edge2 - 1n}
.meas tran wide_off2   when v(xdut.wide)=v50           fall=1 td={edge2 - 1n}
.meas tran dump_on2    when v(xdut.dump)=v50           rise=1 td={edge2 - 1n}
.meas tran dump_off2   when v(xdut.dump)=v50           fall=1 td={edge2 - 1n}

.meas tran leave2_a    when v(xdut.xs1_5.q)=v90        fall=1 td={edge2 - 1n}
.meas tran leave2_b    when v(xdut.xs2_0.q)=v90        fall=1 td={edge2 - 1n}
.meas tran leave2_c    when v(xdut.xs3_0.q)=v10        rise=1 td={edge2 - 1n}
.meas tran leave2_d    when v(xdut.xd1.q)=v10          rise=1 td={edge2 - 1n}
.meas tran leave2_e    when v(xdut.xd3.q)=v90          fall=1 td={edge2 - 1n}
.meas tran leave2_f    when v(xdut.xr4.q)=v90          fall=1 td={edge2 - 1n}
.meas tran leave2_g    when v(xdut.xr5.q)=v10          rise=1 td={edge2 - 1n}
.meas tran leave2_h    when v(xdut.xcl4.q)=v10         rise=1 td={edge2 - 1n}
.meas tran leave2_i    when v(xdut.lr_q)=v90           fall=1 td={edge2 - 1n}
.meas tran settle2_a   when v(xdut.xs1_5.q)=v10        fall=1 td={edge2 - 1n}
.meas tran settle2_b   when v(xdut.xs2_0.q)=v10        fall=1 td={edge2 - 1n}
.meas tran settle2_c   when v(xdut.xs3_0.q)=v90        rise=1 td={edge2 - 1n}
.meas tran settle2_d   when v(xdut.xd1.q)=v90          rise=1 td={edge2 - 1n}
.meas tran settle2_e   when v(xdut.xd3.q)=v10          fall=1 td={edge2 - 1n}
.meas tran settle2_f   when v(xdut.xr4.q)=v10          fall=1 td={edge2 - 1n}
.meas tran settle2_g   when v(xdut.xr5.q)=v90          rise=1 td={edge2 - 1n}
.meas tran settle2_h   when v(xdut.xcl4.q)=v90         rise=1 td={edge2 - 1n}
.meas tran settle2_i   when v(xdut.lr_q)=v10           fall=1 td={edge2 - 1n}

.meas tran s15_off_n   when v(en_s1_5)=v50     fall=1 td={edge2 - 1n}
.meas tran s15_off_p   when v(enb_s1_5)=v50    rise=1 td={edge2 - 1n}
.meas tran d1_back_n   when v(en_d1)=v50       rise=1 td={edge2 - 1n}
.meas tran d1_back_p   when v(enb_d1)=v50      fall=1 td={edge2 - 1n}
.meas tran s20_off_n   when v(en_s2_0)=v50     fall=1 td={edge2 - 1n}
.meas tran s20_off_p   when v(enb_s2_0)=v50    rise=1 td={edge2 - 1n}
.meas tran d2_back_n   when v(en_d2)=v50       rise=1 td={edge2 - 1n}
.meas tran d2_back_p   when v(enb_d2)=v50      fall=1 td={edge2 - 1n}
.meas tran d3_off_n    when v(en_d3)=v50       fall=1 td={edge2 - 1n}
.meas tran d3_off_p    when v(enb_d3)=v50      rise=1 td={edge2 - 1n}
.meas tran s30_on_n    when v(en_s3_0)=v50     rise=1 td={edge2 - 1n}
.meas tran s30_on_p    when v(enb_s3_0)=v50    fall=1 td={edge2 - 1n}

.meas tran r4_off_n    when v(en_r4)=v50       fall=1 td={edge2 - 1n}
.meas tran r4_off_p    when v(enb_r4)=v50      rise=1 td={edge2 - 1n}
.meas tran r5_on_n     when v(en_r5)=v50       rise=1 td={edge2 - 1n}
.meas tran r5_on_p     when v(enb_r5)=v50      fall=1 td={edge2 - 1n}
.meas tran cl4_on_n    when v(en_cl4)=v50      rise=1 td={edge2 - 1n}
.meas tran cl4_on_p    when v(enb_cl4)=v50     fall=1 td={edge2 - 1n}

* clear 1 held again
.meas tran cl1_en_min2  min v(en_cl1)  from={edge2 - 0.5n} to={edge2 + 5n}
.meas tran cl1_enb_max2 max v(enb_cl1) from={edge2 - 0.5n} to={edge2 + 5n}

* ----------------------------------------------------------------------------
* SAMPLE over windows 1 to 4
* ----------------------------------------------------------------------------
.meas tran sample_fall1 when v(sample)=v50     fall=1 td={edge1}
.meas tran sample_rise1 when v(sample)=v50     rise=1 td={edge1}
.meas tran sample_fall2 when v(sample)=v50     fall=2 td={edge1}
.meas tran clk_fall1    when v(clk)=v50        fall=1 td={edge1}

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* A switch counts as open once both of its gates have crossed mid-supply, and
* as closing as soon as either gate has. The gap is the time for which both
* gates of a dump switch are closed. The latches open with DUMP, so the lead
* runs from DUMP at mid-supply to the first latched phase leaving its rail by
* 10%, and the trail from the last one coming within 10% of its rail to DUMP
* falling through mid-supply.
.meas tran gap_ns      param='1e9*min(min(d1_off_n, d1_off_p) - max(d1_on_n, d1_on_p),
+                                     min(d2_off_n, d2_off_p) - max(d2_on_n, d2_on_p))'
.meas tran gap_max_ns  param='1e9*max(max(d1_off_n, d1_off_p) - min(d1_on_n, d1_on_p),
+                                     max(d2_off_n, d2_off_p) - min(d2_on_n, d2_on_p))'
.meas tran wide_ns     param='1e9*max(wide_off1 - wide_on1, wide_off2 - wide_on2)'

.meas tran gap_lead_ns param='1e9*min(min(min(min(leave1_a, leave1_b), min(leave1_c, leave1_d)), leave1_e) - dump_on1,
+   min(min(min(leave2_a, leave2_b), min(leave2_c, leave2_d)), min(min(leave2_e, leave2_f), min(min(leave2_g, leave2_h), leave2_i))) - dump_on2)'
.meas tran gap_trail_ns param='1e9*min(dump_off1 - max(max(max(settle1_a, settle1_b), max(settle1_c, settle1_d)), settle1_e),
+   dump_off2 - max(max(max(settle2_a, settle2_b), max(settle2_c, settle2_d)), max(max(settle2_e, settle2_f), max(max(settle2_g, settle2_h), settle2_i))))'

.meas tran bbm_start_ns param='1e9*min(min(min(d1_on_n, d1_on_p) - max(s10_off_n, s10_off_p),
+                                          min(d2_on_n, d2_on_p) - max(s25_off_n, s25_off_p)),
+                                      min(min(d1_back_n, d1_back_p) - max(s15_off_n, s15_off_p),
+                                          min(d2_back_n, d2_back_p) - max(s20_off_n, s20_off_p)))'
.meas tran bbm_end_ns   param='1e9*min(min(min(s15_on_n, s15_on_p) - max(d1_off_n, d1_off_p),
+                                          min(s20_on_n, s20_on_p) - max(d2_off_n, d2_off_p)),
+                                      min(s30_on_n, s30_on_p) - max(d3_off_n, d3_off_p))'
.meas tran bbm_steer_dump_ns param='min(bbm_start_ns, bbm_end_ns)'
.meas tran bbm_read_read_ns  param='1e9*(min(r5_on_n, r5_on_p) - max(r4_off_n, r4_off_p))'
.meas tran bbm_read_clear_ns param='1e9*(min(cl4_on_n, cl4_on_p) - max(r4_off_n, r4_off_p))'

* A held line counts once it leaves its rail by more than 10% of VDD.
.meas tran held_moves  param='(vdd - r4_en_min1 > v10) + (r4_enb_max1 > v10) +
+                             (vdd - cl1_en_min1 > v10) + (cl1_enb_max1 > v10) +
+                             (vdd - d3_en_min1 > v10) + (d3_enb_max1 > v10) +
+                             (vdd - cl1_en_min2 > v10) + (cl1_enb_max2 > v10)'
.meas tran held_excursion_mv param='1e3*max(max(max(vdd - r4_en_min1, r4_enb_max1), max(vdd - cl1_en_min1, cl1_enb_max1)),
+                                           max(max(vdd - d3_en_min1, d3_enb_max1), max(vdd - cl1_en_min2, cl1_enb_max2)))'

* Latches open and close with DUMP, in ns after the rising CLK edge. The
* window the sequencer must hold to runs from the earlier opening of the two
* edges to the later closing.
.meas tran latch_open_ns   param='1e9*min(dump_on1 - clk1, dump_on2 - clk2)'
.meas tran latch_close_ns  param='1e9*max(dump_off1 - clk1, dump_off2 - clk2)'
.meas tran clk_to_wide_ns  param='1e9*(wide_on1 - clk1)'
.meas tran clk_to_phase_ns param='1e9*(min(min(leave1_a, leave1_b), min(leave1_c, leave1_d)) - clk1)'

* SAMPLE falls at the falling CLK edge of window 1, rises with read 5 at the
* start of window 2 and falls again in window 4
.meas tran sample_low_ns    param='1e9*(sample_rise1 - sample_fall1)'
.meas tran sample_high_ns   param='1e9*(sample_fall2 - sample_rise1)'
.meas tran clk_to_sample_ns param='1e9*(sample_fall1 - clk_fall1)'
.meas tran sample_to_read_ns param='1e9*(min(r5_on_n, r5_on_p) - sample_rise1)'

* three windows hold every kind of switch change of the frame
.meas tran driver_current avg i(vdd) from={edge1 - 1n} to={edge1 + 3*tclk - 1n}
.meas tran driver_uw      param='-1e6*vdd*driver_current'
