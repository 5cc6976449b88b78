rhitap_driver under the kit-cell sequencer: gap, break-before-make and delays
* ----------------------------------------------------------------------------
* driver_cells.sp -- driver block with the synthesised sequencer
* ----------------------------------------------------------------------------
.include ../ip/rhitap_driver.spice
.include ../build/synth/rhitap_sequencer_cells.spice
.include driver_fixture.sp

.end
