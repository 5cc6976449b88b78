* ----------------------------------------------------------------------------
* rhitap_driver.spice -- phase latches, gap pulses and switch gate drivers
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

* Y = NOT(A1 OR (A2 AND B)). The A1 device sets the fall and can be long.
.subckt rhitap_driver_aoi A1 A2 B Y VDD VSS wn=0.42 wp=0.84 l1=0.15
xmpa1 mid A1  VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+     ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmpa2 Y   A2  mid VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+     ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmpb  Y   B   mid VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+     ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmna1 Y   A1  VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l1}
+     ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xmna2 Y   A2  low VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+     ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xmnb  low B   VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+     ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends rhitap_driver_aoi

* ----------------------------------------------------------------------------
* Phase latch
* ----------------------------------------------------------------------------
* Transparent while GN is high and GP low. The keeper is 4 um long so that a
* minimum pass gate fed by a kit cell writes over it at ss_cold. Gates are driven from QB, so
* that a kit-cell output sees only the inverter and the keeper when the latch
* opens.
.subckt rhitap_driver_latch D Q QB GN GP VDD VSS
xtn  D  GN Q   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp  D  GP Q   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv Q  QB     VDD VSS rhitap_driver_inv wn=0.42 wp=0.84
xkp  Q  QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn  Q  QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rhitap_driver_latch

* ----------------------------------------------------------------------------
* Phase drivers
* ----------------------------------------------------------------------------
* Steer: EN is the latched phase, forced low while WIDE is high.
.subckt rhitap_driver_steer PHASE WIDE LATCH LATCHB EN ENB VDD VSS
xlatch PHASE q   qb   LATCH LATCHB VDD VSS rhitap_driver_latch
xen    qb    WIDE EN  VDD VSS        rhitap_driver_nor wn=1 wp=2   $ two switch gates and 20 fF of route
xenb   EN    ENB      VDD VSS        rhitap_driver_inv wn=1 wp=2
.ends rhitap_driver_steer

* Read and clear: EN rises only while WIDE is low or EN already is high, so a
* gate that stays on across a boundary does not move, one that turns on waits
* for the end of the wide pulse, and one that turns off follows its latch.
.subckt rhitap_driver_held PHASE WIDE LATCH LATCHB EN ENB VDD VSS
xlatch PHASE q   qb   LATCH LATCHB VDD VSS rhitap_driver_latch
xen    qb    WIDE ENB EN VDD VSS     rhitap_driver_aoi wn=1 wp=2   $ two switch gates and 20 fF of route
xenb   EN    ENB      VDD VSS        rhitap_driver_inv wn=1 wp=2
.ends rhitap_driver_held

* Dump: EN is the latched phase, forced high while LATCHB is low. ENB carries
* 44 fF of dump gate, so its inverter is twice the size.
.subckt rhitap_driver_dump PHASE LATCH LATCHB EN ENB VDD VSS
xlatch PHASE q   qb   LATCH LATCHB VDD VSS rhitap_driver_latch
xen    qb    LATCHB EN VDD VSS       rhitap_driver_nand wn=2 wp=2
xenb   EN    ENB      VDD VSS        rhitap_driver_inv wn=2 wp=4
.ends rhitap_driver_dump

* ----------------------------------------------------------------------------
* Driver block
* ----------------------------------------------------------------------------
.subckt rhitap_driver VDD VSS CLK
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
xclkin  CLK    CLK_B  VDD VSS          rhitap_driver_inv  wn=0.5  wp=1
xck     CLK_B  CK     VDD VSS          rhitap_driver_inv  wn=0.5  wp=1

* ----------------------------------------------------------------------------
* Gap pulses
* ----------------------------------------------------------------------------
* WIDE rises with CK and starts two slow stages. DUMP runs from the fall of
* the first to the rise of the second. The second also sets FIRED, which ends
* WIDE through a slow AOI and holds it low until CK falls, so the delay line
* moves only inside the gap and not at the falling edge.
xwideb  CK     FIRED_B WIDE_B VDD VSS  rhitap_driver_nand wn=2    wp=2
xwide   WIDE_B WIDE   VDD VSS          rhitap_driver_inv  wn=4    wp=8            $ 30 NOR and AOI inputs, about 110 fF, and route
xdelay1 WIDE   DELAY1 VDD VSS          rhitap_driver_inv  wn=0.42 wp=0.84 l=0.35  $ DUMP starts after the steer gates open
xdelay2 DELAY1 DELAY2 VDD VSS          rhitap_driver_inv  wn=0.42 wp=0.42 l=1.2   $ sets the gap
xdump   DELAY1 DELAY2 DUMP   VDD VSS   rhitap_driver_nor  wn=1    wp=4            $ latch clock inverter and route
xfire   DELAY2 FIRED  CK FIRED_B VDD VSS rhitap_driver_aoi wn=0.42 wp=0.84 l1=0.6 $ WIDE ends after the dump gates open
xfired  FIRED_B FIRED VDD VSS          rhitap_driver_inv  wn=0.42 wp=0.84

* latch clocks, behind DUMP so the phases move after it. The dump gates
* follow LATCHB.
xlatchb DUMP   LATCHB VDD VSS          rhitap_driver_inv  wn=1    wp=2            $ 35 pass PMOS, 3 NAND inputs and route
xlatch  LATCHB LATCH  VDD VSS          rhitap_driver_inv  wn=1    wp=2            $ 35 pass NMOS and route

* estimated wire loads, pulses and latch clocks across 35 drivers
cwwide   WIDE    VSS  30f
cwdump   DUMP    VSS  10f
cwlatch  LATCH   VSS  30f
cwlatchb LATCHB  VSS  30f

* ----------------------------------------------------------------------------
* SAMPLE
* ----------------------------------------------------------------------------
* F_B is LR_QB passed again while CLK is low, so each edge of CLK moves one
* input of the NOR and SAMPLE can't glitch. The second latch takes LR_QB,
* because opening onto the first latch's own node would leave the two keepers
* fighting over it.
xlr     LR     LR_Q   LR_QB LATCH LATCHB VDD VSS  rhitap_driver_latch
xfall   LR_QB  F_B    F     CLK_B CK     VDD VSS  rhitap_driver_latch
xsampb  LR_QB  F_B    SAMPLE_B VDD VSS            rhitap_driver_nor  wn=0.42 wp=0.84
xsample SAMPLE_B SAMPLE VDD VSS                   rhitap_driver_inv  wn=1    wp=2  $ ADC strobe pin and route, about 40 fF

* ----------------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------------
xs1_0  S1_0 WIDE   LATCH LATCHB EN_S1_0 ENB_S1_0 VDD VSS rhitap_driver_steer
xs1_1  S1_1 WIDE   LATCH LATCHB EN_S1_1 ENB_S1_1 VDD VSS rhitap_driver_steer
xs1_2  S1_2 WIDE   LATCH LATCHB EN_S1_2 ENB_S1_2 VDD VSS rhitap_driver_steer
xs1_3  S1_3 WIDE   LATCH LATCHB EN_S1_3 ENB_S1_3 VDD VSS rhitap_driver_steer
xs1_4  S1_4 WIDE   LATCH LATCHB EN_S1_4 ENB_S1_4 VDD VSS rhitap_driver_steer
xs1_5  S1_5 WIDE   LATCH LATCHB EN_S1_5 ENB_S1_5 VDD VSS rhitap_driver_steer
xs2_0  S2_0 WIDE   LATCH LATCHB EN_S2_0 ENB_S2_0 VDD VSS rhitap_driver_steer
xs2_1  S2_1 WIDE   LATCH LATCHB EN_S2_1 ENB_S2_1 VDD VSS rhitap_driver_steer
xs2_2  S2_2 WIDE   LATCH LATCHB EN_S2_2 ENB_S2_2 VDD VSS rhitap_driver_steer
xs2_3  S2_3 WIDE   LATCH LATCHB EN_S2_3 ENB_S2_3 VDD VSS rhitap_driver_steer
xs2_4  S2_4 WIDE   LATCH LATCHB EN_S2_4 ENB_S2_4 VDD VSS rhitap_driver_steer
xs2_5  S2_5 WIDE   LATCH LATCHB EN_S2_5 ENB_S2_5 VDD VSS rhitap_driver_steer
xs3_0  S3_0 WIDE   LATCH LATCHB EN_S3_0 ENB_S3_0 VDD VSS rhitap_driver_steer
xs3_1  S3_1 WIDE   LATCH LATCHB EN_S3_1 ENB_S3_1 VDD VSS rhitap_driver_steer
xs3_2  S3_2 WIDE   LATCH LATCHB EN_S3_2 ENB_S3_2 VDD VSS rhitap_driver_steer
xs3_3  S3_3 WIDE   LATCH LATCHB EN_S3_3 ENB_S3_3 VDD VSS rhitap_driver_steer
xs3_4  S3_4 WIDE   LATCH LATCHB EN_S3_4 ENB_S3_4 VDD VSS rhitap_driver_steer
xs3_5  S3_5 WIDE   LATCH LATCHB EN_S3_5 ENB_S3_5 VDD VSS rhitap_driver_steer
xd1    D1   LATCH LATCHB        EN_D1   ENB_D1   VDD VSS rhitap_driver_dump
xd2    D2   LATCH LATCHB        EN_D2   ENB_D2   VDD VSS rhitap_driver_dump
xd3    D3   LATCH LATCHB        EN_D3   ENB_D3   VDD VSS rhitap_driver_dump
xr0    R0   WIDE   LATCH LATCHB EN_R0   ENB_R0   VDD VSS rhitap_driver_held
xr1    R1   WIDE   LATCH LATCHB EN_R1   ENB_R1   VDD VSS rhitap_driver_held
xr2    R2   WIDE   LATCH LATCHB EN_R2   ENB_R2   VDD VSS rhitap_driver_held
xr3    R3   WIDE   LATCH LATCHB EN_R3   ENB_R3   VDD VSS rhitap_driver_held
xr4    R4   WIDE   LATCH LATCHB EN_R4   ENB_R4   VDD VSS rhitap_driver_held
xr5    R5   WIDE   LATCH LATCHB EN_R5   ENB_R5   VDD VSS rhitap_driver_held
xcl0   CL0  WIDE   LATCH LATCHB EN_CL0  ENB_CL0  VDD VSS rhitap_driver_held
xcl1   CL1  WIDE   LATCH LATCHB EN_CL1  ENB_CL1  VDD VSS rhitap_driver_held
xcl2   CL2  WIDE   LATCH LATCHB EN_CL2  ENB_CL2  VDD VSS rhitap_driver_held
xcl3   CL3  WIDE   LATCH LATCHB EN_CL3  ENB_CL3  VDD VSS rhitap_driver_held
xcl4   CL4  WIDE   LATCH LATCHB EN_CL4  ENB_CL4  VDD VSS rhitap_driver_held
xcl5   CL5  WIDE   LATCH LATCHB EN_CL5  ENB_CL5  VDD VSS rhitap_driver_held

.ends rhitap_driver
