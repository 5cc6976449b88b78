* taps.sp -- test-mode tap ratios with the input reversed
.include fixture.sp
.include ../rtl/rhitap_sequencer_cosim.spice

* ----------------------------------------------------------------------------
* Test mode, one group a frame
* ----------------------------------------------------------------------------
* TEST_SEL moves four windows ahead of the frame that takes it, so it is
* through both synchronising flops at window 0.
vten    ten_s   0       {vdd}
.param frame   = {18*tclk}
.param select2 = {window0 + frame - 4*tclk}
.param select3 = {window0 + 2*frame - 4*tclk}
vsel1   sel1_s  0       pwl(0 0      {select2} 0      {select2 + tedge} {vdd})
vsel0   sel0_s  0       pwl(0 {vdd}  {select2} {vdd}  {select2 + tedge} 0
+                           {select3} 0 {select3 + tedge} {vdd})

* ----------------------------------------------------------------------------
* DC input, 50 mV differential through 1 kOhm a side
* ----------------------------------------------------------------------------
* Pair i of frame f takes group g in window 18f + 3i + g - 1. The input is
* reversed in the middle of window 18f + g + 6, between the windows of pairs
* 2 and 3, where that group is dumped. G2 starts at the polarity that G1 ends
* with, and G3 at the one G2 ends with, so a group change meets a reading of
* the same sign.
.param level = 25m
.param minus1 = {window0 + 7.5*tclk}
.param plus2  = {window0 + 26.5*tclk}
.param minus3 = {window0 + 45.5*tclk}
vdiff   diff    0       pwl(0 {level}  {minus1} {level}  {minus1 + 1n} {-level}
+                           {plus2} {-level}  {plus2 + 1n} {level}
+                           {minus3} {level}  {minus3 + 1n} {-level})
binp    inp_s   0       v = 0.9 + v(diff)
binn    inn_s   0       v = 0.9 - v(diff)
rinp    inp_s   inp     1k
rinn    inn_s   inn     1k

* The default tolerance gives tap errors within 0.01% of a run at 1e-5.
.option klu
* A 1 TOhm shunt on every node, because on the extracted array the
* trapezoidal rule once stopped with a time step of 1e-21 s in the gap. With
* 2 pF the shunt's time constant is 2 s, so a held sample moves by about 1e-7
* over its eight windows.
.option rshunt=1e12

.control
* XSPICE devices cut trtol to 1 unless told, so the analog default of 7 is set.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(sample) v(outp) v(outn) v(xdut.rdp) v(xdut.rdn)
tran 1n 1.82u
rusage time
wrdata groups.txt v(sample) v(outp) v(outn) v(xdut.rdp) v(xdut.rdn)
.endc
.end
