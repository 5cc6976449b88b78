* gain.sp -- conversion gain at 0.5 MHz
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
.param fin = 0.5e6 amplitude = 25m
vinp    inp_s   0       sin(0.9 {amplitude/2} {fin})
vinn    inn_s   0       sin(0.9 {-amplitude/2} {fin})
rinp    inp_s   inp     1k
rinn    inn_s   inn     1k

.option klu

.control
* XSPICE devices cut trtol to 1 unless told. 14 with the 2.5 ns step cap
* below moved the gain by 0.007 dB at tt and took 28% of the time points off.
set xtrtol=14
set wr_singlescale
set wr_vecnames
save v(sample) v(outp) v(outn) v(xdut.rdp) v(xdut.rdn) v(inp_s) v(inn_s)
tran 2.5n 2.32u
rusage time
wrdata passband.txt v(sample) v(outp) v(outn) v(xdut.rdp) v(xdut.rdn) v(inp_s) v(inn_s)
.endc
.end
