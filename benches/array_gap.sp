Rhitap array gap: group nodes against VREF at the end of the driver's dump pulse
* ----------------------------------------------------------------------------
* array_gap.sp -- group nodes at the end of the dump pulse
* ----------------------------------------------------------------------------
.include ../ip/rhitap_bias.spice
.include ../ip/rhitap_array.spice
.include ../ip/rhitap_driver.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* The first rising edge loads every latch with the dump and clear phases.
* Window 0 starts at t0 and steers G1, G2 and G3 into pairs 0, 1 and 2, and
* window 1 into pairs 3, 4 and 5, so at t0 + tclk each node leaves a pair at
* its own level and is returned to VREF by the dump pulse alone.
.param tclk   = {1/36e6}
.param tedge  = 100p
.param tfirst = 2n
.param t0     = {tfirst + tclk}
.param level  = 150m
.csparam t_edge = {t0 + tclk}
.csparam t_stop = {t0 + tclk + 4n}
.csparam t_held = {t0 - 1n}
.csparam v_half = {0.5*vdd}
.csparam v_low  = {0.1*vdd}
.csparam v_high = {0.9*vdd}
.csparam v_start = {0.02*vdd}
.csparam v_rail  = {0.98*vdd}

* ----------------------------------------------------------------------------
* Supplies, reference, bias and input
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vss     vss     0       0
vref    vref_s  0       0.9
rref    vref_s  vref    20
ibias   vdd     ibias   10u
vbufp   ibufp   0       0.9
vbufn   ibufn   0       0.9
xbias   vdd vss ibias vbn vbp vbpc ibufp ibufn rhitap_bias
vinp    inp_s   0       {0.9 + level/2}
vinn    inn_s   0       {0.9 - level/2}
rinp    inp_s   inp     1k
rinn    inn_s   inn     1k

* read bus, loaded by the buffer inputs (estimated)
cbufp   rdp     0       15f
cbufn   rdn     0       15f
rleakp  rdp     vref    1g
rleakn  rdn     vref    1g

* ----------------------------------------------------------------------------
* Clock and phases
* ----------------------------------------------------------------------------
* The phases move at the falling CLK edge, as the sequencer presents them.
vclk    clk_s   0       pulse(0 {vdd} {tfirst} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk    clk_s   clk     100
vph_lr    lr     0 0
vph_s1_0  s1_0   0 pwl(0 0 {t0 - 0.5*tclk} 0 {t0 - 0.5*tclk + tedge} {vdd} {t0 + 0.5*tclk} {vdd} {t0 + 0.5*tclk + tedge} 0)
vph_s1_1  s1_1   0 0
vph_s1_2  s1_2   0 0
vph_s1_3  s1_3   0 pwl(0 0 {t0 + 0.5*tclk} 0 {t0 + 0.5*tclk + tedge} {vdd} {t0 + 1.5*tclk} {vdd} {t0 + 1.5*tclk + tedge} 0)
vph_s1_4  s1_4   0 0
vph_s1_5  s1_5   0 0
vph_s2_0  s2_0   0 0
vph_s2_1  s2_1   0 pwl(0 0 {t0 - 0.5*tclk} 0 {t0 - 0.5*tclk + tedge} {vdd} {t0 + 0.5*tclk} {vdd} {t0 + 0.5*tclk + tedge} 0)
vph_s2_2  s2_2   0 0
vph_s2_3  s2_3   0 0
vph_s2_4  s2_4   0 pwl(0 0 {t0 + 0.5*tclk} 0 {t0 + 0.5*tclk + tedge} {vdd} {t0 + 1.5*tclk} {vdd} {t0 + 1.5*tclk + tedge} 0)
vph_s2_5  s2_5   0 0
vph_s3_0  s3_0   0 0
vph_s3_1  s3_1   0 0
vph_s3_2  s3_2   0 pwl(0 0 {t0 - 0.5*tclk} 0 {t0 - 0.5*tclk + tedge} {vdd} {t0 + 0.5*tclk} {vdd} {t0 + 0.5*tclk + tedge} 0)
vph_s3_3  s3_3   0 0
vph_s3_4  s3_4   0 0
vph_s3_5  s3_5   0 pwl(0 0 {t0 + 0.5*tclk} 0 {t0 + 0.5*tclk + tedge} {vdd} {t0 + 1.5*tclk} {vdd} {t0 + 1.5*tclk + tedge} 0)
vph_d1    d1     0 pwl(0 {vdd} {t0 - 0.5*tclk} {vdd} {t0 - 0.5*tclk + tedge} 0 {t0 + 1.5*tclk} 0 {t0 + 1.5*tclk + tedge} {vdd})
vph_d2    d2     0 pwl(0 {vdd} {t0 - 0.5*tclk} {vdd} {t0 - 0.5*tclk + tedge} 0 {t0 + 1.5*tclk} 0 {t0 + 1.5*tclk + tedge} {vdd})
vph_d3    d3     0 pwl(0 {vdd} {t0 - 0.5*tclk} {vdd} {t0 - 0.5*tclk + tedge} 0 {t0 + 1.5*tclk} 0 {t0 + 1.5*tclk + tedge} {vdd})
vph_r0    r0     0 0
vph_r1    r1     0 0
vph_r2    r2     0 0
vph_r3    r3     0 0
vph_r4    r4     0 0
vph_r5    r5     0 0
vph_cl0   cl0    0 pwl(0 {vdd} {t0 - 0.5*tclk} {vdd} {t0 - 0.5*tclk + tedge} 0)
vph_cl1   cl1    0 pwl(0 {vdd} {t0 - 0.5*tclk} {vdd} {t0 - 0.5*tclk + tedge} 0)
vph_cl2   cl2    0 pwl(0 {vdd} {t0 - 0.5*tclk} {vdd} {t0 - 0.5*tclk + tedge} 0)
vph_cl3   cl3    0 pwl(0 {vdd} {t0 - 0.5*tclk} {vdd} {t0 - 0.5*tclk + tedge} 0)
vph_cl4   cl4    0 pwl(0 {vdd} {t0 - 0.5*tclk} {vdd} {t0 - 0.5*tclk + tedge} 0)
vph_cl5   cl5    0 pwl(0 {vdd} {t0 - 0.5*tclk} {vdd} {t0 - 0.5*tclk + tedge} 0)

* ----------------------------------------------------------------------------
* Driver and array
* ----------------------------------------------------------------------------
xdriver vdd vss clk
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5
+ s3_0 s3_1 s3_2 s3_3 s3_4 s3_5 d1 d2 d3 r0 r1 r2
+ r3 r4 r5 cl0 cl1 cl2 cl3 cl4 cl5 lr
+ en_s1_0 enb_s1_0 en_s1_1 enb_s1_1 en_s1_2 enb_s1_2
+ en_s1_3 enb_s1_3 en_s1_4 enb_s1_4 en_s1_5 enb_s1_5
+ en_s2_0 enb_s2_0 en_s2_1 enb_s2_1 en_s2_2 enb_s2_2
+ en_s2_3 enb_s2_3 en_s2_4 enb_s2_4 en_s2_5 enb_s2_5
+ en_s3_0 enb_s3_0 en_s3_1 enb_s3_1 en_s3_2 enb_s3_2
+ en_s3_3 enb_s3_3 en_s3_4 enb_s3_4 en_s3_5 enb_s3_5
+ en_d1 enb_d1 en_d2 enb_d2 en_d3 enb_d3
+ en_r0 enb_r0 en_r1 enb_r1 en_r2 enb_r2
+ en_r3 enb_r3 en_r4 enb_r4 en_r5 enb_r5
+ en_cl0 enb_cl0 en_cl1 enb_cl1 en_cl2 enb_cl2
+ en_cl3 enb_cl3 en_cl4 enb_cl4 en_cl5 enb_cl5
+ sample rhitap_driver

* estimated wire loads, driver to switch gates
cw_en_s1_0  en_s1_0  0 20f
cw_enb_s1_0 enb_s1_0 0 20f
cw_en_s1_1  en_s1_1  0 20f
cw_enb_s1_1 enb_s1_1 0 20f
cw_en_s1_2  en_s1_2  0 20f
cw_enb_s1_2 enb_s1_2 0 20f
cw_en_s1_3  en_s1_3  0 20f
cw_enb_s1_3 enb_s1_3 0 20f
cw_en_s1_4  en_s1_4  0 20f
cw_enb_s1_4 enb_s1_4 0 20f
cw_en_s1_5  en_s1_5  0 20f
cw_enb_s1_5 enb_s1_5 0 20f
cw_en_s2_0  en_s2_0  0 20f
cw_enb_s2_0 enb_s2_0 0 20f
cw_en_s2_1  en_s2_1  0 20f
cw_enb_s2_1 enb_s2_1 0 20f
cw_en_s2_2  en_s2_2  0 20f
cw_enb_s2_2 enb_s2_2 0 20f
cw_en_s2_3  en_s2_3  0 20f
cw_enb_s2_3 enb_s2_3 0 20f
cw_en_s2_4  en_s2_4  0 20f
cw_enb_s2_4 enb_s2_4 0 20f
cw_en_s2_5  en_s2_5  0 20f
cw_enb_s2_5 enb_s2_5 0 20f
cw_en_s3_0  en_s3_0  0 20f
cw_enb_s3_0 enb_s3_0 0 20f
cw_en_s3_1  en_s3_1  0 20f
cw_enb_s3_1 enb_s3_1 0 20f
cw_en_s3_2  en_s3_2  0 20f
cw_enb_s3_2 enb_s3_2 0 20f
cw_en_s3_3  en_s3_3  0 20f
cw_enb_s3_3 enb_s3_3 0 20f
cw_en_s3_4  en_s3_4  0 20f
cw_enb_s3_4 enb_s3_4 0 20f
cw_en_s3_5  en_s3_5  0 20f
cw_enb_s3_5 enb_s3_5 0 20f
cw_en_d1    en_d1    0 20f
cw_enb_d1   enb_d1   0 20f
cw_en_d2    en_d2    0 20f
cw_enb_d2   enb_d2   0 20f
cw_en_d3    en_d3    0 20f
cw_enb_d3   enb_d3   0 20f
cw_en_r0    en_r0    0 20f
cw_enb_r0   enb_r0   0 20f
cw_en_r1    en_r1    0 20f
cw_enb_r1   enb_r1   0 20f
cw_en_r2    en_r2    0 20f
cw_enb_r2   enb_r2   0 20f
cw_en_r3    en_r3    0 20f
cw_enb_r3   enb_r3   0 20f
cw_en_r4    en_r4    0 20f
cw_enb_r4   enb_r4   0 20f
cw_en_r5    en_r5    0 20f
cw_enb_r5   enb_r5   0 20f
cw_en_cl0   en_cl0   0 20f
cw_enb_cl0  enb_cl0  0 20f
cw_en_cl1   en_cl1   0 20f
cw_enb_cl1  enb_cl1  0 20f
cw_en_cl2   en_cl2   0 20f
cw_enb_cl2  enb_cl2  0 20f
cw_en_cl3   en_cl3   0 20f
cw_enb_cl3  enb_cl3  0 20f
cw_en_cl4   en_cl4   0 20f
cw_enb_cl4  enb_cl4  0 20f
cw_en_cl5   en_cl5   0 20f
cw_enb_cl5  enb_cl5  0 20f

xarray  vdd vss vref inp inn vbn vbp vbpc rdp rdn
+ en_s1_0 enb_s1_0 en_s1_1 enb_s1_1 en_s1_2 enb_s1_2
+ en_s1_3 enb_s1_3 en_s1_4 enb_s1_4 en_s1_5 enb_s1_5
+ en_s2_0 enb_s2_0 en_s2_1 enb_s2_1 en_s2_2 enb_s2_2
+ en_s2_3 enb_s2_3 en_s2_4 enb_s2_4 en_s2_5 enb_s2_5
+ en_s3_0 enb_s3_0 en_s3_1 enb_s3_1 en_s3_2 enb_s3_2
+ en_s3_3 enb_s3_3 en_s3_4 enb_s3_4 en_s3_5 enb_s3_5
+ en_d1 enb_d1 en_d2 enb_d2 en_d3 enb_d3
+ en_r0 enb_r0 en_r1 enb_r1 en_r2 enb_r2
+ en_r3 enb_r3 en_r4 enb_r4 en_r5 enb_r5
+ en_cl0 enb_cl0 en_cl1 enb_cl1 en_cl2 enb_cl2
+ en_cl3 enb_cl3 en_cl4 enb_cl4 en_cl5 enb_cl5
+ rhitap_array

.control
set num_threads=1
save v(vref) v(clk) v(xdriver.dump) v(xdriver.wide)
+ v(xarray.g1p) v(xarray.g1n) v(xarray.g2p) v(xarray.g2n) v(xarray.g3p) v(xarray.g3n)
+ v(en_d1) v(enb_d1) v(en_d2) v(enb_d2) v(en_d3) v(enb_d3)
+ v(en_s1_3) v(enb_s1_3) v(en_s2_4) v(enb_s2_4) v(en_s3_5) v(enb_s3_5)
tran 10p $&t_stop

* ----------------------------------------------------------------------------
* Edge and pulses
* ----------------------------------------------------------------------------
let from = t_edge - 2n
meas tran edge      when v(clk)=$&v_half rise=1 td=$&from
meas tran wide_on   when v(xdriver.wide)=$&v_half rise=1 td=$&from
meas tran wide_off  when v(xdriver.wide)=$&v_half fall=1 td=$&from
meas tran dump_on   when v(xdriver.dump)=$&v_half rise=1 td=$&from
meas tran dump_off  when v(xdriver.dump)=$&v_half fall=1 td=$&from
let dump_ns     = (dump_off - dump_on) / 1n
let wide_ns     = (wide_off - wide_on) / 1n
let dump_end_ns = (dump_off - edge) / 1n
print dump_ns wide_ns dump_end_ns

* ----------------------------------------------------------------------------
* Group nodes
* ----------------------------------------------------------------------------
* The node is held at VREF plus its cell current times the dump resistance,
* so its residue is taken against VREF and the level it holds after a window
* of dump. The dump ends when the first gate of its switch leaves its rail by
* 2%, and the turn-off step runs from there until both gates are within 10%
* of the other rail. The gate edges kick the node and VREF by several mV
* before either device is off, so a reading at 10% or 50% would already hold
* part of the step.
meas tran steer_p_1 when v(enb_s1_3)=$&v_high fall=1 td=$&from
meas tran steer_n_1 when v(en_s1_3)=$&v_low rise=1 td=$&from
meas tran steer_p_2 when v(enb_s2_4)=$&v_high fall=1 td=$&from
meas tran steer_n_2 when v(en_s2_4)=$&v_low rise=1 td=$&from
meas tran steer_p_3 when v(enb_s3_5)=$&v_high fall=1 td=$&from
meas tran steer_n_3 when v(en_s3_5)=$&v_low rise=1 td=$&from
foreach group 1 2 3
  meas tran leave_p_$group when v(enb_d$group)=$&v_start rise=1 td=$&from
  meas tran leave_n_$group when v(en_d$group)=$&v_rail fall=1 td=$&from
  meas tran off_p_$group   when v(enb_d$group)=$&v_high rise=1 td=$&from
  meas tran off_n_$group   when v(en_d$group)=$&v_low fall=1 td=$&from
  let dump_end = (leave_p_$group + leave_n_$group - abs(leave_p_$group - leave_n_$group)) / 2
  let dump_off = (off_p_$group + off_n_$group + abs(off_p_$group - off_n_$group)) / 2
  let steer_on = (steer_p_$group + steer_n_$group - abs(steer_p_$group - steer_n_$group)) / 2
  let dump_end_g{$group}_ns = (dump_end - edge) / 1n
  let dump_off_g{$group}_ns = (dump_off - edge) / 1n
  let steer_on_g{$group}_ns = (steer_on - edge) / 1n
  print dump_end_g{$group}_ns dump_off_g{$group}_ns steer_on_g{$group}_ns
  foreach side p n
    let against = v(xarray.g{$group}$side) - v(vref)
    meas tran held_g{$group}$side  find against at=$&t_held
    meas tran start_g{$group}$side find against at=$&edge
    meas tran end_g{$group}$side   find against at=$&dump_end
    meas tran node_end_g{$group}$side find v(xarray.g{$group}$side) at=$&dump_end
    meas tran after_g{$group}$side find v(xarray.g{$group}$side) at=$&dump_off
    let residue_g{$group}{$side}_pct = 100 * abs(end_g{$group}$side - held_g{$group}$side) / abs(start_g{$group}$side - held_g{$group}$side)
    let offset_g{$group}{$side}_mv   = 1e3 * end_g{$group}$side
    let start_g{$group}{$side}_mv    = 1e3 * (start_g{$group}$side - held_g{$group}$side)
    let step_g{$group}{$side}_mv     = 1e3 * (after_g{$group}$side - node_end_g{$group}$side)
    print start_g{$group}{$side}_mv residue_g{$group}{$side}_pct offset_g{$group}{$side}_mv step_g{$group}{$side}_mv
  end
end

let worst_1 = (residue_g1p_pct + residue_g1n_pct + abs(residue_g1p_pct - residue_g1n_pct)) / 2
let worst_2 = (residue_g2p_pct + residue_g2n_pct + abs(residue_g2p_pct - residue_g2n_pct)) / 2
let worst_3 = (residue_g3p_pct + residue_g3n_pct + abs(residue_g3p_pct - residue_g3n_pct)) / 2
let worst_12 = (worst_1 + worst_2 + abs(worst_1 - worst_2)) / 2
let gap_residual_pct = (worst_12 + worst_3 + abs(worst_12 - worst_3)) / 2
let size_1 = (abs(step_g1p_mv) + abs(step_g1n_mv) + abs(abs(step_g1p_mv) - abs(step_g1n_mv))) / 2
let size_2 = (abs(step_g2p_mv) + abs(step_g2n_mv) + abs(abs(step_g2p_mv) - abs(step_g2n_mv))) / 2
let size_3 = (abs(step_g3p_mv) + abs(step_g3n_mv) + abs(abs(step_g3p_mv) - abs(step_g3n_mv))) / 2
let size_12 = (size_1 + size_2 + abs(size_1 - size_2)) / 2
let turnoff_step_mv = (size_12 + size_3 + abs(size_12 - size_3)) / 2
print gap_residual_pct turnoff_step_mv
.endc
.end
