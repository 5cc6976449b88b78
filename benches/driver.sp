rhitap_driver under the d_cosim sequencer: gap, break-before-make and delays
* ----------------------------------------------------------------------------
* driver.sp -- driver block with the Icarus sequencer
* ----------------------------------------------------------------------------
.include ../ip/rhitap_driver.spice
.include ../rtl/rhitap_sequencer_cosim.spice
.include driver_fixture.sp

* clock pins of 24 sky130_fd_sc_hd flops, 1.79 fF each in the kit's Liberty
cclk_pins  clk  0 43f

.end
