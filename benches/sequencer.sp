rhitap_sequencer as kit cells with the driver: phases, destinations and SAMPLE
* ----------------------------------------------------------------------------
* sequencer.sp -- synthesised sequencer and driver against the RTL
* ----------------------------------------------------------------------------
.include ../ip/rhitap_driver.spice
.include ../build/synth/rhitap_sequencer_cells.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* RST_N rises with a rising clock edge. The sequencer presents window 0 from
* the third falling edge after it, and the switches enter it at the next
* rising edge. The first frame runs in normal mode. TEST_EN then rises, and
* TEST_SEL steps through 1, 2 and 3 every 1.06 windows, so that it changes in
* every window of the frame and at every point of the window. TEST_EN falls
* again before the last frame.
.param fclk     = 36e6
.param tclk     = {1/fclk}
.param tedge    = 100p
.param tfirst   = 2n
.param tfall    = {tfirst + 0.5*tclk}
.param release  = {tfirst + tclk}
.param frame0   = {tfirst + 3.5*tclk}
.param window0  = {tfirst + 4*tclk}
.param test_on  = {window0 + 8.4*tclk}
.param steps    = {window0 + 9*tclk}
.param step     = {1.06*tclk}
.param test_off = {window0 + 60.2*tclk}
.param tstop    = {window0 + 76*tclk}

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
vdd     vdd      0       {vdd}
vlogic  vlogic   0       {vdd}
vclk    clk_s    0       pulse(0 {vdd} {tfirst} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk    clk_s    clk     100
vrst    rst_s    0       pwl(0 0 {release} 0 {release + tedge} {vdd})
rrst    rst_s    rst_n   1k
vten    ten_s    0       pwl(0 0 {test_on} 0 {test_on + tedge} {vdd} {test_off} {vdd} {test_off + tedge} 0)
rten    ten_s    test_en 1k

* TEST_SEL = 1 + (step count mod 3), with 50 ps edges from the RC
bselect select   0       v = 'time < steps ? 0 : 1 + floor((time - steps)/step) - 3*floor(floor((time - steps)/step)/3)'
bsel1   sel1_s   0       v = '(v(select) > 1.5) * vdd'
bsel0   sel0_s   0       v = '(abs(v(select) - 1) < 0.5 || abs(v(select) - 3) < 0.5) * vdd'
rsel1   sel1_s   test_sel1 1k
rsel0   sel0_s   test_sel0 1k
csel1   test_sel1 0      50f
csel0   test_sel0 0      50f

* ----------------------------------------------------------------------------
* Sequencer as kit cells on its own supply, and the driver
* ----------------------------------------------------------------------------
xcells vlogic 0 clk rst_n test_en test_sel1 test_sel0
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5
+ s2_0 s2_1 s2_2 s2_3 s2_4 s2_5
+ s3_0 s3_1 s3_2 s3_3 s3_4 s3_5
+ d1 d2 d3
+ r0 r1 r2 r3 r4 r5
+ cl0 cl1 cl2 cl3 cl4 cl5
+ lr
+ rhitap_sequencer

xdriver vdd 0 clk
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5
+ s2_0 s2_1 s2_2 s2_3 s2_4 s2_5
+ s3_0 s3_1 s3_2 s3_3 s3_4 s3_5
+ d1 d2 d3
+ r0 r1 r2 r3 r4 r5
+ cl0 cl1 cl2 cl3 cl4 cl5 lr
+ en_s1_0 enb_s1_0 en_s1_1 enb_s1_1 en_s1_2 enb_s1_2 en_s1_3 enb_s1_3 en_s1_4 enb_s1_4 en_s1_5 enb_s1_5
+ en_s2_0 enb_s2_0 en_s2_1 enb_s2_1 en_s2_2 enb_s2_2 en_s2_3 enb_s2_3 en_s2_4 enb_s2_4 en_s2_5 enb_s2_5
+ en_s3_0 enb_s3_0 en_s3_1 enb_s3_1 en_s3_2 enb_s3_2 en_s3_3 enb_s3_3 en_s3_4 enb_s3_4 en_s3_5 enb_s3_5
+ en_d1 enb_d1 en_d2 enb_d2 en_d3 enb_d3 en_r0 enb_r0 en_r1 enb_r1 en_r2 enb_r2
+ en_r3 enb_r3 en_r4 enb_r4 en_r5 enb_r5 en_cl0 enb_cl0 en_cl1 enb_cl1 en_cl2 enb_cl2
+ en_cl3 enb_cl3 en_cl4 enb_cl4 en_cl5 enb_cl5
+ sample rhitap_driver

* estimated wire loads, sequencer to driver, and the ADC strobe pin

cwire_s1_0 s1_0 0 10f
cwire_s1_1 s1_1 0 10f
cwire_s1_2 s1_2 0 10f
cwire_s1_3 s1_3 0 10f
cwire_s1_4 s1_4 0 10f
cwire_s1_5 s1_5 0 10f
cwire_s2_0 s2_0 0 10f
cwire_s2_1 s2_1 0 10f
cwire_s2_2 s2_2 0 10f
cwire_s2_3 s2_3 0 10f
cwire_s2_4 s2_4 0 10f
cwire_s2_5 s2_5 0 10f
cwire_s3_0 s3_0 0 10f
cwire_s3_1 s3_1 0 10f
cwire_s3_2 s3_2 0 10f
cwire_s3_3 s3_3 0 10f
cwire_s3_4 s3_4 0 10f
cwire_s3_5 s3_5 0 10f
cwire_d1   d1   0 10f
cwire_d2   d2   0 10f
cwire_d3   d3   0 10f
cwire_r0   r0   0 10f
cwire_r1   r1   0 10f
cwire_r2   r2   0 10f
cwire_r3   r3   0 10f
cwire_r4   r4   0 10f
cwire_r5   r5   0 10f
cwire_cl0  cl0  0 10f
cwire_cl1  cl1  0 10f
cwire_cl2  cl2  0 10f
cwire_cl3  cl3  0 10f
cwire_cl4  cl4  0 10f
cwire_cl5  cl5  0 10f
cwire_lr   lr   0 10f
cwire_clk  clk  0 20f
cstrobe    sample 0 25f

* switch gates, two 2 um devices and 20 fF of route on each line
cgate_s1_0 en_s1_0 0 25f
cgateb_s1_0 enb_s1_0 0 25f
cgate_s1_1 en_s1_1 0 25f
cgateb_s1_1 enb_s1_1 0 25f
cgate_s1_2 en_s1_2 0 25f
cgateb_s1_2 enb_s1_2 0 25f
cgate_s1_3 en_s1_3 0 25f
cgateb_s1_3 enb_s1_3 0 25f
cgate_s1_4 en_s1_4 0 25f
cgateb_s1_4 enb_s1_4 0 25f
cgate_s1_5 en_s1_5 0 25f
cgateb_s1_5 enb_s1_5 0 25f
cgate_s2_0 en_s2_0 0 25f
cgateb_s2_0 enb_s2_0 0 25f
cgate_s2_1 en_s2_1 0 25f
cgateb_s2_1 enb_s2_1 0 25f
cgate_s2_2 en_s2_2 0 25f
cgateb_s2_2 enb_s2_2 0 25f
cgate_s2_3 en_s2_3 0 25f
cgateb_s2_3 enb_s2_3 0 25f
cgate_s2_4 en_s2_4 0 25f
cgateb_s2_4 enb_s2_4 0 25f
cgate_s2_5 en_s2_5 0 25f
cgateb_s2_5 enb_s2_5 0 25f
cgate_s3_0 en_s3_0 0 25f
cgateb_s3_0 enb_s3_0 0 25f
cgate_s3_1 en_s3_1 0 25f
cgateb_s3_1 enb_s3_1 0 25f
cgate_s3_2 en_s3_2 0 25f
cgateb_s3_2 enb_s3_2 0 25f
cgate_s3_3 en_s3_3 0 25f
cgateb_s3_3 enb_s3_3 0 25f
cgate_s3_4 en_s3_4 0 25f
cgateb_s3_4 enb_s3_4 0 25f
cgate_s3_5 en_s3_5 0 25f
cgateb_s3_5 enb_s3_5 0 25f
cgate_d1   en_d1   0 25f
cgateb_d1   enb_d1   0 25f
cgate_d2   en_d2   0 25f
cgateb_d2   enb_d2   0 25f
cgate_d3   en_d3   0 25f
cgateb_d3   enb_d3   0 25f
cgate_r0   en_r0   0 25f
cgateb_r0   enb_r0   0 25f
cgate_r1   en_r1   0 25f
cgateb_r1   enb_r1   0 25f
cgate_r2   en_r2   0 25f
cgateb_r2   enb_r2   0 25f
cgate_r3   en_r3   0 25f
cgateb_r3   enb_r3   0 25f
cgate_r4   en_r4   0 25f
cgateb_r4   enb_r4   0 25f
cgate_r5   en_r5   0 25f
cgateb_r5   enb_r5   0 25f
cgate_cl0  en_cl0  0 25f
cgateb_cl0  enb_cl0  0 25f
cgate_cl1  en_cl1  0 25f
cgateb_cl1  enb_cl1  0 25f
cgate_cl2  en_cl2  0 25f
cgateb_cl2  enb_cl2  0 25f
cgate_cl3  en_cl3  0 25f
cgateb_cl3  enb_cl3  0 25f
cgate_cl4  en_cl4  0 25f
cgateb_cl4  enb_cl4  0 25f
cgate_cl5  en_cl5  0 25f
cgateb_cl5  enb_cl5  0 25f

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
+  lr_d] reference

areference_out [s1_0_d s1_1_d s1_2_d s1_3_d s1_4_d s1_5_d
+  s2_0_d s2_1_d s2_2_d s2_3_d s2_4_d s2_5_d
+  s3_0_d s3_1_d s3_2_d s3_3_d s3_4_d s3_5_d
+  d1_d d2_d d3_d
+  r0_d r1_d r2_d r3_d r4_d r5_d
+  cl0_d cl1_d cl2_d cl3_d cl4_d cl5_d
+  lr_d]
+ [ref_s1_0 ref_s1_1 ref_s1_2 ref_s1_3 ref_s1_4 ref_s1_5
+  ref_s2_0 ref_s2_1 ref_s2_2 ref_s2_3 ref_s2_4 ref_s2_5
+  ref_s3_0 ref_s3_1 ref_s3_2 ref_s3_3 ref_s3_4 ref_s3_5
+  ref_d1 ref_d2 ref_d3
+  ref_r0 ref_r1 ref_r2 ref_r3 ref_r4 ref_r5
+  ref_cl0 ref_cl1 ref_cl2 ref_cl3 ref_cl4 ref_cl5
+  ref_lr] reference_out

.model reference_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
.model reference d_cosim (simulation="ivlng" delay=350p
+                         sim_args=["$ROOT/build/rtl/rhitap_sequencer.vvp"])
.model reference_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------
* benches/sequencer.py counts the destination, SAMPLE and RTL failures from
* the nodes and timing that the analysis writes, against half the supply.
.csparam t_tclk    = {tclk}
.csparam t_tfirst  = {tfirst}
.csparam t_tfall   = {tfall}
.csparam t_release = {release}
.csparam t_window0 = {window0}
.csparam t_tstop   = {tstop}
.csparam t_frame0  = {frame0}
.csparam t_vdd     = {vdd}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.option klu

.control
* XSPICE devices cut trtol to 1 unless told, so the analog default of 7 is set.
* It halves the time points and reads sequencer_uw 0.6% higher at tt (35.05
* against 34.85 uW), and the counts stay 0.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(sample)
+ v(en_s1_0) v(en_s1_1) v(en_s1_2) v(en_s1_3) v(en_s1_4) v(en_s1_5) v(en_d1)
+ v(en_s2_0) v(en_s2_1) v(en_s2_2) v(en_s2_3) v(en_s2_4) v(en_s2_5) v(en_d2)
+ v(en_s3_0) v(en_s3_1) v(en_s3_2) v(en_s3_3) v(en_s3_4) v(en_s3_5) v(en_d3)
+ v(s1_0) v(s1_1) v(s1_2) v(s1_3) v(s1_4) v(s1_5) v(s2_0) v(s2_1) v(s2_2)
+ v(s2_3) v(s2_4) v(s2_5) v(s3_0) v(s3_1) v(s3_2) v(s3_3) v(s3_4) v(s3_5)
+ v(d1) v(d2) v(d3) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5)
+ v(cl0) v(cl1) v(cl2) v(cl3) v(cl4) v(cl5) v(lr)
+ v(ref_s1_0) v(ref_s1_1) v(ref_s1_2) v(ref_s1_3) v(ref_s1_4) v(ref_s1_5) v(ref_s2_0) v(ref_s2_1) v(ref_s2_2)
+ v(ref_s2_3) v(ref_s2_4) v(ref_s2_5) v(ref_s3_0) v(ref_s3_1) v(ref_s3_2) v(ref_s3_3) v(ref_s3_4) v(ref_s3_5)
+ v(ref_d1) v(ref_d2) v(ref_d3) v(ref_r0) v(ref_r1) v(ref_r2) v(ref_r3) v(ref_r4) v(ref_r5)
+ v(ref_cl0) v(ref_cl1) v(ref_cl2) v(ref_cl3) v(ref_cl4) v(ref_cl5) v(ref_lr)
+ i(vlogic)
* The checks judge levels over slots of 0.2 window (5.6 ns). A step of at most
* 0.1 window puts an accepted time point inside every slot, so that no slot is
* judged from two points outside it alone. Edges set shorter steps.
* $& gives six digits, so the run ends 0.1 ns after tstop to cover it.
let tmax = 0.1*t_tclk
let stop = t_tstop + 1e-10
tran 0.5n $&stop 0 $&tmax
* time points and analysis time in the log, for the simulation budget
rusage all
wrdata nodes.txt v(sample)
+ v(en_s1_0) v(en_s1_1) v(en_s1_2) v(en_s1_3) v(en_s1_4) v(en_s1_5) v(en_d1)
+ v(en_s2_0) v(en_s2_1) v(en_s2_2) v(en_s2_3) v(en_s2_4) v(en_s2_5) v(en_d2)
+ v(en_s3_0) v(en_s3_1) v(en_s3_2) v(en_s3_3) v(en_s3_4) v(en_s3_5) v(en_d3)
+ v(s1_0) v(s1_1) v(s1_2) v(s1_3) v(s1_4) v(s1_5) v(s2_0) v(s2_1) v(s2_2)
+ v(s2_3) v(s2_4) v(s2_5) v(s3_0) v(s3_1) v(s3_2) v(s3_3) v(s3_4) v(s3_5)
+ v(d1) v(d2) v(d3) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5)
+ v(cl0) v(cl1) v(cl2) v(cl3) v(cl4) v(cl5) v(lr)
+ v(ref_s1_0) v(ref_s1_1) v(ref_s1_2) v(ref_s1_3) v(ref_s1_4) v(ref_s1_5) v(ref_s2_0) v(ref_s2_1) v(ref_s2_2)
+ v(ref_s2_3) v(ref_s2_4) v(ref_s2_5) v(ref_s3_0) v(ref_s3_1) v(ref_s3_2) v(ref_s3_3) v(ref_s3_4) v(ref_s3_5)
+ v(ref_d1) v(ref_d2) v(ref_d3) v(ref_r0) v(ref_r1) v(ref_r2) v(ref_r3) v(ref_r4) v(ref_r5)
+ v(ref_cl0) v(ref_cl1) v(ref_cl2) v(ref_cl3) v(ref_cl4) v(ref_cl5) v(ref_lr)
set numdgt=10
print t_tclk t_tfirst t_tfall t_release t_window0 t_tstop > timing.txt

let frame_end = t_frame0 + 18*t_tclk
meas tran logic_current avg i(vlogic) from=$&t_frame0 to=$&frame_end
let sequencer_uw = -1e6*t_vdd*logic_current
print sequencer_uw
.endc
.end
