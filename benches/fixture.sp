* fixture.sp -- whole-circuit fixture of the Rhitap benches
* ----------------------------------------------------------------------------
* Included by the whole-circuit decks, which add the sequencer view, the input
* and test-control sources (ten_s, sel1_s, sel0_s) and the analysis.

.include ../ip/rhitap.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param fclk    = 36e6
.param tclk    = {1/fclk}
.param tedge   = 100p
.param tfirst  = 5n
* RST_N rises with a rising CLK edge, half a window from the sequencer's edges
.param release = {tfirst + 3*tclk}
* Two falling edges of the reset synchroniser and one of the counter, then
* window 0 at the switches
.param window0 = {release + 3*tclk}

* ----------------------------------------------------------------------------
* Supplies, reference and bias
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vss     vss     0       0
vref    vref_s  0       0.9
rref    vref_s  vref    20
ibias   vdd     ibias   10u

* ----------------------------------------------------------------------------
* Clock, reset and test controls
* ----------------------------------------------------------------------------
vclk    clk_s   0       pulse(0 {vdd} {tfirst} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk    clk_s   clk     100
vrst    rst_s   0       pwl(0 0 {release} 0 {release + tedge} {vdd})
rrst    rst_s   rst_n   1k
rten    ten_s   test_en 1k
rsel1   sel1_s  test_sel1 1k
rsel0   sel0_s  test_sel0 1k

* ----------------------------------------------------------------------------
* Filter and ADC load
* ----------------------------------------------------------------------------
xdut    vdd vss inp inn outp outn vref ibias clk rst_n test_en test_sel1 test_sel0 sample rhitap
cadcp   outp    0       1p
cadcn   outn    0       1p
cstrobe sample  0       10f
