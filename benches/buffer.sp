Rhitap buffer: readout settling, loop phase margin and gain
* ----------------------------------------------------------------------------
* buffer.sp -- read buffer settling, stability and gain
* ----------------------------------------------------------------------------

.include ../ip/rhitap_bias.spice
.include ../ip/rhitap_array.spice
.include ../ip/rhitap_buffer.spice

.param vref  = 0.9
.param vlow  = 0.775
.param vhigh = 1.025

* ---------------------------------------------------------------- supply ----
vdd       vdd    0      {vdd}
vsense    vdd    vddl   0                                           $ supply current of the loop buffer

* ------------------------------------------------------------ bias, well ----
* Each bias block is fed its own 10 uA from VDD and sinks two buffer currents.
vwell     well   0      0.9                                         $ read-gate wells
ifeed_1   vdd    ibias1 10u
ifeed_2   vdd    ibias2 10u
ifeed_3   vdd    ibias3 10u
xbias_1   vdd    0      ibias1 vbn1 vbp1 vbpc1 ibp  ibn  rhitap_bias
xbias_2   vdd    0      ibias2 vbn2 vbp2 vbpc2 ibl  iblo rhitap_bias
xbias_3   vdd    0      ibias3 vbn3 vbp3 vbpc3 ibhi vdd  rhitap_bias

* ----------------------------------------------------------- read phases ----
* Pair A is read first and leaves its level on the read bus. Pair B is then
* read against it, a rising step on the P side and a falling one on the N
* side. The read gates change 1.3 ns after the clock edge at 99.5 ns, where
* the driver's gap ends at tt, and B closes 0.5 ns after A opens.
vread_a   rda0   0      pwl(0 0     5n 0     5.3n {vdd} 100n {vdd} 100.3n 0)
vread_ab  rdab0  0      pwl(0 {vdd} 5n {vdd} 5.3n 0     100n 0     100.3n {vdd})
vread_b   rdb0   0      pwl(0 0     100.8n 0     101.1n {vdd})
vread_bb  rdbb0  0      pwl(0 {vdd} 100.8n {vdd} 101.1n 0)
rread_a   rda0   rda    500                                         $ driver output resistance
rread_ab  rdab0  rdab   500
rread_b   rdb0   rdb    500
rread_bb  rdbb0  rdbb   500

* ---------------------------------------------------------------- P side ----
xpair_pa  pap    0      sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xpair_pb  pbp    0      sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xgate_pa  pap    rdp    rda    rdab  well  rhitap_switch
xgate_pb  pbp    rdp    rdb    rdbb  well  rhitap_switch
cbus_p    rdp    0      50f                                         $ estimated wire load, bus and four idle read gates
xbuf_p    vdd    0      rdp    outp  outp ibp  rhitap_buffer
cout_p    outp   0      15f                                         $ estimated wire load, route to the ADC pin
xtrack_p  outp   adcp   sample sample_b vdd 0 adc_switch
xadc_p    adcp   0      sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* ---------------------------------------------------------------- N side ----
xpair_na  pan    0      sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xpair_nb  pbn    0      sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xgate_na  pan    rdn    rda    rdab  well  rhitap_switch
xgate_nb  pbn    rdn    rdb    rdbb  well  rhitap_switch
cbus_n    rdn    0      50f                                         $ estimated wire load, bus and four idle read gates
xbuf_n    vdd    0      rdn    outn  outn ibn  rhitap_buffer
cout_n    outn   0      15f                                         $ estimated wire load, route to the ADC pin
xtrack_n  outn   adcn   sample sample_b vdd 0 adc_switch
xadc_n    adcn   0      sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* ------------------------------------------------------------------ ADC ----
* The ADC's capacitor tracks the output while SAMPLE is high and holds it
* while it is low. SAMPLE falls at the falling clock edge of the last read
* window of pair A, 13.9 ns before the read gates change, and rises 0.9 ns
* before B is read, as the driver makes it. The ADC samples B at the next
* fall, 2.5 windows after the edge at 99.5 ns.
.param t_edge   = 99.5n
.param t_gate   = 100.8n
.param t_hold   = {t_edge - 0.5/36e6}
.param t_track  = {t_gate - 0.9n}
.param t_sample = {t_edge + 2.5/36e6}
.csparam adc_sample = {t_sample}
vsample   sample   0    pwl(0 {vdd} {t_hold} {vdd} {t_hold + 0.1n} 0 {t_track} 0 {t_track + 0.1n} {vdd})
vsample_b sample_b 0    pwl(0 0 {t_hold} 0 {t_hold + 0.1n} {vdd} {t_track} {vdd} {t_track + 0.1n} 0)

* sampling switch of the ADC
.subckt adc_switch a b on onb vdd vss
xn  a  on   b  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp  a  onb  b  vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
.ends adc_switch

.ic v(pap)={vlow} v(pbp)={vhigh} v(rdp)={vlow} v(pan)={vhigh} v(pbn)={vlow} v(rdn)={vhigh}

* ------------------------------------------------------------- loop gain ----
* One buffer for each pair level, its read gate closed and its loop broken
* between FORCE and OUT. The 10 MOhm gives the held pair a DC level and is
* open at the loop's frequencies.
.subckt loop_stage vdd vss ib well level=0.9
vlevel    src    vss    {level} ac 0
rhold     src    pair   10meg
xpair     pair   vss    sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xgate     pair   bus    vdd    vss   well rhitap_switch
cbus      bus    vss    50f                                         $ estimated wire load, bus and four idle read gates
xbuf      vdd    vss    bus    out   force ib  rhitap_buffer
xadc      out    vss    sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
vprobe    out    force  dc 0 ac 0
iinject   vss    out    dc 0 ac 0
.ends loop_stage

xloop     vddl   0      ibl    well loop_stage level={vref}
xloop_lo  vdd    0      iblo   well loop_stage level={vref-0.15}
xloop_hi  vdd    0      ibhi   well loop_stage level={vref+0.15}

.control
set num_threads=1

* -------------------------------------------------------------- settling ----
tran 20p 300n
set wr_singlescale
set wr_vecnames
wrdata step.txt v(adcp) v(adcn) v(rdp) v(rdn)
let t_read = 100.95n
meas tran start_p find v(adcp) at=100.8n
meas tran final_p find v(adcp) at=299n
meas tran start_n find v(adcn) at=100.8n
meas tran final_n find v(adcn) at=299n
let error_p = abs(v(adcp) - final_p)
let error_n = abs(v(adcn) - final_n)
let band_p  = 0.005 * abs(final_p - start_p)
let band_n  = 0.005 * abs(final_n - start_n)
meas tran edge_p when error_p=$&band_p cross=last
meas tran edge_n when error_n=$&band_n cross=last
let settle_rise_ns = (edge_p - t_read) / 1n
let settle_fall_ns = (edge_n - t_read) / 1n
let settle_ns      = (settle_rise_ns + settle_fall_ns + abs(settle_rise_ns - settle_fall_ns)) / 2
let step_rise_v    = final_p - start_p
let step_fall_v    = final_n - start_n
let time_available_ns = (adc_sample - t_read) / 1n
print settle_rise_ns settle_fall_ns step_rise_v step_fall_v time_available_ns

* An output that does not move would pass at once, so settle_ns is printed
* only for a real step in each direction.
if step_rise_v > 0.1 & step_fall_v < -0.1
  print settle_ns
else
  echo "output steps below 0.1 V, settle_ns not measured"
end

* ------------------------------------------------------- operating point ----
op
let adc_cm_v    = v(xloop.out)
let adc_cm_lo_v = v(xloop_lo.out)
let adc_cm_hi_v = v(xloop_hi.out)
let supply_ua   = i(vsense) / 1u
print adc_cm_v adc_cm_lo_v adc_cm_hi_v supply_ua

* ------------------------------------------------------------- loop gain ----
* Tian's method: a voltage run and a current run at the same break. The three
* loop buffers share only ideal sources, so they are injected together.
alter @v.xloop.vprobe[acmag]    = 1
alter @v.xloop_lo.vprobe[acmag] = 1
alter @v.xloop_hi.vprobe[acmag] = 1
ac dec 40 10k 5g
let tv_mid = -v(xloop.force) / v(xloop.out)
let tv_lo  = -v(xloop_lo.force) / v(xloop_lo.out)
let tv_hi  = -v(xloop_hi.force) / v(xloop_hi.out)
set voltage_run = $curplot

alter @v.xloop.vprobe[acmag]    = 0
alter @v.xloop_lo.vprobe[acmag] = 0
alter @v.xloop_hi.vprobe[acmag] = 0
alter @i.xloop.iinject[acmag]    = 1
alter @i.xloop_lo.iinject[acmag] = 1
alter @i.xloop_hi.iinject[acmag] = 1
ac dec 40 10k 5g
let return_mid = -i(v.xloop.vprobe)
let return_lo  = -i(v.xloop_lo.vprobe)
let return_hi  = -i(v.xloop_hi.vprobe)
let ti_mid = -return_mid / (1 + return_mid)
let ti_lo  = -return_lo / (1 + return_lo)
let ti_hi  = -return_hi / (1 + return_hi)
let tvm = {$voltage_run}.tv_mid
let tvl = {$voltage_run}.tv_lo
let tvh = {$voltage_run}.tv_hi
let loop_mid = (tvm * ti_mid - 1) / (tvm + ti_mid + 2)
let loop_lo  = (tvl * ti_lo - 1) / (tvl + ti_lo + 2)
let loop_hi  = (tvh * ti_hi - 1) / (tvh + ti_hi + 2)
let db_mid = db(loop_mid)
let db_lo  = db(loop_lo)
let db_hi  = db(loop_hi)
let phase_mid = 180 / pi * cph(loop_mid)
let phase_lo  = 180 / pi * cph(loop_lo)
let phase_hi  = 180 / pi * cph(loop_hi)
meas ac unity_mid when db_mid=0 fall=1
meas ac unity_lo  when db_lo=0 fall=1
meas ac unity_hi  when db_hi=0 fall=1
meas ac cross_mid find phase_mid at=unity_mid
meas ac cross_lo  find phase_lo at=unity_lo
meas ac cross_hi  find phase_hi at=unity_hi
let margin_mid = 180 + cross_mid
let margin_lo  = 180 + cross_lo
let margin_hi  = 180 + cross_hi
let margin_low       = (margin_mid + margin_lo - abs(margin_mid - margin_lo)) / 2
let phase_margin_deg = (margin_low + margin_hi - abs(margin_low - margin_hi)) / 2
let loop_dc_db = db_mid[0]
let unity_mhz  = unity_mid / 1meg
print margin_lo margin_mid margin_hi phase_margin_deg loop_dc_db unity_mhz

* ------------------------------------------------------------------ gain ----
alter @i.xloop.iinject[acmag]    = 0
alter @i.xloop_lo.iinject[acmag] = 0
alter @i.xloop_hi.iinject[acmag] = 0
alter @v.xloop.vlevel[acmag]     = 1
ac lin 1 0.5meg 0.5meg
let buffer_gain = mag(v(xloop.out) / v(xloop.bus))
print buffer_gain
.endc

.end
