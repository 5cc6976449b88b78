* ----------------------------------------------------------------------------
* rhitap_array.spice -- transconductor array, commutator and capacitor pairs
* ----------------------------------------------------------------------------
* Every switch body sits at VREF. The NMOS devices are in an isolated p-well
* over deep n-well, and the PMOS devices in an n-well tied to VREF. At 1.62 V
* and -20 C a substrate-tied 4/0.15 pair reaches 40 kOhm at 0.9 V. These stay
* under 5.3 kOhm (steer, read, clear) and 1.3 kOhm (dump) from 0.8 to 1.05 V.

.include rhitap_gm_cell.spice

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------
* Steer, read and clear gate. Small, to keep the group nodes light. The PMOS
* is low-threshold at its minimum length, and its gate load stays that of a
* 4/0.15 pfet_01v8. Its flatter resistance across 0.8 to 1.05 V keeps the
* node loss of a steered group the same for every group.
.subckt rhitap_switch A B ON ONB WELL
XN   A  ON   B  WELL  sky130_fd_pr__nfet_01v8_lvt  w=2  l=0.15  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
XP   A  ONB  B  WELL  sky130_fd_pr__pfet_01v8_lvt  w=2  l=0.35  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
.ends rhitap_switch

* Dump gate. At 1.62 V and -20 C a node above VREF is pulled back mostly by
* the PMOS, so it is a low-threshold device twice the width of the NMOS. Its
* gate is about 22 fF, so each D1B to D3B driver output carries 44 fF of gate.
.subckt rhitap_dump_switch A B ON ONB WELL
XN   A  ON   B  WELL  sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.15  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XP   A  ONB  B  WELL  sky130_fd_pr__pfet_01v8_lvt  w=8  l=0.35  nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16
.ends rhitap_dump_switch

* ----------------------------------------------------------------------------
* Array
* ----------------------------------------------------------------------------
.subckt rhitap_array VDD VSS VREF INP INN VBN VBP VBPC RDP RDN
+ S1_0 S1_0B S1_1 S1_1B S1_2 S1_2B S1_3 S1_3B S1_4 S1_4B S1_5 S1_5B
+ S2_0 S2_0B S2_1 S2_1B S2_2 S2_2B S2_3 S2_3B S2_4 S2_4B S2_5 S2_5B
+ S3_0 S3_0B S3_1 S3_1B S3_2 S3_2B S3_3 S3_3B S3_4 S3_4B S3_5 S3_5B
+ D1 D1B D2 D2B D3 D3B
+ R0 R0B R1 R1B R2 R2B R3 R3B R4 R4B R5 R5B
+ CL0 CL0B CL1 CL1B CL2 CL2B CL3 CL3B CL4 CL4B CL5 CL5B

* ----------------------------------------------------------------------------
* Cascode gate
* ----------------------------------------------------------------------------
* One load current through 85 kOhm puts VCAS 0.3 V above VREF, which leaves the
* input pair 0.18 to 0.22 V of drain-source voltage at every corner. The shift
* rides on VREF because the input common mode is 0.9 V by the mixer's design.
* VREF sinks the 3.6 uA.
XCAS1  CASS   VBP    VDD    VDD   sky130_fd_pr__pfet_01v8  w=8  l=2    nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16
XCAS2  VCAS   VBPC   CASS   VDD   sky130_fd_pr__pfet_01v8  w=3  l=0.5  nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
XCAS3  VCAS   VREF   VSS          sky130_fd_pr__res_high_po w=1 l=260

* ----------------------------------------------------------------------------
* Transconductor cells, placed 3 3 3 2 2 1 1 2 2 3 3 3
* ----------------------------------------------------------------------------
XG3A   VDD VSS INP INN G3P G3N VBN VBP VBPC VCAS rhitap_gm_cell
XG3B   VDD VSS INP INN G3P G3N VBN VBP VBPC VCAS rhitap_gm_cell
XG3C   VDD VSS INP INN G3P G3N VBN VBP VBPC VCAS rhitap_gm_cell
XG2A   VDD VSS INP INN G2P G2N VBN VBP VBPC VCAS rhitap_gm_cell
XG2B   VDD VSS INP INN G2P G2N VBN VBP VBPC VCAS rhitap_gm_cell
XG1A   VDD VSS INP INN G1P G1N VBN VBP VBPC VCAS rhitap_gm_cell
XG1B   VDD VSS INP INN G1P G1N VBN VBP VBPC VCAS rhitap_gm_cell
XG2C   VDD VSS INP INN G2P G2N VBN VBP VBPC VCAS rhitap_gm_cell
XG2D   VDD VSS INP INN G2P G2N VBN VBP VBPC VCAS rhitap_gm_cell
XG3D   VDD VSS INP INN G3P G3N VBN VBP VBPC VCAS rhitap_gm_cell
XG3E   VDD VSS INP INN G3P G3N VBN VBP VBPC VCAS rhitap_gm_cell
XG3F   VDD VSS INP INN G3P G3N VBN VBP VBPC VCAS rhitap_gm_cell

* ----------------------------------------------------------------------------
* Dummy cell outputs
* ----------------------------------------------------------------------------
* G1 and G2 carry the output devices of 4 and 2 idle cells, switched off, so
* that each group node sees six cell outputs like G3. The NMOS copies are
* 4.5 um wide, not 3, to stand in for the channel charge of a conducting
* cascode. The three nodes then agree within 0.3 fF at every corner.
XDN1P1  G1P  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=4.5  l=0.5  nf=2  ad=0.6525 as=1.305 pd=5.08  ps=10.16
XDP1P1  G1P  VDD  VDD  VDD  sky130_fd_pr__pfet_01v8      w=3    l=0.5  nf=1  ad=0.87   as=0.87  pd=6.58  ps=6.58
XDN1N1  G1N  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=4.5  l=0.5  nf=2  ad=0.6525 as=1.305 pd=5.08  ps=10.16
XDP1N1  G1N  VDD  VDD  VDD  sky130_fd_pr__pfet_01v8      w=3    l=0.5  nf=1  ad=0.87   as=0.87  pd=6.58  ps=6.58
XDN1P2  G1P  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=4.5  l=0.5  nf=2  ad=0.6525 as=1.305 pd=5.08  ps=10.16
XDP1P2  G1P  VDD  VDD  VDD  sky130_fd_pr__pfet_01v8      w=3    l=0.5  nf=1  ad=0.87   as=0.87  pd=6.58  ps=6.58
XDN1N2  G1N  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=4.5  l=0.5  nf=2  ad=0.6525 as=1.305 pd=5.08  ps=10.16
XDP1N2  G1N  VDD  VDD  VDD  sky130_fd_pr__pfet_01v8      w=3    l=0.5  nf=1  ad=0.87   as=0.87  pd=6.58  ps=6.58
XDN1P3  G1P  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=4.5  l=0.5  nf=2  ad=0.6525 as=1.305 pd=5.08  ps=10.16
XDP1P3  G1P  VDD  VDD  VDD  sky130_fd_pr__pfet_01v8      w=3    l=0.5  nf=1  ad=0.87   as=0.87  pd=6.58  ps=6.58
XDN1N3  G1N  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=4.5  l=0.5  nf=2  ad=0.6525 as=1.305 pd=5.08  ps=10.16
XDP1N3  G1N  VDD  VDD  VDD  sky130_fd_pr__pfet_01v8      w=3    l=0.5  nf=1  ad=0.87   as=0.87  pd=6.58  ps=6.58
XDN1P4  G1P  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=4.5  l=0.5  nf=2  ad=0.6525 as=1.305 pd=5.08  ps=10.16
XDP1P4  G1P  VDD  VDD  VDD  sky130_fd_pr__pfet_01v8      w=3    l=0.5  nf=1  ad=0.87   as=0.87  pd=6.58  ps=6.58
XDN1N4  G1N  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=4.5  l=0.5  nf=2  ad=0.6525 as=1.305 pd=5.08  ps=10.16
XDP1N4  G1N  VDD  VDD  VDD  sky130_fd_pr__pfet_01v8      w=3    l=0.5  nf=1  ad=0.87   as=0.87  pd=6.58  ps=6.58
XDN2P1  G2P  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=4.5  l=0.5  nf=2  ad=0.6525 as=1.305 pd=5.08  ps=10.16
XDP2P1  G2P  VDD  VDD  VDD  sky130_fd_pr__pfet_01v8      w=3    l=0.5  nf=1  ad=0.87   as=0.87  pd=6.58  ps=6.58
XDN2N1  G2N  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=4.5  l=0.5  nf=2  ad=0.6525 as=1.305 pd=5.08  ps=10.16
XDP2N1  G2N  VDD  VDD  VDD  sky130_fd_pr__pfet_01v8      w=3    l=0.5  nf=1  ad=0.87   as=0.87  pd=6.58  ps=6.58
XDN2P2  G2P  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=4.5  l=0.5  nf=2  ad=0.6525 as=1.305 pd=5.08  ps=10.16
XDP2P2  G2P  VDD  VDD  VDD  sky130_fd_pr__pfet_01v8      w=3    l=0.5  nf=1  ad=0.87   as=0.87  pd=6.58  ps=6.58
XDN2N2  G2N  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=4.5  l=0.5  nf=2  ad=0.6525 as=1.305 pd=5.08  ps=10.16
XDP2N2  G2N  VDD  VDD  VDD  sky130_fd_pr__pfet_01v8      w=3    l=0.5  nf=1  ad=0.87   as=0.87  pd=6.58  ps=6.58

* ----------------------------------------------------------------------------
* Steer gates, group to capacitor pair
* ----------------------------------------------------------------------------
XS10P  G1P  CAP0P  S1_0  S1_0B  VREF  rhitap_switch
XS10N  G1N  CAP0N  S1_0  S1_0B  VREF  rhitap_switch
XS11P  G1P  CAP1P  S1_1  S1_1B  VREF  rhitap_switch
XS11N  G1N  CAP1N  S1_1  S1_1B  VREF  rhitap_switch
XS12P  G1P  CAP2P  S1_2  S1_2B  VREF  rhitap_switch
XS12N  G1N  CAP2N  S1_2  S1_2B  VREF  rhitap_switch
XS13P  G1P  CAP3P  S1_3  S1_3B  VREF  rhitap_switch
XS13N  G1N  CAP3N  S1_3  S1_3B  VREF  rhitap_switch
XS14P  G1P  CAP4P  S1_4  S1_4B  VREF  rhitap_switch
XS14N  G1N  CAP4N  S1_4  S1_4B  VREF  rhitap_switch
XS15P  G1P  CAP5P  S1_5  S1_5B  VREF  rhitap_switch
XS15N  G1N  CAP5N  S1_5  S1_5B  VREF  rhitap_switch
XS20P  G2P  CAP0P  S2_0  S2_0B  VREF  rhitap_switch
XS20N  G2N  CAP0N  S2_0  S2_0B  VREF  rhitap_switch
XS21P  G2P  CAP1P  S2_1  S2_1B  VREF  rhitap_switch
XS21N  G2N  CAP1N  S2_1  S2_1B  VREF  rhitap_switch
XS22P  G2P  CAP2P  S2_2  S2_2B  VREF  rhitap_switch
XS22N  G2N  CAP2N  S2_2  S2_2B  VREF  rhitap_switch
XS23P  G2P  CAP3P  S2_3  S2_3B  VREF  rhitap_switch
XS23N  G2N  CAP3N  S2_3  S2_3B  VREF  rhitap_switch
XS24P  G2P  CAP4P  S2_4  S2_4B  VREF  rhitap_switch
XS24N  G2N  CAP4N  S2_4  S2_4B  VREF  rhitap_switch
XS25P  G2P  CAP5P  S2_5  S2_5B  VREF  rhitap_switch
XS25N  G2N  CAP5N  S2_5  S2_5B  VREF  rhitap_switch
XS30P  G3P  CAP0P  S3_0  S3_0B  VREF  rhitap_switch
XS30N  G3N  CAP0N  S3_0  S3_0B  VREF  rhitap_switch
XS31P  G3P  CAP1P  S3_1  S3_1B  VREF  rhitap_switch
XS31N  G3N  CAP1N  S3_1  S3_1B  VREF  rhitap_switch
XS32P  G3P  CAP2P  S3_2  S3_2B  VREF  rhitap_switch
XS32N  G3N  CAP2N  S3_2  S3_2B  VREF  rhitap_switch
XS33P  G3P  CAP3P  S3_3  S3_3B  VREF  rhitap_switch
XS33N  G3N  CAP3N  S3_3  S3_3B  VREF  rhitap_switch
XS34P  G3P  CAP4P  S3_4  S3_4B  VREF  rhitap_switch
XS34N  G3N  CAP4N  S3_4  S3_4B  VREF  rhitap_switch
XS35P  G3P  CAP5P  S3_5  S3_5B  VREF  rhitap_switch
XS35N  G3N  CAP5N  S3_5  S3_5B  VREF  rhitap_switch

* ----------------------------------------------------------------------------
* Dump gates, group to VREF
* ----------------------------------------------------------------------------
XD1P   G1P  VREF    D1  D1B  VREF  rhitap_dump_switch
XD1N   G1N  VREF    D1  D1B  VREF  rhitap_dump_switch
XD2P   G2P  VREF    D2  D2B  VREF  rhitap_dump_switch
XD2N   G2N  VREF    D2  D2B  VREF  rhitap_dump_switch
XD3P   G3P  VREF    D3  D3B  VREF  rhitap_dump_switch
XD3N   G3N  VREF    D3  D3B  VREF  rhitap_dump_switch

* ----------------------------------------------------------------------------
* Read gates, capacitor pair to read bus
* ----------------------------------------------------------------------------
XR0P   CAP0P  RDP    R0  R0B  VREF  rhitap_switch
XR0N   CAP0N  RDN    R0  R0B  VREF  rhitap_switch
XR1P   CAP1P  RDP    R1  R1B  VREF  rhitap_switch
XR1N   CAP1N  RDN    R1  R1B  VREF  rhitap_switch
XR2P   CAP2P  RDP    R2  R2B  VREF  rhitap_switch
XR2N   CAP2N  RDN    R2  R2B  VREF  rhitap_switch
XR3P   CAP3P  RDP    R3  R3B  VREF  rhitap_switch
XR3N   CAP3N  RDN    R3  R3B  VREF  rhitap_switch
XR4P   CAP4P  RDP    R4  R4B  VREF  rhitap_switch
XR4N   CAP4N  RDN    R4  R4B  VREF  rhitap_switch
XR5P   CAP5P  RDP    R5  R5B  VREF  rhitap_switch
XR5N   CAP5N  RDN    R5  R5B  VREF  rhitap_switch

* ----------------------------------------------------------------------------
* Clear gates, capacitor pair to VREF
* ----------------------------------------------------------------------------
XCL0P  CAP0P  VREF    CL0  CL0B  VREF  rhitap_switch
XCL0N  CAP0N  VREF    CL0  CL0B  VREF  rhitap_switch
XCL1P  CAP1P  VREF    CL1  CL1B  VREF  rhitap_switch
XCL1N  CAP1N  VREF    CL1  CL1B  VREF  rhitap_switch
XCL2P  CAP2P  VREF    CL2  CL2B  VREF  rhitap_switch
XCL2N  CAP2N  VREF    CL2  CL2B  VREF  rhitap_switch
XCL3P  CAP3P  VREF    CL3  CL3B  VREF  rhitap_switch
XCL3N  CAP3N  VREF    CL3  CL3B  VREF  rhitap_switch
XCL4P  CAP4P  VREF    CL4  CL4B  VREF  rhitap_switch
XCL4N  CAP4N  VREF    CL4  CL4B  VREF  rhitap_switch
XCL5P  CAP5P  VREF    CL5  CL5B  VREF  rhitap_switch
XCL5N  CAP5N  VREF    CL5  CL5B  VREF  rhitap_switch

* ----------------------------------------------------------------------------
* Integration capacitors
* ----------------------------------------------------------------------------
* 32.50 um square is 2.13 pF, and the lines and gates on the capacitor side
* bring each node to about 2.22 pF at tt, which centres the gain row between
* 9 and 15 dB. The side must equal CAP_SIDE in the layout script. Top plate on
* the signal, bottom plate (met3) on VSS.
.param cap_side = 32.50
XC0P   CAP0P  VSS   sky130_fd_pr__cap_mim_m3_1  w={cap_side}  l={cap_side}
XC0N   CAP0N  VSS   sky130_fd_pr__cap_mim_m3_1  w={cap_side}  l={cap_side}
XC1P   CAP1P  VSS   sky130_fd_pr__cap_mim_m3_1  w={cap_side}  l={cap_side}
XC1N   CAP1N  VSS   sky130_fd_pr__cap_mim_m3_1  w={cap_side}  l={cap_side}
XC2P   CAP2P  VSS   sky130_fd_pr__cap_mim_m3_1  w={cap_side}  l={cap_side}
XC2N   CAP2N  VSS   sky130_fd_pr__cap_mim_m3_1  w={cap_side}  l={cap_side}
XC3P   CAP3P  VSS   sky130_fd_pr__cap_mim_m3_1  w={cap_side}  l={cap_side}
XC3N   CAP3N  VSS   sky130_fd_pr__cap_mim_m3_1  w={cap_side}  l={cap_side}
XC4P   CAP4P  VSS   sky130_fd_pr__cap_mim_m3_1  w={cap_side}  l={cap_side}
XC4N   CAP4N  VSS   sky130_fd_pr__cap_mim_m3_1  w={cap_side}  l={cap_side}
XC5P   CAP5P  VSS   sky130_fd_pr__cap_mim_m3_1  w={cap_side}  l={cap_side}
XC5N   CAP5N  VSS   sky130_fd_pr__cap_mim_m3_1  w={cap_side}  l={cap_side}

.ends rhitap_array
