* ----------------------------------------------------------------------------
* rhitap_driver.spice -- clock buffer, gap pulse and switch gate drivers
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------
* Drain and source areas assume a 0.29 um diffusion beside every gate.
.subckt rhitap_driver_inv A Y VDD VSS wn=0.5 wp=1
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+   ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+   ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends rhitap_driver_inv

.subckt rhitap_driver_nand A B Y VDD VSS wn=1 wp=1
xmpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+    ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+    ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmna Y A mid VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+    ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xmnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+    ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends rhitap_driver_nand

.subckt rhitap_driver_nor A B Y VDD VSS wn=0.5 wp=2
xmpa mid A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+    ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmpb Y B mid VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+    ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmna Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+    ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xmnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+    ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends rhitap_driver_nor

* gate capacitance of a delay stage, about 5 fF
.subckt rhitap_driver_load A VDD VSS
xmp VDD A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn VSS A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rhitap_driver_load

* ----------------------------------------------------------------------------
* Output stages
* ----------------------------------------------------------------------------
* Each output gate takes the enable and a copy delayed by four inverters, so a
* switch opens on the direct path and closes only after the delay, at every
* corner. An input glitch shorter than the delay never reaches the switch.
*
* Sizes, W in um at L 0.15:
*   taps 1 and 4      0.7/1.4   each also drives an output gate input
*   taps 2, 3 and 5   0.42/0.84 minimum, they only set the delay
*   output NOR (EN)   1.5/3     one 1.5 um NMOS opens the two 4 um NMOS gates
*                               and 20 fF of route in about 50 ps, the series
*                               PMOS close them more slowly
*   output NAND (ENB) 1.5/3     one 3 um PMOS opens the two 4 um PMOS gates,
*                               the series NMOS close them more slowly

* enable active low at ON_B
.subckt rhitap_driver_out_low ON_B EN ENB VDD VSS
xtap1 ON_B tap1 VDD VSS     rhitap_driver_inv  wn=0.7  wp=1.4
xtap2 tap1 tap2 VDD VSS     rhitap_driver_inv  wn=0.42 wp=0.84
xtap3 tap2 tap3 VDD VSS     rhitap_driver_inv  wn=0.42 wp=0.84
xtap4 tap3 tap4 VDD VSS     rhitap_driver_inv  wn=0.7  wp=1.4
xtap5 tap4 tap5 VDD VSS     rhitap_driver_inv  wn=0.42 wp=0.84
xen   ON_B tap4 EN  VDD VSS rhitap_driver_nor  wn=1.5  wp=3
xenb  tap1 tap5 ENB VDD VSS rhitap_driver_nand wn=1.5  wp=3
.ends rhitap_driver_out_low

* enable active high at ON
.subckt rhitap_driver_out_high ON EN ENB VDD VSS
xtap1 ON   tap1 VDD VSS     rhitap_driver_inv  wn=0.7  wp=1.4
xtap2 tap1 tap2 VDD VSS     rhitap_driver_inv  wn=0.42 wp=0.84
xtap3 tap2 tap3 VDD VSS     rhitap_driver_inv  wn=0.42 wp=0.84
xtap4 tap3 tap4 VDD VSS     rhitap_driver_inv  wn=0.7  wp=1.4
xtap5 tap4 tap5 VDD VSS     rhitap_driver_inv  wn=0.42 wp=0.84
xen   tap1 tap5 EN  VDD VSS rhitap_driver_nor  wn=1.5  wp=3
xenb  ON   tap4 ENB VDD VSS rhitap_driver_nand wn=1.5  wp=3
.ends rhitap_driver_out_high

* ----------------------------------------------------------------------------
* Phase drivers
* ----------------------------------------------------------------------------
* The input gates are small, 1 um or less, to keep the sequencer's load near
* 2 fF a phase. The read and clear inverter is wider because it alone drives
* tap 1 and the output NOR.

* steer, forced open while GAPB is low
.subckt rhitap_driver_steer PHASE GAPB EN ENB VDD VSS
xgate PHASE GAPB on_b VDD VSS rhitap_driver_nand wn=1   wp=1
xout  on_b EN ENB VDD VSS     rhitap_driver_out_low
.ends rhitap_driver_steer

* dump, forced closed while GAPB is low
.subckt rhitap_driver_dump PHASE GAPB EN ENB VDD VSS
xinv  PHASE phase_b VDD VSS    rhitap_driver_inv  wn=0.5 wp=1
xgate phase_b GAPB on VDD VSS  rhitap_driver_nand wn=1   wp=1
xout  on EN ENB VDD VSS        rhitap_driver_out_high
.ends rhitap_driver_dump

* read and clear
.subckt rhitap_driver_plain PHASE EN ENB VDD VSS
xinv  PHASE on_b VDD VSS       rhitap_driver_inv  wn=0.7 wp=1.4
xout  on_b EN ENB VDD VSS      rhitap_driver_out_low
.ends rhitap_driver_plain

* ----------------------------------------------------------------------------
* Driver block
* ----------------------------------------------------------------------------
.subckt rhitap_driver VDD VSS CLK CLKS
+ S1_0 S1_1 S1_2 S1_3 S1_4 S1_5
+ S2_0 S2_1 S2_2 S2_3 S2_4 S2_5
+ S3_0 S3_1 S3_2 S3_3 S3_4 S3_5
+ D1 D2 D3
+ R0 R1 R2 R3 R4 R5
+ CL0 CL1 CL2 CL3 CL4 CL5
+ EN_S1_0 ENB_S1_0 EN_S1_1 ENB_S1_1 EN_S1_2 ENB_S1_2
+ EN_S1_3 ENB_S1_3 EN_S1_4 ENB_S1_4 EN_S1_5 ENB_S1_5
+ EN_S2_0 ENB_S2_0 EN_S2_1 ENB_S2_1 EN_S2_2 ENB_S2_2
+ EN_S2_3 ENB_S2_3 EN_S2_4 ENB_S2_4 EN_S2_5 ENB_S2_5
+ EN_S3_0 ENB_S3_0 EN_S3_1 ENB_S3_1 EN_S3_2 ENB_S3_2
+ EN_S3_3 ENB_S3_3 EN_S3_4 ENB_S3_4 EN_S3_5 ENB_S3_5
+ EN_D1 ENB_D1 EN_D2 ENB_D2 EN_D3 ENB_D3
+ EN_R0 ENB_R0 EN_R1 ENB_R1 EN_R2 ENB_R2
+ EN_R3 ENB_R3 EN_R4 ENB_R4 EN_R5 ENB_R5
+ EN_CL0 ENB_CL0 EN_CL1 ENB_CL1 EN_CL2 ENB_CL2
+ EN_CL3 ENB_CL3 EN_CL4 ENB_CL4 EN_CL5 ENB_CL5

* clock input and sequencer clock
* CLKS drives the clock pins of 24 flops, about 43 fF, and its route
xclkin  CLK   clk_b VDD VSS       rhitap_driver_inv  wn=1    wp=2
xclks   clk_b CLKS  VDD VSS       rhitap_driver_inv  wn=3    wp=6
xclkgap clk_b clk_p VDD VSS       rhitap_driver_inv  wn=1    wp=2

* gap delay line
* Nine minimum stages, each loaded by a gate pair, give a pulse of 1.1 ns at
* tt, 1.6 ns at ss_cold and 0.84 ns at ff_hot. Its end must come after the
* slowest sequencer output has settled, and the dump gates stay closed for
* the pulse less the close delay, 0.6 to 1.2 ns.
xdelay1 clk_p late1  VDD VSS      rhitap_driver_inv  wn=0.42 wp=0.84
xdelay2 late1 late2  VDD VSS      rhitap_driver_inv  wn=0.42 wp=0.84
xdelay3 late2 late3  VDD VSS      rhitap_driver_inv  wn=0.42 wp=0.84
xdelay4 late3 late4  VDD VSS      rhitap_driver_inv  wn=0.42 wp=0.84
xdelay5 late4 late5  VDD VSS      rhitap_driver_inv  wn=0.42 wp=0.84
xdelay6 late5 late6  VDD VSS      rhitap_driver_inv  wn=0.42 wp=0.84
xdelay7 late6 late7  VDD VSS      rhitap_driver_inv  wn=0.42 wp=0.84
xdelay8 late7 late8  VDD VSS      rhitap_driver_inv  wn=0.42 wp=0.84
xdelay9 late8 late_b VDD VSS      rhitap_driver_inv  wn=0.42 wp=0.84
xload1  late1 VDD VSS             rhitap_driver_load
xload2  late2 VDD VSS             rhitap_driver_load
xload3  late3 VDD VSS             rhitap_driver_load
xload4  late4 VDD VSS             rhitap_driver_load
xload5  late5 VDD VSS             rhitap_driver_load
xload6  late6 VDD VSS             rhitap_driver_load
xload7  late7 VDD VSS             rhitap_driver_load
xload8  late8 VDD VSS             rhitap_driver_load

* gap pulse
* GAPB drives 21 driver inputs, about 40 fF, and its route. The series NMOS
* are wide so the gap starts early, well before the sequencer outputs move.
xgap    clk_p late_b GAPB VDD VSS rhitap_driver_nand wn=4    wp=3
* estimated wire load, GAPB route past 21 drivers
cgapb   GAPB VSS 30f

* steer drivers
xs1_0 S1_0 GAPB EN_S1_0 ENB_S1_0 VDD VSS rhitap_driver_steer
xs1_1 S1_1 GAPB EN_S1_1 ENB_S1_1 VDD VSS rhitap_driver_steer
xs1_2 S1_2 GAPB EN_S1_2 ENB_S1_2 VDD VSS rhitap_driver_steer
xs1_3 S1_3 GAPB EN_S1_3 ENB_S1_3 VDD VSS rhitap_driver_steer
xs1_4 S1_4 GAPB EN_S1_4 ENB_S1_4 VDD VSS rhitap_driver_steer
xs1_5 S1_5 GAPB EN_S1_5 ENB_S1_5 VDD VSS rhitap_driver_steer
xs2_0 S2_0 GAPB EN_S2_0 ENB_S2_0 VDD VSS rhitap_driver_steer
xs2_1 S2_1 GAPB EN_S2_1 ENB_S2_1 VDD VSS rhitap_driver_steer
xs2_2 S2_2 GAPB EN_S2_2 ENB_S2_2 VDD VSS rhitap_driver_steer
xs2_3 S2_3 GAPB EN_S2_3 ENB_S2_3 VDD VSS rhitap_driver_steer
xs2_4 S2_4 GAPB EN_S2_4 ENB_S2_4 VDD VSS rhitap_driver_steer
xs2_5 S2_5 GAPB EN_S2_5 ENB_S2_5 VDD VSS rhitap_driver_steer
xs3_0 S3_0 GAPB EN_S3_0 ENB_S3_0 VDD VSS rhitap_driver_steer
xs3_1 S3_1 GAPB EN_S3_1 ENB_S3_1 VDD VSS rhitap_driver_steer
xs3_2 S3_2 GAPB EN_S3_2 ENB_S3_2 VDD VSS rhitap_driver_steer
xs3_3 S3_3 GAPB EN_S3_3 ENB_S3_3 VDD VSS rhitap_driver_steer
xs3_4 S3_4 GAPB EN_S3_4 ENB_S3_4 VDD VSS rhitap_driver_steer
xs3_5 S3_5 GAPB EN_S3_5 ENB_S3_5 VDD VSS rhitap_driver_steer

* dump drivers
xd1 D1 GAPB EN_D1 ENB_D1 VDD VSS rhitap_driver_dump
xd2 D2 GAPB EN_D2 ENB_D2 VDD VSS rhitap_driver_dump
xd3 D3 GAPB EN_D3 ENB_D3 VDD VSS rhitap_driver_dump

* read and clear drivers
xr0  R0  EN_R0  ENB_R0  VDD VSS rhitap_driver_plain
xr1  R1  EN_R1  ENB_R1  VDD VSS rhitap_driver_plain
xr2  R2  EN_R2  ENB_R2  VDD VSS rhitap_driver_plain
xr3  R3  EN_R3  ENB_R3  VDD VSS rhitap_driver_plain
xr4  R4  EN_R4  ENB_R4  VDD VSS rhitap_driver_plain
xr5  R5  EN_R5  ENB_R5  VDD VSS rhitap_driver_plain
xcl0 CL0 EN_CL0 ENB_CL0 VDD VSS rhitap_driver_plain
xcl1 CL1 EN_CL1 ENB_CL1 VDD VSS rhitap_driver_plain
xcl2 CL2 EN_CL2 ENB_CL2 VDD VSS rhitap_driver_plain
xcl3 CL3 EN_CL3 ENB_CL3 VDD VSS rhitap_driver_plain
xcl4 CL4 EN_CL4 ENB_CL4 VDD VSS rhitap_driver_plain
xcl5 CL5 EN_CL5 ENB_CL5 VDD VSS rhitap_driver_plain

.ends rhitap_driver
