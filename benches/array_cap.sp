* array_cap.sp -- group node capacitance and pair-to-pair coupling

.include array_fixture.sp

* ----------------------------------------------------------------------------
* Static phases, every group node isolated
* ----------------------------------------------------------------------------
vph_s1_0  s1_0_s 0 0
vph_s1_1  s1_1_s 0 0
vph_s1_2  s1_2_s 0 0
vph_s1_3  s1_3_s 0 0
vph_s1_4  s1_4_s 0 0
vph_s1_5  s1_5_s 0 0
vph_s2_0  s2_0_s 0 0
vph_s2_1  s2_1_s 0 0
vph_s2_2  s2_2_s 0 0
vph_s2_3  s2_3_s 0 0
vph_s2_4  s2_4_s 0 0
vph_s2_5  s2_5_s 0 0
vph_s3_0  s3_0_s 0 0
vph_s3_1  s3_1_s 0 0
vph_s3_2  s3_2_s 0 0
vph_s3_3  s3_3_s 0 0
vph_s3_4  s3_4_s 0 0
vph_s3_5  s3_5_s 0 0
vph_d1    d1_s 0 0
vph_d2    d2_s 0 0
vph_d3    d3_s 0 0
vph_r0    r0_s 0 0
vph_r1    r1_s 0 0
vph_r2    r2_s 0 0
vph_r3    r3_s 0 0
vph_r4    r4_s 0 0
vph_r5    r5_s 0 0
vph_cl0   cl0_s 0 {vdd}
vph_cl1   cl1_s 0 {vdd}
vph_cl2   cl2_s 0 {vdd}
vph_cl3   cl3_s 0 {vdd}
vph_cl4   cl4_s 0 {vdd}
vph_cl5   cl5_s 0 {vdd}

vinp    inp_s   0       0.9
vinn    inn_s   0       0.9

* ----------------------------------------------------------------------------
* Probes at VREF on the group nodes
* ----------------------------------------------------------------------------
vprobe_g1p  xarray.g1p  0  dc 0.9 ac 0
vprobe_g1n  xarray.g1n  0  dc 0.9 ac 0
vprobe_g2p  xarray.g2p  0  dc 0.9 ac 0
vprobe_g2n  xarray.g2n  0  dc 0.9 ac 0
vprobe_g3p  xarray.g3p  0  dc 0.9 ac 0
vprobe_g3n  xarray.g3n  0  dc 0.9 ac 0

* ----------------------------------------------------------------------------
* Probes at VREF on the capacitor nodes
* ----------------------------------------------------------------------------
vprobe_cap0p  xarray.cap0p  0  dc 0.9 ac 0
vprobe_cap0n  xarray.cap0n  0  dc 0.9 ac 0
vprobe_cap1p  xarray.cap1p  0  dc 0.9 ac 0
vprobe_cap1n  xarray.cap1n  0  dc 0.9 ac 0
vprobe_cap2p  xarray.cap2p  0  dc 0.9 ac 0
vprobe_cap2n  xarray.cap2n  0  dc 0.9 ac 0
vprobe_cap3p  xarray.cap3p  0  dc 0.9 ac 0
vprobe_cap3n  xarray.cap3n  0  dc 0.9 ac 0
vprobe_cap4p  xarray.cap4p  0  dc 0.9 ac 0
vprobe_cap4n  xarray.cap4n  0  dc 0.9 ac 0
vprobe_cap5p  xarray.cap5p  0  dc 0.9 ac 0
vprobe_cap5n  xarray.cap5n  0  dc 0.9 ac 0

.control
set num_threads=1
op
alter @vprobe_g1p[acmag] = 1
ac lin 1 10meg 10meg
let c_g1p_ff = -imag(i(vprobe_g1p))/(2*pi*10e6)*1e15
alter @vprobe_g1p[acmag] = 0
alter @vprobe_g1n[acmag] = 1
ac lin 1 10meg 10meg
let c_g1n_ff = -imag(i(vprobe_g1n))/(2*pi*10e6)*1e15
alter @vprobe_g1n[acmag] = 0
alter @vprobe_g2p[acmag] = 1
ac lin 1 10meg 10meg
let c_g2p_ff = -imag(i(vprobe_g2p))/(2*pi*10e6)*1e15
alter @vprobe_g2p[acmag] = 0
alter @vprobe_g2n[acmag] = 1
ac lin 1 10meg 10meg
let c_g2n_ff = -imag(i(vprobe_g2n))/(2*pi*10e6)*1e15
alter @vprobe_g2n[acmag] = 0
alter @vprobe_g3p[acmag] = 1
ac lin 1 10meg 10meg
let c_g3p_ff = -imag(i(vprobe_g3p))/(2*pi*10e6)*1e15
alter @vprobe_g3p[acmag] = 0
alter @vprobe_g3n[acmag] = 1
ac lin 1 10meg 10meg
let c_g3n_ff = -imag(i(vprobe_g3n))/(2*pi*10e6)*1e15
alter @vprobe_g3n[acmag] = 0

* Neighbouring pairs, each side of pair k driven in turn
alter @vprobe_cap0p[acmag] = 1
ac lin 1 10meg 10meg
let c_cap0p_ff = -imag(i(vprobe_cap0p))/(2*pi*10e6)*1e15
let cpl_0p_1p_ff = imag(i(vprobe_cap1p))/(2*pi*10e6)*1e15
let cpl_0p_1n_ff = imag(i(vprobe_cap1n))/(2*pi*10e6)*1e15
alter @vprobe_cap0p[acmag] = 0
alter @vprobe_cap0n[acmag] = 1
ac lin 1 10meg 10meg
let cpl_0n_1p_ff = imag(i(vprobe_cap1p))/(2*pi*10e6)*1e15
let cpl_0n_1n_ff = imag(i(vprobe_cap1n))/(2*pi*10e6)*1e15
alter @vprobe_cap0n[acmag] = 0
alter @vprobe_cap1p[acmag] = 1
ac lin 1 10meg 10meg
let cpl_1p_2p_ff = imag(i(vprobe_cap2p))/(2*pi*10e6)*1e15
let cpl_1p_2n_ff = imag(i(vprobe_cap2n))/(2*pi*10e6)*1e15
alter @vprobe_cap1p[acmag] = 0
alter @vprobe_cap1n[acmag] = 1
ac lin 1 10meg 10meg
let cpl_1n_2p_ff = imag(i(vprobe_cap2p))/(2*pi*10e6)*1e15
let cpl_1n_2n_ff = imag(i(vprobe_cap2n))/(2*pi*10e6)*1e15
alter @vprobe_cap1n[acmag] = 0
alter @vprobe_cap2p[acmag] = 1
ac lin 1 10meg 10meg
let cpl_2p_3p_ff = imag(i(vprobe_cap3p))/(2*pi*10e6)*1e15
let cpl_2p_3n_ff = imag(i(vprobe_cap3n))/(2*pi*10e6)*1e15
alter @vprobe_cap2p[acmag] = 0
alter @vprobe_cap2n[acmag] = 1
ac lin 1 10meg 10meg
let cpl_2n_3p_ff = imag(i(vprobe_cap3p))/(2*pi*10e6)*1e15
let cpl_2n_3n_ff = imag(i(vprobe_cap3n))/(2*pi*10e6)*1e15
alter @vprobe_cap2n[acmag] = 0
alter @vprobe_cap3p[acmag] = 1
ac lin 1 10meg 10meg
let cpl_3p_4p_ff = imag(i(vprobe_cap4p))/(2*pi*10e6)*1e15
let cpl_3p_4n_ff = imag(i(vprobe_cap4n))/(2*pi*10e6)*1e15
alter @vprobe_cap3p[acmag] = 0
alter @vprobe_cap3n[acmag] = 1
ac lin 1 10meg 10meg
let cpl_3n_4p_ff = imag(i(vprobe_cap4p))/(2*pi*10e6)*1e15
let cpl_3n_4n_ff = imag(i(vprobe_cap4n))/(2*pi*10e6)*1e15
alter @vprobe_cap3n[acmag] = 0
alter @vprobe_cap4p[acmag] = 1
ac lin 1 10meg 10meg
let cpl_4p_5p_ff = imag(i(vprobe_cap5p))/(2*pi*10e6)*1e15
let cpl_4p_5n_ff = imag(i(vprobe_cap5n))/(2*pi*10e6)*1e15
alter @vprobe_cap4p[acmag] = 0
alter @vprobe_cap4n[acmag] = 1
ac lin 1 10meg 10meg
let cpl_4n_5p_ff = imag(i(vprobe_cap5p))/(2*pi*10e6)*1e15
let cpl_4n_5n_ff = imag(i(vprobe_cap5n))/(2*pi*10e6)*1e15
alter @vprobe_cap4n[acmag] = 0

let c_g1p_ff = ac1.c_g1p_ff
let c_g1n_ff = ac2.c_g1n_ff
let c_g2p_ff = ac3.c_g2p_ff
let c_g2n_ff = ac4.c_g2n_ff
let c_g3p_ff = ac5.c_g3p_ff
let c_g3n_ff = ac6.c_g3n_ff
let c_cap0p_ff = ac7.c_cap0p_ff
let cpl_0p_1p_ff = ac7.cpl_0p_1p_ff
let cpl_0p_1n_ff = ac7.cpl_0p_1n_ff
let cpl_0n_1p_ff = ac8.cpl_0n_1p_ff
let cpl_0n_1n_ff = ac8.cpl_0n_1n_ff
let cpl_1p_2p_ff = ac9.cpl_1p_2p_ff
let cpl_1p_2n_ff = ac9.cpl_1p_2n_ff
let cpl_1n_2p_ff = ac10.cpl_1n_2p_ff
let cpl_1n_2n_ff = ac10.cpl_1n_2n_ff
let cpl_2p_3p_ff = ac11.cpl_2p_3p_ff
let cpl_2p_3n_ff = ac11.cpl_2p_3n_ff
let cpl_2n_3p_ff = ac12.cpl_2n_3p_ff
let cpl_2n_3n_ff = ac12.cpl_2n_3n_ff
let cpl_3p_4p_ff = ac13.cpl_3p_4p_ff
let cpl_3p_4n_ff = ac13.cpl_3p_4n_ff
let cpl_3n_4p_ff = ac14.cpl_3n_4p_ff
let cpl_3n_4n_ff = ac14.cpl_3n_4n_ff
let cpl_4p_5p_ff = ac15.cpl_4p_5p_ff
let cpl_4p_5n_ff = ac15.cpl_4p_5n_ff
let cpl_4n_5p_ff = ac16.cpl_4n_5p_ff
let cpl_4n_5n_ff = ac16.cpl_4n_5n_ff
let cpl_worst_ff = abs(cpl_0p_1p_ff)
let cpl_worst_ff = (cpl_worst_ff + abs(cpl_0p_1n_ff) + abs(cpl_worst_ff - abs(cpl_0p_1n_ff)))/2
let cpl_worst_ff = (cpl_worst_ff + abs(cpl_0n_1p_ff) + abs(cpl_worst_ff - abs(cpl_0n_1p_ff)))/2
let cpl_worst_ff = (cpl_worst_ff + abs(cpl_0n_1n_ff) + abs(cpl_worst_ff - abs(cpl_0n_1n_ff)))/2
let cpl_worst_ff = (cpl_worst_ff + abs(cpl_1p_2p_ff) + abs(cpl_worst_ff - abs(cpl_1p_2p_ff)))/2
let cpl_worst_ff = (cpl_worst_ff + abs(cpl_1p_2n_ff) + abs(cpl_worst_ff - abs(cpl_1p_2n_ff)))/2
let cpl_worst_ff = (cpl_worst_ff + abs(cpl_1n_2p_ff) + abs(cpl_worst_ff - abs(cpl_1n_2p_ff)))/2
let cpl_worst_ff = (cpl_worst_ff + abs(cpl_1n_2n_ff) + abs(cpl_worst_ff - abs(cpl_1n_2n_ff)))/2
let cpl_worst_ff = (cpl_worst_ff + abs(cpl_2p_3p_ff) + abs(cpl_worst_ff - abs(cpl_2p_3p_ff)))/2
let cpl_worst_ff = (cpl_worst_ff + abs(cpl_2p_3n_ff) + abs(cpl_worst_ff - abs(cpl_2p_3n_ff)))/2
let cpl_worst_ff = (cpl_worst_ff + abs(cpl_2n_3p_ff) + abs(cpl_worst_ff - abs(cpl_2n_3p_ff)))/2
let cpl_worst_ff = (cpl_worst_ff + abs(cpl_2n_3n_ff) + abs(cpl_worst_ff - abs(cpl_2n_3n_ff)))/2
let cpl_worst_ff = (cpl_worst_ff + abs(cpl_3p_4p_ff) + abs(cpl_worst_ff - abs(cpl_3p_4p_ff)))/2
let cpl_worst_ff = (cpl_worst_ff + abs(cpl_3p_4n_ff) + abs(cpl_worst_ff - abs(cpl_3p_4n_ff)))/2
let cpl_worst_ff = (cpl_worst_ff + abs(cpl_3n_4p_ff) + abs(cpl_worst_ff - abs(cpl_3n_4p_ff)))/2
let cpl_worst_ff = (cpl_worst_ff + abs(cpl_3n_4n_ff) + abs(cpl_worst_ff - abs(cpl_3n_4n_ff)))/2
let cpl_worst_ff = (cpl_worst_ff + abs(cpl_4p_5p_ff) + abs(cpl_worst_ff - abs(cpl_4p_5p_ff)))/2
let cpl_worst_ff = (cpl_worst_ff + abs(cpl_4p_5n_ff) + abs(cpl_worst_ff - abs(cpl_4p_5n_ff)))/2
let cpl_worst_ff = (cpl_worst_ff + abs(cpl_4n_5p_ff) + abs(cpl_worst_ff - abs(cpl_4n_5p_ff)))/2
let cpl_worst_ff = (cpl_worst_ff + abs(cpl_4n_5n_ff) + abs(cpl_worst_ff - abs(cpl_4n_5n_ff)))/2
let cpl_worst_pct = 100*cpl_worst_ff/c_cap0p_ff
let c_low_a  = (c_g1p_ff + c_g1n_ff - abs(c_g1p_ff - c_g1n_ff))/2
let c_low_b  = (c_g2p_ff + c_g2n_ff - abs(c_g2p_ff - c_g2n_ff))/2
let c_low_c  = (c_g3p_ff + c_g3n_ff - abs(c_g3p_ff - c_g3n_ff))/2
let c_high_a = (c_g1p_ff + c_g1n_ff + abs(c_g1p_ff - c_g1n_ff))/2
let c_high_b = (c_g2p_ff + c_g2n_ff + abs(c_g2p_ff - c_g2n_ff))/2
let c_high_c = (c_g3p_ff + c_g3n_ff + abs(c_g3p_ff - c_g3n_ff))/2
let c_low_ab  = (c_low_a + c_low_b - abs(c_low_a - c_low_b))/2
let c_low     = (c_low_ab + c_low_c - abs(c_low_ab - c_low_c))/2
let c_high_ab = (c_high_a + c_high_b + abs(c_high_a - c_high_b))/2
let c_high    = (c_high_ab + c_high_c + abs(c_high_ab - c_high_c))/2
let node_spread_ff = c_high - c_low
let pn_ab = (abs(c_g1p_ff - c_g1n_ff) + abs(c_g2p_ff - c_g2n_ff) + abs(abs(c_g1p_ff - c_g1n_ff) - abs(c_g2p_ff - c_g2n_ff)))/2
let pn_diff_ff = (pn_ab + abs(c_g3p_ff - c_g3n_ff) + abs(pn_ab - abs(c_g3p_ff - c_g3n_ff)))/2
let node_share_pct = 100*c_high/c_cap0p_ff
print c_g1p_ff c_g1n_ff c_g2p_ff c_g2n_ff c_g3p_ff c_g3n_ff node_spread_ff pn_diff_ff node_share_pct
print cpl_0p_1p_ff cpl_0p_1n_ff cpl_0n_1p_ff cpl_0n_1n_ff
print cpl_1p_2p_ff cpl_1p_2n_ff cpl_1n_2p_ff cpl_1n_2n_ff
print cpl_2p_3p_ff cpl_2p_3n_ff cpl_2n_3p_ff cpl_2n_3n_ff
print cpl_3p_4p_ff cpl_3p_4n_ff cpl_3n_4p_ff cpl_3n_4n_ff
print cpl_4p_5p_ff cpl_4p_5n_ff cpl_4n_5p_ff cpl_4n_5n_ff
print c_cap0p_ff cpl_worst_ff cpl_worst_pct
.endc
.end
