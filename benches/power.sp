* power.sp -- total power over one frame, sequencer as routed kit cells
.include fixture.sp
.include ../build/flow/rhitap_sequencer_routed.spice

* ----------------------------------------------------------------------------
* Normal mode
* ----------------------------------------------------------------------------
vten    ten_s   0       0
vsel1   sel1_s  0       0
vsel0   sel0_s  0       0

* ----------------------------------------------------------------------------
* Input, 25 mV peak differential at 0.5 MHz through 1 kOhm a side
* ----------------------------------------------------------------------------
vinp    inp_s   0       sin(0.9 12.5m 0.5e6)
vinn    inn_s   0       sin(0.9 -12.5m 0.5e6)
rinp    inp_s   inp     1k
rinn    inn_s   inn     1k

* ----------------------------------------------------------------------------
* One frame of 18 windows after the first frame
* ----------------------------------------------------------------------------
.param frame_start = {window0 + 18*tclk}
.param frame_stop  = {frame_start + 18*tclk}
.option klu
* analysis time in the log, for the simulation budget
.option acct
.tran 1n 1.2u
.meas tran supply_mw    avg par('-1e3*v(vdd)*i(vdd)')      from={frame_start} to={frame_stop}
.meas tran reference_mw avg par('-1e3*v(vref_s)*i(vref)')  from={frame_start} to={frame_stop}
.meas tran power_mw     param='supply_mw + max(reference_mw, 0)'
.end
