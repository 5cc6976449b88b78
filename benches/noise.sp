* noise.sp -- input-referred noise estimate from .noise
.include ../ip/rhitap_bias.spice
.include ../ip/rhitap_array.spice
.include ../ip/rhitap_buffer.spice

* ----------------------------------------------------------------------------
* Supplies, reference and bias
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vss     vss     0       0
vref    vref    0       0.9
ibias   vdd     ibias   10u
xbias   vdd vss ibias vbn vbp vbpc ibufp ibufn rhitap_bias

* ----------------------------------------------------------------------------
* Input, 1 V differential for .ac
* ----------------------------------------------------------------------------
* The 1 kOhm source resistors are the mixer's, so they are kept out of the
* filter's own noise.
vinp    inp_s   0       dc 0.9 ac 0.5
vinn    inn_s   0       dc 0.9 ac 0.5 180
rinp    inp_s   inp     1k noisy=0
rinn    inn_s   inn     1k noisy=0

* ----------------------------------------------------------------------------
* Group under test
* ----------------------------------------------------------------------------
* The group steers into pair 0, which is read onto the bus, and the bus is
* held at VREF through 0 V sense sources. The other groups are dumped and the
* other pairs cleared, so every node has its DC path. Group 0 opens every
* steer, dump and read gate of pair 0 for the capacitance probes.
.param group = 0
xarray  vdd vss vref inp inn vbn vbp vbpc rdp rdn
+       s1_0 s1_0b s1_1 s1_1b s1_2 s1_2b s1_3 s1_3b s1_4 s1_4b s1_5 s1_5b s2_0
+       s2_0b s2_1 s2_1b s2_2 s2_2b s2_3 s2_3b s2_4 s2_4b s2_5 s2_5b s3_0 s3_0b
+       s3_1 s3_1b s3_2 s3_2b s3_3 s3_3b s3_4 s3_4b s3_5 s3_5b d1 d1b d2 d2b d3
+       d3b r0 r0b r1 r1b r2 r2b r3 r3b r4 r4b r5 r5b cl0 cl0b cl1 cl1b cl2 cl2b
+       cl3 cl3b cl4 cl4b cl5 cl5b
+       rhitap_array
vsensep rdp     hold    0
vsensen rdn     hold    0
vhold   hold    0       0.9
* differential sense current as a voltage, 1 V per A
hsensep current mid     vsensep 1
hsensen mid     0       vsensen -1

* ----------------------------------------------------------------------------
* Gate levels
* ----------------------------------------------------------------------------
vs1_0   s1_0   0  {vdd*(group == 1)}
vs1_0b  s1_0b  0  {vdd*(1 - (group == 1))}
vs1_1   s1_1   0  {vdd*0}
vs1_1b  s1_1b  0  {vdd*(1 - 0)}
vs1_2   s1_2   0  {vdd*0}
vs1_2b  s1_2b  0  {vdd*(1 - 0)}
vs1_3   s1_3   0  {vdd*0}
vs1_3b  s1_3b  0  {vdd*(1 - 0)}
vs1_4   s1_4   0  {vdd*0}
vs1_4b  s1_4b  0  {vdd*(1 - 0)}
vs1_5   s1_5   0  {vdd*0}
vs1_5b  s1_5b  0  {vdd*(1 - 0)}
vs2_0   s2_0   0  {vdd*(group == 2)}
vs2_0b  s2_0b  0  {vdd*(1 - (group == 2))}
vs2_1   s2_1   0  {vdd*0}
vs2_1b  s2_1b  0  {vdd*(1 - 0)}
vs2_2   s2_2   0  {vdd*0}
vs2_2b  s2_2b  0  {vdd*(1 - 0)}
vs2_3   s2_3   0  {vdd*0}
vs2_3b  s2_3b  0  {vdd*(1 - 0)}
vs2_4   s2_4   0  {vdd*0}
vs2_4b  s2_4b  0  {vdd*(1 - 0)}
vs2_5   s2_5   0  {vdd*0}
vs2_5b  s2_5b  0  {vdd*(1 - 0)}
vs3_0   s3_0   0  {vdd*(group == 3)}
vs3_0b  s3_0b  0  {vdd*(1 - (group == 3))}
vs3_1   s3_1   0  {vdd*0}
vs3_1b  s3_1b  0  {vdd*(1 - 0)}
vs3_2   s3_2   0  {vdd*0}
vs3_2b  s3_2b  0  {vdd*(1 - 0)}
vs3_3   s3_3   0  {vdd*0}
vs3_3b  s3_3b  0  {vdd*(1 - 0)}
vs3_4   s3_4   0  {vdd*0}
vs3_4b  s3_4b  0  {vdd*(1 - 0)}
vs3_5   s3_5   0  {vdd*0}
vs3_5b  s3_5b  0  {vdd*(1 - 0)}
vd1     d1     0  {vdd*(group > 0)*(group != 1)}
vd1b    d1b    0  {vdd*(1 - (group > 0)*(group != 1))}
vd2     d2     0  {vdd*(group > 0)*(group != 2)}
vd2b    d2b    0  {vdd*(1 - (group > 0)*(group != 2))}
vd3     d3     0  {vdd*(group > 0)*(group != 3)}
vd3b    d3b    0  {vdd*(1 - (group > 0)*(group != 3))}
vr0     r0     0  {vdd*(group > 0)}
vr0b    r0b    0  {vdd*(1 - (group > 0))}
vr1     r1     0  {vdd*0}
vr1b    r1b    0  {vdd*(1 - 0)}
vr2     r2     0  {vdd*0}
vr2b    r2b    0  {vdd*(1 - 0)}
vr3     r3     0  {vdd*0}
vr3b    r3b    0  {vdd*(1 - 0)}
vr4     r4     0  {vdd*0}
vr4b    r4b    0  {vdd*(1 - 0)}
vr5     r5     0  {vdd*0}
vr5b    r5b    0  {vdd*(1 - 0)}
vcl0    cl0    0  {vdd*0}
vcl0b   cl0b   0  {vdd*(1 - 0)}
vcl1    cl1    0  {vdd*1}
vcl1b   cl1b   0  {vdd*(1 - 1)}
vcl2    cl2    0  {vdd*1}
vcl2b   cl2b   0  {vdd*(1 - 1)}
vcl3    cl3    0  {vdd*1}
vcl3b   cl3b   0  {vdd*(1 - 1)}
vcl4    cl4    0  {vdd*1}
vcl4b   cl4b   0  {vdd*(1 - 1)}
vcl5    cl5    0  {vdd*1}
vcl5b   cl5b   0  {vdd*(1 - 1)}

* ----------------------------------------------------------------------------
* Capacitance probes on pair 0 and the group nodes
* ----------------------------------------------------------------------------
* Each probe source reaches its node through a 1 S VCCS wired as a
* conductance, which is zero outside group 0. A VCCS makes no noise, so the
* .noise runs see the array as it was.
.param tie = {1*(group == 0)}
gtie_c0p    xarray.cap0p  probe_c0p  xarray.cap0p  probe_c0p  {tie}
gtie_c0n    xarray.cap0n  probe_c0n  xarray.cap0n  probe_c0n  {tie}
gtie_g1p    xarray.g1p    probe_g1p  xarray.g1p    probe_g1p  {tie}
gtie_g1n    xarray.g1n    probe_g1n  xarray.g1n    probe_g1n  {tie}
gtie_g2p    xarray.g2p    probe_g2p  xarray.g2p    probe_g2p  {tie}
gtie_g2n    xarray.g2n    probe_g2n  xarray.g2n    probe_g2n  {tie}
gtie_g3p    xarray.g3p    probe_g3p  xarray.g3p    probe_g3p  {tie}
gtie_g3n    xarray.g3n    probe_g3n  xarray.g3n    probe_g3n  {tie}
vprobe_c0p  probe_c0p  0  dc 0.9 ac 0
vprobe_c0n  probe_c0n  0  dc 0.9 ac 0
vprobe_g1p  probe_g1p  0  dc 0.9 ac 0
vprobe_g1n  probe_g1n  0  dc 0.9 ac 0
vprobe_g2p  probe_g2p  0  dc 0.9 ac 0
vprobe_g2n  probe_g2n  0  dc 0.9 ac 0
vprobe_g3p  probe_g3p  0  dc 0.9 ac 0
vprobe_g3n  probe_g3n  0  dc 0.9 ac 0

* ----------------------------------------------------------------------------
* Buffers, input held, into the ADC load
* ----------------------------------------------------------------------------
vbufin  bufin   0       dc 0.9 ac 1
xbufp   vdd vss bufin outp outp ibufp rhitap_buffer
xbufn   vdd vss bufin outn outn ibufn rhitap_buffer
cadcp   outp    0       1p
cadcn   outn    0       1p

.control
* ----------------------------------------------------------------------------
* Pair and group node capacitance, sides driven apart at 10 MHz
* ----------------------------------------------------------------------------
* The P and N sides move apart in normal operation, so the coupling between
* them counts twice on each side, as the charge model needs. The input is
* silenced first because the cells' current would read as capacitance.
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vprobe_c0p[acmag] = 1
alter @vprobe_c0n[acmag] = 1
alter @vprobe_c0n[acphase] = 180
ac lin 1 10e6 10e6
let pair_p = -imag(i(vprobe_c0p)/v(probe_c0p))/(2*pi*10e6)*1e15
echo "pair_p_ff = $&pair_p"
let pair_n = -imag(i(vprobe_c0n)/v(probe_c0n))/(2*pi*10e6)*1e15
echo "pair_n_ff = $&pair_n"
alter @vprobe_c0p[acmag] = 0
alter @vprobe_c0n[acmag] = 0

alter @vprobe_g1p[acmag] = 1
alter @vprobe_g1n[acmag] = 1
alter @vprobe_g1n[acphase] = 180
ac lin 1 10e6 10e6
let group1_node_p = -imag(i(vprobe_g1p)/v(probe_g1p))/(2*pi*10e6)*1e15
echo "group1_node_p_ff = $&group1_node_p"
let group1_node_n = -imag(i(vprobe_g1n)/v(probe_g1n))/(2*pi*10e6)*1e15
echo "group1_node_n_ff = $&group1_node_n"
alter @vprobe_g1p[acmag] = 0
alter @vprobe_g1n[acmag] = 0

alter @vprobe_g2p[acmag] = 1
alter @vprobe_g2n[acmag] = 1
alter @vprobe_g2n[acphase] = 180
ac lin 1 10e6 10e6
let group2_node_p = -imag(i(vprobe_g2p)/v(probe_g2p))/(2*pi*10e6)*1e15
echo "group2_node_p_ff = $&group2_node_p"
let group2_node_n = -imag(i(vprobe_g2n)/v(probe_g2n))/(2*pi*10e6)*1e15
echo "group2_node_n_ff = $&group2_node_n"
alter @vprobe_g2p[acmag] = 0
alter @vprobe_g2n[acmag] = 0

alter @vprobe_g3p[acmag] = 1
alter @vprobe_g3n[acmag] = 1
alter @vprobe_g3n[acphase] = 180
ac lin 1 10e6 10e6
let group3_node_p = -imag(i(vprobe_g3p)/v(probe_g3p))/(2*pi*10e6)*1e15
echo "group3_node_p_ff = $&group3_node_p"
let group3_node_n = -imag(i(vprobe_g3n)/v(probe_g3n))/(2*pi*10e6)*1e15
echo "group3_node_n_ff = $&group3_node_n"

* ----------------------------------------------------------------------------
* Group transconductance and noise current at 0.5 MHz
* ----------------------------------------------------------------------------
foreach selected 1 2 3
  alterparam group = $selected
  reset
  ac lin 1 0.5meg 0.5meg
  let transconductance = mag(i(vsensep) - i(vsensen))
  echo "group{{$selected}}_gm = $&transconductance"
  noise v(current) vinp lin 1 0.5meg 0.5meg
  let density = onoise_spectrum
  echo "group{{$selected}}_noise = $&density"
end

* ----------------------------------------------------------------------------
* Buffer pair, sampled noise over its whole band
* ----------------------------------------------------------------------------
ac lin 1 0.5meg 0.5meg
let gain = mag(v(outp))
echo "buffer_gain = $&gain"
* a swept .noise leaves its integrated plot current
noise v(outp,outn) vbufin dec 20 1k 10g
let total = onoise_total
echo "buffer_noise_v = $&total"
rusage time
.endc
.end
