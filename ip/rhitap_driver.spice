* ----------------------------------------------------------------------------
* rhitap_driver.spice -- retiming flops, gap pulses and switch gate drivers
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------
* Drain and source areas assume a 0.29 um diffusion beside every gate.
.subckt rhitap_driver_inv A Y VDD VSS wn=0.5 wp=1 l=0.15
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l}
+   ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l}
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

* ----------------------------------------------------------------------------
* Retiming flop
* ----------------------------------------------------------------------------
* Static master-slave with transmission gates and weak keepers, 12 devices.
* It takes D at the rising edge of CKP, or of CKN with the clocks swapped. The
* keepers are 2 um long, because with 1 um the pass gate could not write over
* them at ss_cold. The pass PMOS are twice the NMOS for the same reason.
.subckt rhitap_driver_flop D Q QB CKP CKN VDD VSS
* master, open while CKP is low
xmtn D    CKN  m    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp D    CKP  m    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi  m    mb   VDD VSS  rhitap_driver_inv wn=0.42 wp=0.84
xmkp m    mb   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkn m    mb   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while CKP is high
xstn mb   CKP  QB   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstp mb   CKN  QB   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsi  QB   Q    VDD VSS  rhitap_driver_inv wn=0.42 wp=0.84
xskp QB   Q    VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xskn QB   Q    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rhitap_driver_flop

* ----------------------------------------------------------------------------
* Phase drivers
* ----------------------------------------------------------------------------
* Steer, read and clear: EN is the retimed phase, forced low while WIDE is
* high. The series PMOS of the NOR turn a switch on more slowly than its NMOS
* turn it off.
.subckt rhitap_driver_gated PHASE WIDE CKP CKN EN ENB VDD VSS
xflop PHASE q   qb  CKP CKN VDD VSS rhitap_driver_flop
xen   qb   WIDE EN  VDD VSS         rhitap_driver_nor wn=1 wp=2   $ two switch gates and 20 fF of route
xenb  EN   ENB      VDD VSS         rhitap_driver_inv wn=1 wp=2
.ends rhitap_driver_gated

* Dump: ENB is the inverted phase, forced low while DUMP is high. ENB carries
* 44 fF of dump gate, so the NOR is twice the size.
.subckt rhitap_driver_dump PHASE DUMP CKP CKN EN ENB VDD VSS
xflop PHASE q   qb  CKP CKN VDD VSS rhitap_driver_flop
xenb  q    DUMP ENB VDD VSS         rhitap_driver_nor wn=2 wp=4
xen   ENB  EN       VDD VSS         rhitap_driver_inv wn=1 wp=2
.ends rhitap_driver_dump

* ----------------------------------------------------------------------------
* Driver block
* ----------------------------------------------------------------------------
.subckt rhitap_driver VDD VSS CLK CLKS
+ S1_0 S1_1 S1_2 S1_3 S1_4 S1_5
+ S2_0 S2_1 S2_2 S2_3 S2_4 S2_5
+ S3_0 S3_1 S3_2 S3_3 S3_4 S3_5
+ D1 D2 D3 R0 R1 R2
+ R3 R4 R5 CL0 CL1 CL2
+ CL3 CL4 CL5 LR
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
+ SAMPLE

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------
* CK is the one node that both the gap pulses and the retiming flops start
* from. The flop clock is delayed by two stages so that the flops move only
* after the dump pulse holds every dump gate. CLKS leaves after the flop
* clock, so the sequencer's outputs can't change before the masters close.
xclkin  CLK    clk_b  VDD VSS          rhitap_driver_inv  wn=1    wp=2
xck     clk_b  CK     VDD VSS          rhitap_driver_inv  wn=2    wp=4
xlate1  CK     late_b VDD VSS          rhitap_driver_inv  wn=0.42 wp=0.84 l=0.5   $ flops move 0.1 ns after DUMP at ff_hot
xlate2  late_b late   VDD VSS          rhitap_driver_inv  wn=0.42 wp=0.84 l=0.35
xckn    late   CKN    VDD VSS          rhitap_driver_inv  wn=2    wp=4            $ 68 pass gates, about 50 fF, and route
xckp    CKN    CKP    VDD VSS          rhitap_driver_inv  wn=2    wp=4
xclks   CKN    CLKS   VDD VSS          rhitap_driver_inv  wn=3    wp=6            $ 24 sequencer flop clock pins and route
* estimated wire loads, flop clocks across 34 drivers
cwckn   CKN    VSS    30f
cwckp   CKP    VSS    30f

* ----------------------------------------------------------------------------
* Gap pulses
* ----------------------------------------------------------------------------
* One delay line gives both pulses. WIDE runs from CK to tap 13 and holds
* every steer, read and clear switch open. DUMP runs from tap 3 to tap 12 and
* closes every dump switch inside it. The three stages at its start cover the
* extra inverter between EN and ENB of a steer switch, and tap 2 is longer so
* that they cover it at ff_cold. Tap 6 is a short stage that trims DUMP to
* just over 0.5 ns at ff_cold. Tap 13 is a long stage that keeps WIDE at least
* 0.15 ns past DUMP at ff_hot.
xtap1   CK     tap1   VDD VSS          rhitap_driver_inv  wn=0.42 wp=0.84 l=0.35
xtap2   tap1   tap2   VDD VSS          rhitap_driver_inv  wn=0.42 wp=0.84 l=0.45
xtap3   tap2   tap3   VDD VSS          rhitap_driver_inv  wn=0.42 wp=0.84 l=0.35
xtap4   tap3   tap4   VDD VSS          rhitap_driver_inv  wn=0.42 wp=0.84 l=0.35
xtap5   tap4   tap5   VDD VSS          rhitap_driver_inv  wn=0.42 wp=0.84 l=0.35
xtap6   tap5   tap6   VDD VSS          rhitap_driver_inv  wn=0.42 wp=0.84 l=0.15
xtap7   tap6   tap7   VDD VSS          rhitap_driver_inv  wn=0.42 wp=0.84 l=0.35
xtap8   tap7   tap8   VDD VSS          rhitap_driver_inv  wn=0.42 wp=0.84 l=0.35
xtap9   tap8   tap9   VDD VSS          rhitap_driver_inv  wn=0.42 wp=0.84 l=0.35
xtap10  tap9   tap10  VDD VSS          rhitap_driver_inv  wn=0.42 wp=0.84 l=0.35
xtap11  tap10  tap11  VDD VSS          rhitap_driver_inv  wn=0.42 wp=0.84 l=0.35
xtap12  tap11  tap12  VDD VSS          rhitap_driver_inv  wn=0.42 wp=0.84 l=0.35
xtap13  tap12  tap13  VDD VSS          rhitap_driver_inv  wn=0.42 wp=0.84 l=0.5

xwideb  CK     tap13  WIDE_B VDD VSS   rhitap_driver_nand wn=2    wp=2
xwide   WIDE_B WIDE   VDD VSS          rhitap_driver_inv  wn=4    wp=8            $ 30 NOR inputs, about 110 fF, and route
xdump   tap3   tap12  DUMP   VDD VSS   rhitap_driver_nor  wn=1    wp=3            $ 3 NOR inputs and route
* estimated wire loads, WIDE past 30 drivers and DUMP past 3
cwwide  WIDE   VSS    30f
cwdump  DUMP   VSS    10f

* ----------------------------------------------------------------------------
* SAMPLE
* ----------------------------------------------------------------------------
* F is the retimed last_read taken again at the falling edge, so each edge of
* CLK moves one input of the NAND and SAMPLE can't glitch.
xlr     LR     lr_q   lr_qb CKP CKN VDD VSS  rhitap_driver_flop
xfall   lr_q   f_q    f_qb  CKN CKP VDD VSS  rhitap_driver_flop
xsample lr_q   f_q    sample_b VDD VSS       rhitap_driver_nand wn=1 wp=1
xsbuf1  sample_b sample_c VDD VSS            rhitap_driver_inv  wn=1 wp=2
xsbuf2  sample_c SAMPLE   VDD VSS            rhitap_driver_inv  wn=2 wp=4     $ ADC strobe pin and route, about 40 fF

* ----------------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------------
xs1_0  S1_0 WIDE CKP CKN EN_S1_0 ENB_S1_0 VDD VSS rhitap_driver_gated
xs1_1  S1_1 WIDE CKP CKN EN_S1_1 ENB_S1_1 VDD VSS rhitap_driver_gated
xs1_2  S1_2 WIDE CKP CKN EN_S1_2 ENB_S1_2 VDD VSS rhitap_driver_gated
xs1_3  S1_3 WIDE CKP CKN EN_S1_3 ENB_S1_3 VDD VSS rhitap_driver_gated
xs1_4  S1_4 WIDE CKP CKN EN_S1_4 ENB_S1_4 VDD VSS rhitap_driver_gated
xs1_5  S1_5 WIDE CKP CKN EN_S1_5 ENB_S1_5 VDD VSS rhitap_driver_gated
xs2_0  S2_0 WIDE CKP CKN EN_S2_0 ENB_S2_0 VDD VSS rhitap_driver_gated
xs2_1  S2_1 WIDE CKP CKN EN_S2_1 ENB_S2_1 VDD VSS rhitap_driver_gated
xs2_2  S2_2 WIDE CKP CKN EN_S2_2 ENB_S2_2 VDD VSS rhitap_driver_gated
xs2_3  S2_3 WIDE CKP CKN EN_S2_3 ENB_S2_3 VDD VSS rhitap_driver_gated
xs2_4  S2_4 WIDE CKP CKN EN_S2_4 ENB_S2_4 VDD VSS rhitap_driver_gated
xs2_5  S2_5 WIDE CKP CKN EN_S2_5 ENB_S2_5 VDD VSS rhitap_driver_gated
xs3_0  S3_0 WIDE CKP CKN EN_S3_0 ENB_S3_0 VDD VSS rhitap_driver_gated
xs3_1  S3_1 WIDE CKP CKN EN_S3_1 ENB_S3_1 VDD VSS rhitap_driver_gated
xs3_2  S3_2 WIDE CKP CKN EN_S3_2 ENB_S3_2 VDD VSS rhitap_driver_gated
xs3_3  S3_3 WIDE CKP CKN EN_S3_3 ENB_S3_3 VDD VSS rhitap_driver_gated
xs3_4  S3_4 WIDE CKP CKN EN_S3_4 ENB_S3_4 VDD VSS rhitap_driver_gated
xs3_5  S3_5 WIDE CKP CKN EN_S3_5 ENB_S3_5 VDD VSS rhitap_driver_gated
xd1    D1   DUMP CKP CKN EN_D1   ENB_D1   VDD VSS rhitap_driver_dump
xd2    D2   DUMP CKP CKN EN_D2   ENB_D2   VDD VSS rhitap_driver_dump
xd3    D3   DUMP CKP CKN EN_D3   ENB_D3   VDD VSS rhitap_driver_dump
xr0    R0   WIDE CKP CKN EN_R0   ENB_R0   VDD VSS rhitap_driver_gated
xr1    R1   WIDE CKP CKN EN_R1   ENB_R1   VDD VSS rhitap_driver_gated
xr2    R2   WIDE CKP CKN EN_R2   ENB_R2   VDD VSS rhitap_driver_gated
xr3    R3   WIDE CKP CKN EN_R3   ENB_R3   VDD VSS rhitap_driver_gated
xr4    R4   WIDE CKP CKN EN_R4   ENB_R4   VDD VSS rhitap_driver_gated
xr5    R5   WIDE CKP CKN EN_R5   ENB_R5   VDD VSS rhitap_driver_gated
xcl0   CL0  WIDE CKP CKN EN_CL0  ENB_CL0  VDD VSS rhitap_driver_gated
xcl1   CL1  WIDE CKP CKN EN_CL1  ENB_CL1  VDD VSS rhitap_driver_gated
xcl2   CL2  WIDE CKP CKN EN_CL2  ENB_CL2  VDD VSS rhitap_driver_gated
xcl3   CL3  WIDE CKP CKN EN_CL3  ENB_CL3  VDD VSS rhitap_driver_gated
xcl4   CL4  WIDE CKP CKN EN_CL4  ENB_CL4  VDD VSS rhitap_driver_gated
xcl5   CL5  WIDE CKP CKN EN_CL5  ENB_CL5  VDD VSS rhitap_driver_gated

.ends rhitap_driver
