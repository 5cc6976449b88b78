* gm_cell.sp -- one transconductor cell with its bias, outputs held at VREF

.include ../ip/rhitap_gm_cell.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vss     vss     0       0
ibias   vdd     ibias   10u
vbufp   ibufp   0       0.9
vbufn   ibufn   0       0.9
xbias   vdd vss ibias vbn vbp vbpc ibufp ibufn rhitap_bias

* ----------------------------------------------------------------------------
* Input, 1 kOhm a side
* ----------------------------------------------------------------------------
* The first tone drives vdiff, the second vtone, both 25 mV peak differential.
.param tone_a = 0.5e6 tone_b = 0.6e6 level = 25m
vcm     cm      0       0.9
vdiff   dm      0       dc 0 sin(0 {level} {tone_a})
vtone   dt      0       dc 0 sin(0 {level} {tone_b})
einp    inp_s   cm      vol = '0.5*(v(dm) + v(dt))'
einn    inn_s   cm      vol = '-0.5*(v(dm) + v(dt))'
rinp    inp_s   inp     1k
rinn    inn_s   inn     1k

* ----------------------------------------------------------------------------
* Cell, outputs held at VREF by the capacitor pair
* ----------------------------------------------------------------------------
.param vout = 0.9
voutp   outp    0       dc {vout} ac 1
voutn   outn    0       dc {vout}
xdut    vdd vss inp inn outp outn vbn vbp vbpc vcas rhitap_gm_cell

* ----------------------------------------------------------------------------
* Cascode gate, made as in the array
* ----------------------------------------------------------------------------
vref    vref    0       0.9
xcas1   cas_s   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcas2   vcas    vbpc    cas_s   vdd     sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcas3   vcas    vref    vss     sky130_fd_pr__res_high_po w=1 l=260

* Matching resistor to read R at the corner
vrtest  rt      0       0.1
xrtest  rt      0       vss     sky130_fd_pr__res_high_po w=1 l=162

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating point, degeneration and load against tail
* ----------------------------------------------------------------------------
save all @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xm5.msky130_fd_pr__nfet_01v8[vdsat]
op
let gm_device  = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let r_degen    = 0.1/abs(i(vrtest))
let gm_r_half  = gm_device*r_degen/2
let load_tail_pct = 100*(i(voutp) + i(voutn))/2/3.6e-6
let source_v   = v(xdut.sp)
let input_vds  = v(xdut.dp) - v(xdut.sp)
let vcas_v     = v(vcas)
print gm_r_half load_tail_pct source_v input_vds vcas_v

* tail drain against its saturation voltage
let tail_vds    = v(xdut.sp) - v(xdut.tp)
let tail_vdsat  = @m.xdut.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin = tail_vds - tail_vdsat
print tail_vds tail_vdsat tail_margin
let r_degen_kohm = r_degen/1e3
print r_degen_kohm

* ----------------------------------------------------------------------------
* Transconductance
* ----------------------------------------------------------------------------
dc vdiff -10m 10m 1m
let iod = i(voutp) - i(voutn)
let gm_slope = deriv(iod)
meas dc gm_s find gm_slope at=0
let gm_us = gm_s*1e6
print gm_us

* ----------------------------------------------------------------------------
* Output resistance a side
* ----------------------------------------------------------------------------
dc voutp 0.6 1.2 0.01
let rout = -1/deriv(i(voutp))
meas dc rout_mid find rout at=0.9
meas dc rout_low find rout at=0.65
meas dc rout_high find rout at=1.15
let rout_mohm      = rout_mid/1e6
let rout_low_mohm  = rout_low/1e6
let rout_high_mohm = rout_high/1e6
print rout_mohm rout_low_mohm rout_high_mohm

* ----------------------------------------------------------------------------
* Output capacitance a side
* ----------------------------------------------------------------------------
ac lin 1 10meg 10meg
let cout_ff = -imag(i(voutp))/(2*pi*10e6)*1e15
print cout_ff

* ----------------------------------------------------------------------------
* Two-tone intermodulation
* ----------------------------------------------------------------------------
* 2048 samples of 10 us in all, so 0.4, 0.5, 0.6 and 0.7 MHz fall on bins 4 to 7
set specwindow=none
tran 4.8828125n 11.9951171875u 2u
linearize
let iod = i(voutp) - i(voutn)
fft iod
let tone  = mag(iod[5])
let lower = mag(iod[4])
let upper = mag(iod[7])
let im3_dbc = db((lower + upper + abs(lower - upper))/2/tone)
print im3_dbc
.endc
.end
