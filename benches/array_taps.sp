* array_taps.sp -- test-mode tap ratios of the array, input reversed

.include array_fixture.sp

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param tw      = {1/36e6}
.param tedge   = 60p
.param gap     = 0.5n
.param t_soff  = 50p
.param t_don   = 100p
.param t_doff  = {gap}
.param t_son   = {gap + t_soff}
.param t0      = 30n
.param level   = 100m

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------
* Each group integrates one window at its first position into a cleared pair,
* once with each input polarity: G1 into pairs 0 and 1 in windows 1 and 3, G2
* into pairs 2 and 3 in windows 5 and 7, G3 into pairs 4 and 5 in windows 9
* and 11. The groups are dumped in every other window.
vph_s1_0  s1_0_s 0 pwl(0 0 {t0 + 1*tw + t_son - tedge/2} 0 {t0 + 1*tw + t_son + tedge/2} {vdd} {t0 + 2*tw + t_soff - tedge/2} {vdd} {t0 + 2*tw + t_soff + tedge/2} 0)
vph_s1_1  s1_1_s 0 pwl(0 0 {t0 + 3*tw + t_son - tedge/2} 0 {t0 + 3*tw + t_son + tedge/2} {vdd} {t0 + 4*tw + t_soff - tedge/2} {vdd} {t0 + 4*tw + t_soff + tedge/2} 0)
vph_s1_2  s1_2_s 0 0
vph_s1_3  s1_3_s 0 0
vph_s1_4  s1_4_s 0 0
vph_s1_5  s1_5_s 0 0
vph_s2_0  s2_0_s 0 0
vph_s2_1  s2_1_s 0 0
vph_s2_2  s2_2_s 0 pwl(0 0 {t0 + 5*tw + t_son - tedge/2} 0 {t0 + 5*tw + t_son + tedge/2} {vdd} {t0 + 6*tw + t_soff - tedge/2} {vdd} {t0 + 6*tw + t_soff + tedge/2} 0)
vph_s2_3  s2_3_s 0 pwl(0 0 {t0 + 7*tw + t_son - tedge/2} 0 {t0 + 7*tw + t_son + tedge/2} {vdd} {t0 + 8*tw + t_soff - tedge/2} {vdd} {t0 + 8*tw + t_soff + tedge/2} 0)
vph_s2_4  s2_4_s 0 0
vph_s2_5  s2_5_s 0 0
vph_s3_0  s3_0_s 0 0
vph_s3_1  s3_1_s 0 0
vph_s3_2  s3_2_s 0 0
vph_s3_3  s3_3_s 0 0
vph_s3_4  s3_4_s 0 pwl(0 0 {t0 + 9*tw + t_son - tedge/2} 0 {t0 + 9*tw + t_son + tedge/2} {vdd} {t0 + 10*tw + t_soff - tedge/2} {vdd} {t0 + 10*tw + t_soff + tedge/2} 0)
vph_s3_5  s3_5_s 0 pwl(0 0 {t0 + 11*tw + t_son - tedge/2} 0 {t0 + 11*tw + t_son + tedge/2} {vdd} {t0 + 12*tw + t_soff - tedge/2} {vdd} {t0 + 12*tw + t_soff + tedge/2} 0)
vph_d1    d1_s 0 pwl(0 {vdd} {t0 + 1*tw + t_doff - tedge/2} {vdd} {t0 + 1*tw + t_doff + tedge/2} 0 {t0 + 2*tw + t_don - tedge/2} 0 {t0 + 2*tw + t_don + tedge/2} {vdd} {t0 + 3*tw + t_doff - tedge/2} {vdd} {t0 + 3*tw + t_doff + tedge/2} 0 {t0 + 4*tw + t_don - tedge/2} 0 {t0 + 4*tw + t_don + tedge/2} {vdd})
vph_d2    d2_s 0 pwl(0 {vdd} {t0 + 5*tw + t_doff - tedge/2} {vdd} {t0 + 5*tw + t_doff + tedge/2} 0 {t0 + 6*tw + t_don - tedge/2} 0 {t0 + 6*tw + t_don + tedge/2} {vdd} {t0 + 7*tw + t_doff - tedge/2} {vdd} {t0 + 7*tw + t_doff + tedge/2} 0 {t0 + 8*tw + t_don - tedge/2} 0 {t0 + 8*tw + t_don + tedge/2} {vdd})
vph_d3    d3_s 0 pwl(0 {vdd} {t0 + 9*tw + t_doff - tedge/2} {vdd} {t0 + 9*tw + t_doff + tedge/2} 0 {t0 + 10*tw + t_don - tedge/2} 0 {t0 + 10*tw + t_don + tedge/2} {vdd} {t0 + 11*tw + t_doff - tedge/2} {vdd} {t0 + 11*tw + t_doff + tedge/2} 0 {t0 + 12*tw + t_don - tedge/2} 0 {t0 + 12*tw + t_don + tedge/2} {vdd})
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

* ----------------------------------------------------------------------------
* DC input, reversed in the middle of each even window from window 2 on
* ----------------------------------------------------------------------------
vinp    inp_s   0       pwl(0 {0.9 + level/2} {t0 + 2.5*tw - 0.5n} {0.9 + level/2} {t0 + 2.5*tw + 0.5n} {0.9 - level/2} {t0 + 4.5*tw - 0.5n} {0.9 - level/2} {t0 + 4.5*tw + 0.5n} {0.9 + level/2} {t0 + 6.5*tw - 0.5n} {0.9 + level/2} {t0 + 6.5*tw + 0.5n} {0.9 - level/2} {t0 + 8.5*tw - 0.5n} {0.9 - level/2} {t0 + 8.5*tw + 0.5n} {0.9 + level/2} {t0 + 10.5*tw - 0.5n} {0.9 + level/2} {t0 + 10.5*tw + 0.5n} {0.9 - level/2})
vinn    inn_s   0       pwl(0 {0.9 - level/2} {t0 + 2.5*tw - 0.5n} {0.9 - level/2} {t0 + 2.5*tw + 0.5n} {0.9 + level/2} {t0 + 4.5*tw - 0.5n} {0.9 + level/2} {t0 + 4.5*tw + 0.5n} {0.9 - level/2} {t0 + 6.5*tw - 0.5n} {0.9 - level/2} {t0 + 6.5*tw + 0.5n} {0.9 + level/2} {t0 + 8.5*tw - 0.5n} {0.9 + level/2} {t0 + 8.5*tw + 0.5n} {0.9 - level/2} {t0 + 10.5*tw - 0.5n} {0.9 - level/2} {t0 + 10.5*tw + 0.5n} {0.9 + level/2})

.control
set num_threads=1
save v(xarray.cap0p) v(xarray.cap0n) v(xarray.cap1p) v(xarray.cap1n) v(xarray.cap2p) v(xarray.cap2n) v(xarray.cap3p) v(xarray.cap3n) v(xarray.cap4p) v(xarray.cap4n) v(xarray.cap5p) v(xarray.cap5n)
* A 0.1 ns step cap instead of 20 ps moved tap 3 by 0.0002% at tt and cut
* the run from 486 to 109 CPU s. The 60 ps phase edges still set the step
* where it matters.
tran 0.1n 365n 25n

meas tran top0p find v(xarray.cap0p) at=364n
meas tran top0n find v(xarray.cap0n) at=364n
let pair0 = top0p - top0n
meas tran top1p find v(xarray.cap1p) at=364n
meas tran top1n find v(xarray.cap1n) at=364n
let pair1 = top1p - top1n
meas tran top2p find v(xarray.cap2p) at=364n
meas tran top2n find v(xarray.cap2n) at=364n
let pair2 = top2p - top2n
meas tran top3p find v(xarray.cap3p) at=364n
meas tran top3n find v(xarray.cap3n) at=364n
let pair3 = top3p - top3n
meas tran top4p find v(xarray.cap4p) at=364n
meas tran top4n find v(xarray.cap4n) at=364n
let pair4 = top4p - top4n
meas tran top5p find v(xarray.cap5p) at=364n
meas tran top5n find v(xarray.cap5n) at=364n
let pair5 = top5p - top5n

* ----------------------------------------------------------------------------
* One window of each group, offsets removed by the reversal
* ----------------------------------------------------------------------------
let tap1_mv = 1e3*(pair0 - pair1)/2
let tap2_mv = 1e3*(pair2 - pair3)/2
let tap3_mv = 1e3*(pair4 - pair5)/2
let offset_mv = 1e3*(pair0 + pair1)/2
let tap2_ratio = tap2_mv/tap1_mv
let tap3_ratio = tap3_mv/tap1_mv
let tap2_error_pct = 100*abs(tap2_ratio/2 - 1)
let tap3_error_pct = 100*abs(tap3_ratio/3 - 1)
print tap1_mv tap2_mv tap3_mv offset_mv tap2_ratio tap3_ratio tap2_error_pct tap3_error_pct

* ----------------------------------------------------------------------------
* Common mode left on the G3 pairs
* ----------------------------------------------------------------------------
* A G3 reading holds six cell windows, a normal-mode sample eighteen.
let cm4_mv = 1e3*((top4p + top4n)/2 - 0.9)
let cm5_mv = 1e3*((top5p + top5n)/2 - 0.9)
let g3_cm_mv = (abs(cm4_mv) + abs(cm5_mv) + abs(abs(cm4_mv) - abs(cm5_mv)))/2
print cm4_mv cm5_mv g3_cm_mv
rusage time
.endc
.end
