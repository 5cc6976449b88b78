Rhitap buffer: readout settling, loop phase margin and gain over the pair common mode
* ----------------------------------------------------------------------------
* buffer.sp -- read buffer settling, stability and gain
* ----------------------------------------------------------------------------

.include ../ip/rhitap_bias.spice
.include ../ip/rhitap_array.spice
.include ../ip/rhitap_buffer.spice

* The pair sits at 0.75, 0.9 or 1.05 V, the edges of the output_cm row and its
* middle, and swings 134 mV a side. That is the largest output of any bench:
* the two 25 mV IM3 tones peak at 50 mV differential, and the greatest gain
* of the gain bench (14.54 dB at ff_hot and -20 C) makes that 267 mV.
.param vref     = 0.9
.param swing    = 134m
.param level_lo = {vref - 0.15}
.param level_hi = {vref + 0.15}

* ---------------------------------------------------------------- supply ----
vdd       vdd    0      {vdd}
vsense    vdd    vddl   0                                           $ supply current of the loop buffer

* ------------------------------------------------------------ bias, well ----
* Each bias block is fed its own 10 uA from VDD and sinks two buffer currents.
vwell     well   0      0.9                                         $ read-gate wells
ifeed_1   vdd    ibias1 10u
ifeed_2   vdd    ibias2 10u
ifeed_3   vdd    ibias3 10u
ifeed_4   vdd    ibias4 10u
ifeed_5   vdd    ibias5 10u
xbias_1   vdd    0      ibias1 vbn1 vbp1 vbpc1 ibp_lo  ibn_lo  rhitap_bias
xbias_2   vdd    0      ibias2 vbn2 vbp2 vbpc2 ibp_mid ibn_mid rhitap_bias
xbias_3   vdd    0      ibias3 vbn3 vbp3 vbpc3 ibp_hi  ibn_hi  rhitap_bias
xbias_4   vdd    0      ibias4 vbn4 vbp4 vbpc4 ibl     iblo    rhitap_bias
xbias_5   vdd    0      ibias5 vbn5 vbp5 vbpc5 ibhi    vdd     rhitap_bias

* ----------------------------------------------------------- read phases ----
* Pair A is read first and leaves its level on the read bus. Pair B is then
* read against it, a rising step on the P side and a falling one on the N
* side. As the driver makes them at tt, A opens inside the dump pulse, 1.4 ns
* after the clock edge at 99.5 ns, and B closes at the end of the wide pulse,
* 2.1 ns after it.
vread_a   rda0   0      pwl(0 0     5n 0     5.3n {vdd} 100.9n {vdd} 101.2n 0)
vread_ab  rdab0  0      pwl(0 {vdd} 5n {vdd} 5.3n 0     100.9n 0     101.2n {vdd})
vread_b   rdb0   0      pwl(0 0     101.6n 0     101.9n {vdd})
vread_bb  rdbb0  0      pwl(0 {vdd} 101.6n {vdd} 101.9n 0)
rread_a   rda0   rda    500                                         $ driver output resistance
rread_ab  rdab0  rdab   500
rread_b   rdb0   rdb    500
rread_bb  rdbb0  rdbb   500

* ------------------------------------------------------------- read side ----
* Two pairs of the array's 2.13 pF, their read gates, the bus, one buffer and
* the ADC's 1 pF.
.subckt read_side vdd vss ib well rda rdab rdb rdbb sample sample_b pa pb bus out adc
xpair_a   pa     vss    sky130_fd_pr__cap_mim_m3_1 w=32.5 l=32.5
xpair_b   pb     vss    sky130_fd_pr__cap_mim_m3_1 w=32.5 l=32.5
xgate_a   pa     bus    rda    rdab  well  rhitap_switch
xgate_b   pb     bus    rdb    rdbb  well  rhitap_switch
cbus      bus    vss    50f                                         $ estimated wire load, bus and four idle read gates
xbuf      vdd    vss    bus    out   out   ib    rhitap_buffer
cout      out    vss    15f                                         $ estimated wire load, route to the ADC pin
xtrack    out    adc    sample sample_b vdd vss adc_switch
xadc      adc    vss    sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
.ends read_side

* sampling switch of the ADC
.subckt adc_switch a b on onb vdd vss
xn  a  on   b  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp  a  onb  b  vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
.ends adc_switch

* P side rises and N side falls at each level
xp_lo   vdd 0 ibp_lo  well rda rdab rdb rdbb sample sample_b pap_lo  pbp_lo  rdp_lo  outp_lo  adcp_lo  read_side
xn_lo   vdd 0 ibn_lo  well rda rdab rdb rdbb sample sample_b pan_lo  pbn_lo  rdn_lo  outn_lo  adcn_lo  read_side
xp_mid  vdd 0 ibp_mid well rda rdab rdb rdbb sample sample_b pap_mid pbp_mid rdp_mid outp_mid adcp_mid read_side
xn_mid  vdd 0 ibn_mid well rda rdab rdb rdbb sample sample_b pan_mid pbn_mid rdn_mid outn_mid adcn_mid read_side
xp_hi   vdd 0 ibp_hi  well rda rdab rdb rdbb sample sample_b pap_hi  pbp_hi  rdp_hi  outp_hi  adcp_hi  read_side
xn_hi   vdd 0 ibn_hi  well rda rdab rdb rdbb sample sample_b pan_hi  pbn_hi  rdn_hi  outn_hi  adcn_hi  read_side

.ic v(pap_lo)={level_lo - swing}  v(pbp_lo)={level_lo + swing}  v(rdp_lo)={level_lo - swing}
.ic v(pan_lo)={level_lo + swing}  v(pbn_lo)={level_lo - swing}  v(rdn_lo)={level_lo + swing}
.ic v(pap_mid)={vref - swing}     v(pbp_mid)={vref + swing}     v(rdp_mid)={vref - swing}
.ic v(pan_mid)={vref + swing}     v(pbn_mid)={vref - swing}     v(rdn_mid)={vref + swing}
.ic v(pap_hi)={level_hi - swing}  v(pbp_hi)={level_hi + swing}  v(rdp_hi)={level_hi - swing}
.ic v(pan_hi)={level_hi + swing}  v(pbn_hi)={level_hi - swing}  v(rdn_hi)={level_hi + swing}

* ------------------------------------------------------------------ ADC ----
* The ADC's capacitor tracks the output while SAMPLE is high and holds it
* while it is low. SAMPLE falls at the falling clock edge of the last read
* window of pair A, half a window before the edge at 99.5 ns, and rises 0.9 ns
* before B is read. The ADC samples B at the next fall, 2.5 windows after the
* edge at 99.5 ns.
.param t_edge   = 99.5n
.param t_gate   = 101.6n
.param t_hold   = {t_edge - 0.5/36e6}
.param t_track  = {t_gate - 0.9n}
.param t_sample = {t_edge + 2.5/36e6}
.csparam adc_sample = {t_sample}
vsample   sample   0    pwl(0 {vdd} {t_hold} {vdd} {t_hold + 0.1n} 0 {t_track} 0 {t_track + 0.1n} {vdd})
vsample_b sample_b 0    pwl(0 0 {t_hold} 0 {t_hold + 0.1n} {vdd} {t_track} {vdd} {t_track + 0.1n} 0)

* ------------------------------------------------------------- loop gain ----
* One buffer for each pair level, its read gate closed and its loop broken
* between FORCE and OUT. The 10 MOhm gives the held pair a DC level and is
* open at the loop's frequencies.
.subckt loop_stage vdd vss ib well level=0.9
vlevel    src    vss    {level} ac 0
rhold     src    pair   10meg
xpair     pair   vss    sky130_fd_pr__cap_mim_m3_1 w=32.5 l=32.5
xgate     pair   bus    vdd    vss   well rhitap_switch
cbus      bus    vss    50f                                         $ estimated wire load, bus and four idle read gates
xbuf      vdd    vss    bus    out   force ib  rhitap_buffer
xadc      out    vss    sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
vprobe    out    force  dc 0 ac 0
iinject   vss    out    dc 0 ac 0
.ends loop_stage

xloop     vddl   0      ibl    well loop_stage level={vref}
xloop_lo  vdd    0      iblo   well loop_stage level={level_lo}
xloop_hi  vdd    0      ibhi   well loop_stage level={level_hi}

.control
set num_threads=1

* -------------------------------------------------------------- settling ----
* The sink's headroom is read on its lowest output, the P side before the
* step and the N side after it.
save all
foreach level lo mid hi
  save @m.xp_{$level}.xbuf.xsink.msky130_fd_pr__nfet_01v8[vds] @m.xp_{$level}.xbuf.xsink.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xn_{$level}.xbuf.xsink.msky130_fd_pr__nfet_01v8[vds] @m.xn_{$level}.xbuf.xsink.msky130_fd_pr__nfet_01v8[vdsat]
end
tran 20p 300n
set wr_singlescale
set wr_vecnames
wrdata step.txt v(adcp_lo) v(adcn_lo) v(adcp_mid) v(adcn_mid) v(adcp_hi) v(adcn_hi)
let t_read = 101.75n
let time_available_ns = (adc_sample - t_read) / 1n
print time_available_ns

foreach level lo mid hi
  meas tran start_p_$level find v(adcp_$level) at=101.6n
  meas tran final_p_$level find v(adcp_$level) at=299n
  meas tran start_n_$level find v(adcn_$level) at=101.6n
  meas tran final_n_$level find v(adcn_$level) at=299n
  let error_p_$level = abs(v(adcp_$level) - final_p_$level) / (0.005 * abs(final_p_$level - start_p_$level))
  let error_n_$level = abs(v(adcn_$level) - final_n_$level) / (0.005 * abs(final_n_$level - start_n_$level))
  meas tran edge_p_$level when error_p_$level=1 cross=last
  meas tran edge_n_$level when error_n_$level=1 cross=last
  let settle_rise_{$level}_ns = (edge_p_$level - t_read) / 1n
  let settle_fall_{$level}_ns = (edge_n_$level - t_read) / 1n
  let settle_{$level}_ns      = (settle_rise_{$level}_ns + settle_fall_{$level}_ns + abs(settle_rise_{$level}_ns - settle_fall_{$level}_ns)) / 2
  let step_rise_{$level}_v    = final_p_$level - start_p_$level
  let step_fall_{$level}_v    = final_n_$level - start_n_$level

  let headroom_p_$level = @m.xp_{$level}.xbuf.xsink.msky130_fd_pr__nfet_01v8[vds] - @m.xp_{$level}.xbuf.xsink.msky130_fd_pr__nfet_01v8[vdsat]
  let headroom_n_$level = @m.xn_{$level}.xbuf.xsink.msky130_fd_pr__nfet_01v8[vds] - @m.xn_{$level}.xbuf.xsink.msky130_fd_pr__nfet_01v8[vdsat]
  meas tran low_p_$level find headroom_p_$level at=100.7n
  meas tran low_n_$level find headroom_n_$level at=299n
  let sink_margin_{$level}_mv = 1e3 * (low_p_$level + low_n_$level - abs(low_p_$level - low_n_$level)) / 2
  meas tran out_p_$level find v(outp_$level) at=100.7n
  meas tran out_n_$level find v(outn_$level) at=299n
  let out_low_{$level}_v = (out_p_$level + out_n_$level - abs(out_p_$level - out_n_$level)) / 2
  print settle_rise_{$level}_ns settle_fall_{$level}_ns step_rise_{$level}_v step_fall_{$level}_v sink_margin_{$level}_mv out_low_{$level}_v
end

* An output that does not move would pass at once, so settling is printed
* only for a real step in each direction at every level.
let rise_least = (step_rise_lo_v + step_rise_mid_v - abs(step_rise_lo_v - step_rise_mid_v)) / 2
let rise_least = (rise_least + step_rise_hi_v - abs(rise_least - step_rise_hi_v)) / 2
let fall_least = (step_fall_lo_v + step_fall_mid_v + abs(step_fall_lo_v - step_fall_mid_v)) / 2
let fall_least = (fall_least + step_fall_hi_v + abs(fall_least - step_fall_hi_v)) / 2
if rise_least > 0.1 & fall_least < -0.1
  let settle_low_mid = (settle_lo_ns + settle_mid_ns + abs(settle_lo_ns - settle_mid_ns)) / 2
  let settle_ns      = (settle_low_mid + settle_hi_ns + abs(settle_low_mid - settle_hi_ns)) / 2
  print settle_lo_ns settle_mid_ns settle_hi_ns settle_ns
else
  echo "output steps below 0.1 V, settle_ns not measured"
end
let margin_low_mid = (sink_margin_lo_mv + sink_margin_mid_mv - abs(sink_margin_lo_mv - sink_margin_mid_mv)) / 2
let sink_margin_mv = (margin_low_mid + sink_margin_hi_mv - abs(margin_low_mid - sink_margin_hi_mv)) / 2
print sink_margin_mv

* ------------------------------------------------------- operating point ----
op
let adc_cm_lo_v  = v(xloop_lo.out)
let adc_cm_mid_v = v(xloop.out)
let adc_cm_hi_v  = v(xloop_hi.out)
let supply_ua    = i(vsense) / 1u
print adc_cm_lo_v adc_cm_mid_v adc_cm_hi_v supply_ua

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
alter @v.xloop_lo.vlevel[acmag]  = 1
alter @v.xloop_hi.vlevel[acmag]  = 1
ac lin 1 0.5meg 0.5meg
let gain_lo     = mag(v(xloop_lo.out) / v(xloop_lo.bus))
let buffer_gain = mag(v(xloop.out) / v(xloop.bus))
let gain_hi     = mag(v(xloop_hi.out) / v(xloop_hi.bus))
print gain_lo buffer_gain gain_hi
rusage time
.endc

.end
