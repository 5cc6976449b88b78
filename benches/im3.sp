* im3.sp -- third-order intermodulation of 0.5 and 0.75 MHz tones
.include fixture.sp
.include ../rtl/rhitap_sequencer_cosim.spice

* ----------------------------------------------------------------------------
* Normal mode
* ----------------------------------------------------------------------------
vten    ten_s   0       0
vsel1   sel1_s  0       0
vsel0   sel0_s  0       0

* ----------------------------------------------------------------------------
* Two tones, 25 mV peak differential each, through 1 kOhm a side
* ----------------------------------------------------------------------------
.param amplitude = 25m
vinp1   inp_s   inp_t   sin(0.9 {amplitude/2} 0.5e6)
vinp2   inp_t   0       sin(0 {amplitude/2} 0.75e6)
vinn1   inn_s   inn_t   sin(0.9 {-amplitude/2} 0.5e6)
vinn2   inn_t   0       sin(0 {-amplitude/2} 0.75e6)
rinp    inp_s   inp     1k
rinn    inn_s   inn     1k

* The third-order products sit near -70 dBc, about 30 uV, so the tolerance
* is tightened as in the alias bench. chgtol brings the charge floor of the
* truncation error back to where the default reltol puts it.
.option reltol=1e-4
.option chgtol=1e-13
.option klu

.control
* XSPICE devices cut trtol to 1 unless told. With 14, chgtol and the 2.5 ns
* step cap below the figure moved by 0.10 dB at tt on 59% fewer time points.
set xtrtol=14
set wr_singlescale
set wr_vecnames
save v(sample) v(outp) v(outn) v(xdut.rdp) v(xdut.rdn)
tran 2.5n 4.32u
rusage time
wrdata tones.txt v(sample) v(outp) v(outn) v(xdut.rdp) v(xdut.rdn)
.endc
.end
