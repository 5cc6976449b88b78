* array_fixture.sp -- array with its bias, gate loads and input sources
* ----------------------------------------------------------------------------
* The array decks add a source on each phase node (s1_0_s and so on), the
* input sources and the analysis.

* ----------------------------------------------------------------------------
* Phase to gate pair
* ----------------------------------------------------------------------------
* Each driver output is modelled as 300 Ohm with its estimated 20 fF wire load.
.subckt phase_gate PH_S X XB VDD
bxb    xb_s  0   v = v(VDD) - v(PH_S)
rx     PH_S  X   300
rxb    xb_s  XB  300
cwx    X     0   20f
cwxb   XB    0   20f
.ends phase_gate

* ----------------------------------------------------------------------------
* Supplies, reference and bias
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vss     vss     0       0
vref    vref_s  0       0.9
rref    vref_s  vref    20
ibias   vdd     ibias   10u
vbufp   ibufp   0       0.9
vbufn   ibufn   0       0.9
xbias   vdd vss ibias vbn vbp vbpc ibufp ibufn rhitap_bias

* ----------------------------------------------------------------------------
* Input, 1 kOhm a side
* ----------------------------------------------------------------------------
rinp    inp_s   inp     1k
rinn    inn_s   inn     1k

* ----------------------------------------------------------------------------
* Read bus, loaded by the buffer inputs (estimated)
* ----------------------------------------------------------------------------
cbufp   rdp     0       15f
cbufn   rdn     0       15f
rleakp  rdp     vref    1g
rleakn  rdn     vref    1g

* ----------------------------------------------------------------------------
* Gate drives
* ----------------------------------------------------------------------------
xg_s1_0  s1_0_s s1_0 s1_0b vdd phase_gate
xg_s1_1  s1_1_s s1_1 s1_1b vdd phase_gate
xg_s1_2  s1_2_s s1_2 s1_2b vdd phase_gate
xg_s1_3  s1_3_s s1_3 s1_3b vdd phase_gate
xg_s1_4  s1_4_s s1_4 s1_4b vdd phase_gate
xg_s1_5  s1_5_s s1_5 s1_5b vdd phase_gate
xg_s2_0  s2_0_s s2_0 s2_0b vdd phase_gate
xg_s2_1  s2_1_s s2_1 s2_1b vdd phase_gate
xg_s2_2  s2_2_s s2_2 s2_2b vdd phase_gate
xg_s2_3  s2_3_s s2_3 s2_3b vdd phase_gate
xg_s2_4  s2_4_s s2_4 s2_4b vdd phase_gate
xg_s2_5  s2_5_s s2_5 s2_5b vdd phase_gate
xg_s3_0  s3_0_s s3_0 s3_0b vdd phase_gate
xg_s3_1  s3_1_s s3_1 s3_1b vdd phase_gate
xg_s3_2  s3_2_s s3_2 s3_2b vdd phase_gate
xg_s3_3  s3_3_s s3_3 s3_3b vdd phase_gate
xg_s3_4  s3_4_s s3_4 s3_4b vdd phase_gate
xg_s3_5  s3_5_s s3_5 s3_5b vdd phase_gate
xg_d1    d1_s d1 d1b vdd phase_gate
xg_d2    d2_s d2 d2b vdd phase_gate
xg_d3    d3_s d3 d3b vdd phase_gate
xg_r0    r0_s r0 r0b vdd phase_gate
xg_r1    r1_s r1 r1b vdd phase_gate
xg_r2    r2_s r2 r2b vdd phase_gate
xg_r3    r3_s r3 r3b vdd phase_gate
xg_r4    r4_s r4 r4b vdd phase_gate
xg_r5    r5_s r5 r5b vdd phase_gate
xg_cl0   cl0_s cl0 cl0b vdd phase_gate
xg_cl1   cl1_s cl1 cl1b vdd phase_gate
xg_cl2   cl2_s cl2 cl2b vdd phase_gate
xg_cl3   cl3_s cl3 cl3b vdd phase_gate
xg_cl4   cl4_s cl4 cl4b vdd phase_gate
xg_cl5   cl5_s cl5 cl5b vdd phase_gate

* ----------------------------------------------------------------------------
* Array
* ----------------------------------------------------------------------------
xarray  vdd vss vref inp inn vbn vbp vbpc rdp rdn
+ s1_0 s1_0b s1_1 s1_1b s1_2 s1_2b s1_3 s1_3b s1_4 s1_4b s1_5 s1_5b
+ s2_0 s2_0b s2_1 s2_1b s2_2 s2_2b s2_3 s2_3b s2_4 s2_4b s2_5 s2_5b
+ s3_0 s3_0b s3_1 s3_1b s3_2 s3_2b s3_3 s3_3b s3_4 s3_4b s3_5 s3_5b
+ d1 d1b d2 d2b d3 d3b r0 r0b r1 r1b r2 r2b
+ r3 r3b r4 r4b r5 r5b cl0 cl0b cl1 cl1b cl2 cl2b
+ cl3 cl3b cl4 cl4b cl5 cl5b
+ rhitap_array
