* array_gap.sp -- group nodes returned to VREF in the shortest gap

.include array_fixture.sp

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* The gap runs from steer off to steer on, both at 50%. The dump turns on
* 50 ps after the steer turns off, and off 50 ps before it turns back on.
.param tw      = {1/36e6}
.param tedge   = 60p
.param gap     = 0.5n
.param t_soff  = 50p
.param t_don   = 100p
.param t_doff  = {gap}
.param t_son   = {gap + t_soff}
.param t0      = 30n
.param level   = 150m

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------
* Window 0 steers G1, G2 and G3 into pairs 0, 1 and 2, and window 1 into pairs
* 3, 4 and 5. The nodes leave window 0 at their own levels and are measured
* at the end of the gap that follows.
vph_s1_0  s1_0_s 0 pwl(0 0 {t0 + 0*tw + t_son - tedge/2} 0 {t0 + 0*tw + t_son + tedge/2} {vdd} {t0 + 1*tw + t_soff - tedge/2} {vdd} {t0 + 1*tw + t_soff + tedge/2} 0)
vph_s1_1  s1_1_s 0 0
vph_s1_2  s1_2_s 0 0
vph_s1_3  s1_3_s 0 pwl(0 0 {t0 + 1*tw + t_son - tedge/2} 0 {t0 + 1*tw + t_son + tedge/2} {vdd} {t0 + 2*tw + t_soff - tedge/2} {vdd} {t0 + 2*tw + t_soff + tedge/2} 0)
vph_s1_4  s1_4_s 0 0
vph_s1_5  s1_5_s 0 0
vph_s2_0  s2_0_s 0 0
vph_s2_1  s2_1_s 0 pwl(0 0 {t0 + 0*tw + t_son - tedge/2} 0 {t0 + 0*tw + t_son + tedge/2} {vdd} {t0 + 1*tw + t_soff - tedge/2} {vdd} {t0 + 1*tw + t_soff + tedge/2} 0)
vph_s2_2  s2_2_s 0 0
vph_s2_3  s2_3_s 0 0
vph_s2_4  s2_4_s 0 pwl(0 0 {t0 + 1*tw + t_son - tedge/2} 0 {t0 + 1*tw + t_son + tedge/2} {vdd} {t0 + 2*tw + t_soff - tedge/2} {vdd} {t0 + 2*tw + t_soff + tedge/2} 0)
vph_s2_5  s2_5_s 0 0
vph_s3_0  s3_0_s 0 0
vph_s3_1  s3_1_s 0 0
vph_s3_2  s3_2_s 0 pwl(0 0 {t0 + 0*tw + t_son - tedge/2} 0 {t0 + 0*tw + t_son + tedge/2} {vdd} {t0 + 1*tw + t_soff - tedge/2} {vdd} {t0 + 1*tw + t_soff + tedge/2} 0)
vph_s3_3  s3_3_s 0 0
vph_s3_4  s3_4_s 0 0
vph_s3_5  s3_5_s 0 pwl(0 0 {t0 + 1*tw + t_son - tedge/2} 0 {t0 + 1*tw + t_son + tedge/2} {vdd} {t0 + 2*tw + t_soff - tedge/2} {vdd} {t0 + 2*tw + t_soff + tedge/2} 0)
vph_d1    d1_s 0 pwl(0 {vdd} {t0 + 0*tw + t_doff - tedge/2} {vdd} {t0 + 0*tw + t_doff + tedge/2} 0 {t0 + 1*tw + t_don - tedge/2} 0 {t0 + 1*tw + t_don + tedge/2} {vdd} {t0 + 1*tw + t_doff - tedge/2} {vdd} {t0 + 1*tw + t_doff + tedge/2} 0 {t0 + 2*tw + t_don - tedge/2} 0 {t0 + 2*tw + t_don + tedge/2} {vdd})
vph_d2    d2_s 0 pwl(0 {vdd} {t0 + 0*tw + t_doff - tedge/2} {vdd} {t0 + 0*tw + t_doff + tedge/2} 0 {t0 + 1*tw + t_don - tedge/2} 0 {t0 + 1*tw + t_don + tedge/2} {vdd} {t0 + 1*tw + t_doff - tedge/2} {vdd} {t0 + 1*tw + t_doff + tedge/2} 0 {t0 + 2*tw + t_don - tedge/2} 0 {t0 + 2*tw + t_don + tedge/2} {vdd})
vph_d3    d3_s 0 pwl(0 {vdd} {t0 + 0*tw + t_doff - tedge/2} {vdd} {t0 + 0*tw + t_doff + tedge/2} 0 {t0 + 1*tw + t_don - tedge/2} 0 {t0 + 1*tw + t_don + tedge/2} {vdd} {t0 + 1*tw + t_doff - tedge/2} {vdd} {t0 + 1*tw + t_doff + tedge/2} 0 {t0 + 2*tw + t_don - tedge/2} 0 {t0 + 2*tw + t_don + tedge/2} {vdd})
vph_r0    r0_s 0 0
vph_r1    r1_s 0 0
vph_r2    r2_s 0 0
vph_r3    r3_s 0 0
vph_r4    r4_s 0 0
vph_r5    r5_s 0 0
vph_cl0   cl0_s 0 pwl(0 {vdd} {t0 - 5n - tedge/2} {vdd} {t0 - 5n + tedge/2} 0)
vph_cl1   cl1_s 0 pwl(0 {vdd} {t0 - 5n - tedge/2} {vdd} {t0 - 5n + tedge/2} 0)
vph_cl2   cl2_s 0 pwl(0 {vdd} {t0 - 5n - tedge/2} {vdd} {t0 - 5n + tedge/2} 0)
vph_cl3   cl3_s 0 pwl(0 {vdd} {t0 - 5n - tedge/2} {vdd} {t0 - 5n + tedge/2} 0)
vph_cl4   cl4_s 0 pwl(0 {vdd} {t0 - 5n - tedge/2} {vdd} {t0 - 5n + tedge/2} 0)
vph_cl5   cl5_s 0 pwl(0 {vdd} {t0 - 5n - tedge/2} {vdd} {t0 - 5n + tedge/2} 0)

vinp    inp_s   0       {0.9 + level/2}
vinn    inn_s   0       {0.9 - level/2}

.control
set num_threads=1
save v(vref) v(xarray.g1p) v(xarray.g1n) v(xarray.g2p) v(xarray.g2n) v(xarray.g3p) v(xarray.g3n)
tran 10p 90n 20n

* The node is held at VREF plus its cell current times the dump resistance,
* so the residual is taken against the level it holds after a long dump.
* The end of the gap is the start of the dump-off edge. Times are t0 and tw
* of the timing above.
meas tran held_g1p find v(xarray.g1p) at=29n
meas tran start_g1p find v(xarray.g1p) at={30n + 1/36e6}
meas tran end_g1p find v(xarray.g1p) at={30n + 1/36e6 + 0.5n - 30p}
meas tran held_g1n find v(xarray.g1n) at=29n
meas tran start_g1n find v(xarray.g1n) at={30n + 1/36e6}
meas tran end_g1n find v(xarray.g1n) at={30n + 1/36e6 + 0.5n - 30p}
meas tran held_g2p find v(xarray.g2p) at=29n
meas tran start_g2p find v(xarray.g2p) at={30n + 1/36e6}
meas tran end_g2p find v(xarray.g2p) at={30n + 1/36e6 + 0.5n - 30p}
meas tran held_g2n find v(xarray.g2n) at=29n
meas tran start_g2n find v(xarray.g2n) at={30n + 1/36e6}
meas tran end_g2n find v(xarray.g2n) at={30n + 1/36e6 + 0.5n - 30p}
meas tran held_g3p find v(xarray.g3p) at=29n
meas tran start_g3p find v(xarray.g3p) at={30n + 1/36e6}
meas tran end_g3p find v(xarray.g3p) at={30n + 1/36e6 + 0.5n - 30p}
meas tran held_g3n find v(xarray.g3n) at=29n
meas tran start_g3n find v(xarray.g3n) at={30n + 1/36e6}
meas tran end_g3n find v(xarray.g3n) at={30n + 1/36e6 + 0.5n - 30p}
meas tran vref_v find v(vref) at=29n
let residual_g1p_pct = 100*abs(end_g1p - held_g1p)/abs(start_g1p - held_g1p)
let residual_g1n_pct = 100*abs(end_g1n - held_g1n)/abs(start_g1n - held_g1n)
let residual_g2p_pct = 100*abs(end_g2p - held_g2p)/abs(start_g2p - held_g2p)
let residual_g2n_pct = 100*abs(end_g2n - held_g2n)/abs(start_g2n - held_g2n)
let residual_g3p_pct = 100*abs(end_g3p - held_g3p)/abs(start_g3p - held_g3p)
let residual_g3n_pct = 100*abs(end_g3n - held_g3n)/abs(start_g3n - held_g3n)
let held_offset_g3p_mv = 1e3*(held_g3p - vref_v)
let worst_a = (residual_g1p_pct + residual_g1n_pct + abs(residual_g1p_pct - residual_g1n_pct))/2
let worst_b = (residual_g2p_pct + residual_g2n_pct + abs(residual_g2p_pct - residual_g2n_pct))/2
let worst_c = (residual_g3p_pct + residual_g3n_pct + abs(residual_g3p_pct - residual_g3n_pct))/2
let worst_ab = (worst_a + worst_b + abs(worst_a - worst_b))/2
let gap_residual_pct = (worst_ab + worst_c + abs(worst_ab - worst_c))/2
print residual_g1p_pct residual_g1n_pct residual_g2p_pct residual_g2n_pct residual_g3p_pct residual_g3n_pct gap_residual_pct held_offset_g3p_mv
.endc
.end
