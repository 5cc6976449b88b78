* ----------------------------------------------------------------------------
* rhitap_gm_cell.spice -- half-weight degenerated transconductor cell
* ----------------------------------------------------------------------------
* A positive INP - INN drives current out of OUTP and into OUTN.

.subckt rhitap_gm_cell VDD VSS INP INN OUTP OUTN VBN VBP VBPC VCAS

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* gm/ID near 21 at 3.6 uA, for gm R/2 near 2.0 against 53 kOhm.
XM1   DN    INP   SP    VSS  sky130_fd_pr__nfet_01v8_lvt  w=11   l=1    nf=2  ad=1.595 as=3.19  pd=11.58 ps=23.16
XM2   DP    INN   SN    VSS  sky130_fd_pr__nfet_01v8_lvt  w=11   l=1    nf=2  ad=1.595 as=3.19  pd=11.58 ps=23.16

* ----------------------------------------------------------------------------
* NMOS cascodes
* ----------------------------------------------------------------------------
* The cascodes lift the output resistance from 9 to over 100 MOhm and hide
* the input drains, so a cell puts under 4 fF on each group node.
XM3   OUTN  VCAS  DN    VSS  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.5  nf=2  ad=0.435 as=0.87  pd=3.58  ps=7.16
XM4   OUTP  VCAS  DP    VSS  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.5  nf=2  ad=0.435 as=0.87  pd=3.58  ps=7.16

* ----------------------------------------------------------------------------
* Degeneration
* ----------------------------------------------------------------------------
* 53 kOhm. The extracted array dilutes each sample on about 150 fF of group
* node, which costs 1.7 dB, so the cell gives 22.7 uS and centres the
* extracted gain row. At w = 1 the sigma of R is 0.16%.
XR1   SP    SN    VSS        sky130_fd_pr__res_high_po    w=1    l=162

* ----------------------------------------------------------------------------
* Tail sources
* ----------------------------------------------------------------------------
* 9 fingers of 0.8 um against 25 in the 10 uA reference diode give 3.6 uA.
* L = 4 holds the tail within 1% while its drain moves from 0.3 to 0.4 V.
XM5   SP    VBN   TP    VSS  sky130_fd_pr__nfet_01v8      w=7.2  l=4    nf=9  ad=1.16  as=1.16  pd=10.9  ps=10.9
XM6   SN    VBN   TN    VSS  sky130_fd_pr__nfet_01v8      w=7.2  l=4    nf=9  ad=1.16  as=1.16  pd=10.9  ps=10.9
* 19.7 kOhm drops 71 mV and cuts the tail's noise current about threefold.
* Every device on the VBN and IBIAS lines in the bias block drops the same.
XR2   TP    VSS   VSS        sky130_fd_pr__res_high_po    w=1    l=61
XR3   TN    VSS   VSS        sky130_fd_pr__res_high_po    w=1    l=61

* ----------------------------------------------------------------------------
* Cascoded PMOS loads
* ----------------------------------------------------------------------------
* Same size as the load reference in the bias block, one tail current each.
XM7   PP    VBP   VDD   VDD  sky130_fd_pr__pfet_01v8      w=8    l=2    nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16
XM8   PN    VBP   VDD   VDD  sky130_fd_pr__pfet_01v8      w=8    l=2    nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16
* Narrow, to keep the drains small on the group node.
XM9   OUTN  VBPC  PP    VDD  sky130_fd_pr__pfet_01v8      w=3    l=0.5  nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
XM10  OUTP  VBPC  PN    VDD  sky130_fd_pr__pfet_01v8      w=3    l=0.5  nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58

.ends rhitap_gm_cell
