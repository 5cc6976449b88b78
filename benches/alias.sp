* alias.sp -- rejection of the 11.5 MHz band that folds onto 0.5 MHz
.include fixture.sp
.include ../rtl/rhitap_sequencer_cosim.spice

* ----------------------------------------------------------------------------
* Normal mode
* ----------------------------------------------------------------------------
vten    ten_s   0       0
vsel1   sel1_s  0       0
vsel0   sel0_s  0       0

* ----------------------------------------------------------------------------
* Input, 25 mV peak differential through 1 kOhm a side
* ----------------------------------------------------------------------------
* The 0.5 MHz run is followed on the same powered circuit by the 11.5 MHz
* run, because the sequencer's logic simulation can't be restarted inside one
* ngspice process. The change falls after the last window of sample 25, and
* samples 26 to 29 are discarded, so no sample of either run sees the other.
.param amplitude = 25m
.param change    = {window0 + 74*tclk}
binp    inp_s   0       v = 0.9 + amplitude/2*sin(2*pi*(time < change ? 0.5e6*time : 11.5e6*(time - change)))
binn    inn_s   0       v = 0.9 - amplitude/2*sin(2*pi*(time < change ? 0.5e6*time : 11.5e6*(time - change)))
rinp    inp_s   inp     1k
rinn    inn_s   inn     1k

* The alias output is about 0.25 mV on 0.9 V nodes. The default tolerance
* reads 1.4 dB low at tt, and 1e-4 agrees with 1e-5 within 0.02 dB. chgtol
* brings the charge floor of the truncation error back to where the default
* reltol puts it, which took 40% off the run at tt for 0.02 dB.
.option reltol=1e-4
.option chgtol=1e-13
.option klu

.control
* XSPICE devices cut trtol to 1 unless told. At 14, twice the analog
* default, the figure moved by 0.006 dB at tt and the run took 17% less.
set xtrtol=14
set wr_singlescale
set wr_vecnames
save v(sample) v(outp) v(outn) v(xdut.rdp) v(xdut.rdn)
* A 2.5 ns step cap, which the gap's edges undercut, and not the print
* step of 1 ns
tran 2.5n 4.66u
rusage time
wrdata runs.txt v(sample) v(outp) v(outn) v(xdut.rdp) v(xdut.rdn)
.endc
.end
