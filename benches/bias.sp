* bias.sp -- bias block with twelve cells on its lines

.include ../ip/rhitap_gm_cell.spice

* ----------------------------------------------------------------------------
* Supplies and bench current
* ----------------------------------------------------------------------------
* The supply and IBIAS ramp up together in 1 us, to show that the bias starts.
vdd     vdd     0       dc {vdd} pwl(0 0 1u {vdd})
vss     vss     0       0
vcells  vddc    vdd     0
ibias   vdd     ibias   dc 10u pwl(0 0 1u 10u)
vref    vref    0       0.9

* ----------------------------------------------------------------------------
* Bias with the buffer pins held at a swept level
* ----------------------------------------------------------------------------
.param vpin = 0.9
vbufp   ibufp   0       {vpin}
vbufn   ibufn   0       {vpin}
xbias   vdd vss ibias vbn vbp vbpc ibufp ibufn rhitap_bias

* ----------------------------------------------------------------------------
* Twelve cells and the cascode gate, outputs held at VREF
* ----------------------------------------------------------------------------
vcm     inp     0       0.9
vcm2    inn     0       0.9
voutp   outp    0       0.9
voutn   outn    0       0.9
xcas1   cas_s   vbp     vddc    vddc    sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcas2   vcas    vbpc    cas_s   vddc    sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcas3   vcas    vref    vss     sky130_fd_pr__res_high_po w=1 l=260
xc1     vddc vss inp inn outp outn vbn vbp vbpc vcas rhitap_gm_cell
xc2     vddc vss inp inn outp outn vbn vbp vbpc vcas rhitap_gm_cell
xc3     vddc vss inp inn outp outn vbn vbp vbpc vcas rhitap_gm_cell
xc4     vddc vss inp inn outp outn vbn vbp vbpc vcas rhitap_gm_cell
xc5     vddc vss inp inn outp outn vbn vbp vbpc vcas rhitap_gm_cell
xc6     vddc vss inp inn outp outn vbn vbp vbpc vcas rhitap_gm_cell
xc7     vddc vss inp inn outp outn vbn vbp vbpc vcas rhitap_gm_cell
xc8     vddc vss inp inn outp outn vbn vbp vbpc vcas rhitap_gm_cell
xc9     vddc vss inp inn outp outn vbn vbp vbpc vcas rhitap_gm_cell
xc10    vddc vss inp inn outp outn vbn vbp vbpc vcas rhitap_gm_cell
xc11    vddc vss inp inn outp outn vbn vbp vbpc vcas rhitap_gm_cell
xc12    vddc vss inp inn outp outn vbn vbp vbpc vcas rhitap_gm_cell

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Start-up from the supply ramp
* ----------------------------------------------------------------------------
tran 10n 6u
meas tran vbp_start find v(vbp) at=6u
meas tran vbn_start find v(vbn) at=6u
meas tran ibufp_start find i(vbufp) at=6u

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op
let vbn_v  = v(vbn)
let vbp_v  = v(vbp)
let vbpc_v = v(vbpc)
let vcas_v = v(vcas)
let load_vsd    = v(vdd) - v(xc1.pp)
let tail_vds    = v(xc1.sp)
let replica_vds = v(xbias.nref)
let sink_vds    = v(xbias.nbufp)
let cells_ua   = -i(vcells)*1e6 - 3.6
let bias_ua    = -i(vdd)*1e6 + i(vcells)*1e6 - 10
let ibufp_ua   = -i(vbufp)*1e6
let ibufn_ua   = -i(vbufn)*1e6
let err_vbp   = abs(tran1.vbp_start/vbp_v - 1)
let err_vbn   = abs(tran1.vbn_start/vbn_v - 1)
let err_ibuf  = abs(tran1.ibufp_start/i(vbufp) - 1)
let err_both  = (err_vbp + err_vbn + abs(err_vbp - err_vbn))/2
let startup_error_pct = 50*(err_both + err_ibuf + abs(err_both - err_ibuf))
let vdd_v = v(vdd)
print load_vsd tail_vds replica_vds sink_vds
print vbn_v vbp_v vbpc_v vcas_v cells_ua bias_ua ibufp_ua ibufn_ua startup_error_pct

* ----------------------------------------------------------------------------
* Buffer sink compliance, 0.4 V to VDD
* ----------------------------------------------------------------------------
let vdd_top = vdd_v - 1m
set vdd_top = "$&vdd_top"
dc vbufp 0.4 $&vdd_v 0.01
meas dc ibuf_low  find i(vbufp) at=0.4
meas dc ibuf_mid  find i(vbufp) at=0.9
meas dc ibuf_high find i(vbufp) at=$vdd_top
let err_low  = abs(ibuf_low/ibuf_mid - 1)
let err_high = abs(ibuf_high/ibuf_mid - 1)
let ibuf_compliance_pct = 50*(err_low + err_high + abs(err_low - err_high))
print ibuf_compliance_pct
.endc
.end
