* ----------------------------------------------------------------------------
* rhitap.spice -- top level of the Rhitap filter
* ----------------------------------------------------------------------------
* The sequencer is not included here. A bench includes one of its two views,
* the d_cosim wrapper in rtl/ or the kit-cell netlist that the build writes.

.include rhitap_bias.spice
.include rhitap_array.spice
.include rhitap_driver.spice
.include rhitap_buffer.spice

.subckt rhitap VDD VSS INP INN OUTP OUTN VREF IBIAS CLK RST_N TEST_EN TEST_SEL1 TEST_SEL0 SAMPLE

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XBIAS   VDD VSS IBIAS VBN VBP VBPC IBUFP IBUFN rhitap_bias

* ----------------------------------------------------------------------------
* Sequencer and drivers
* ----------------------------------------------------------------------------
XSEQ    VDD VSS CLK RST_N TEST_EN TEST_SEL1 TEST_SEL0
+       Q_S1_0 Q_S1_1 Q_S1_2 Q_S1_3 Q_S1_4 Q_S1_5
+       Q_S2_0 Q_S2_1 Q_S2_2 Q_S2_3 Q_S2_4 Q_S2_5
+       Q_S3_0 Q_S3_1 Q_S3_2 Q_S3_3 Q_S3_4 Q_S3_5
+       Q_D1 Q_D2 Q_D3 Q_R0 Q_R1 Q_R2
+       Q_R3 Q_R4 Q_R5 Q_CL0 Q_CL1 Q_CL2
+       Q_CL3 Q_CL4 Q_CL5 Q_LR
+       rhitap_sequencer
XDRIVER VDD VSS CLK
+       Q_S1_0 Q_S1_1 Q_S1_2 Q_S1_3 Q_S1_4 Q_S1_5
+       Q_S2_0 Q_S2_1 Q_S2_2 Q_S2_3 Q_S2_4 Q_S2_5
+       Q_S3_0 Q_S3_1 Q_S3_2 Q_S3_3 Q_S3_4 Q_S3_5
+       Q_D1 Q_D2 Q_D3 Q_R0 Q_R1 Q_R2
+       Q_R3 Q_R4 Q_R5 Q_CL0 Q_CL1 Q_CL2
+       Q_CL3 Q_CL4 Q_CL5 Q_LR
+       S1_0 S1_0B S1_1 S1_1B S1_2 S1_2B
+       S1_3 S1_3B S1_4 S1_4B S1_5 S1_5B
+       S2_0 S2_0B S2_1 S2_1B S2_2 S2_2B
+       S2_3 S2_3B S2_4 S2_4B S2_5 S2_5B
+       S3_0 S3_0B S3_1 S3_1B S3_2 S3_2B
+       S3_3 S3_3B S3_4 S3_4B S3_5 S3_5B
+       D1 D1B D2 D2B D3 D3B
+       R0 R0B R1 R1B R2 R2B
+       R3 R3B R4 R4B R5 R5B
+       CL0 CL0B CL1 CL1B CL2 CL2B
+       CL3 CL3B CL4 CL4B CL5 CL5B
+       SAMPLE rhitap_driver

* ----------------------------------------------------------------------------
* Array
* ----------------------------------------------------------------------------
XARRAY  VDD VSS VREF INP INN VBN VBP VBPC RDP RDN
+       S1_0 S1_0B S1_1 S1_1B S1_2 S1_2B
+       S1_3 S1_3B S1_4 S1_4B S1_5 S1_5B
+       S2_0 S2_0B S2_1 S2_1B S2_2 S2_2B
+       S2_3 S2_3B S2_4 S2_4B S2_5 S2_5B
+       S3_0 S3_0B S3_1 S3_1B S3_2 S3_2B
+       S3_3 S3_3B S3_4 S3_4B S3_5 S3_5B
+       D1 D1B D2 D2B D3 D3B
+       R0 R0B R1 R1B R2 R2B
+       R3 R3B R4 R4B R5 R5B
+       CL0 CL0B CL1 CL1B CL2 CL2B
+       CL3 CL3B CL4 CL4B CL5 CL5B
+       rhitap_array

* ----------------------------------------------------------------------------
* Buffers
* ----------------------------------------------------------------------------
XBUFP   VDD VSS RDP OUTP OUTP IBUFP rhitap_buffer
XBUFN   VDD VSS RDN OUTN OUTN IBUFN rhitap_buffer

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* Driver to array, one route a gate line
CWS1_0   S1_0   VSS  20f
CWS1_0B  S1_0B  VSS  20f
CWS1_1   S1_1   VSS  20f
CWS1_1B  S1_1B  VSS  20f
CWS1_2   S1_2   VSS  20f
CWS1_2B  S1_2B  VSS  20f
CWS1_3   S1_3   VSS  20f
CWS1_3B  S1_3B  VSS  20f
CWS1_4   S1_4   VSS  20f
CWS1_4B  S1_4B  VSS  20f
CWS1_5   S1_5   VSS  20f
CWS1_5B  S1_5B  VSS  20f
CWS2_0   S2_0   VSS  20f
CWS2_0B  S2_0B  VSS  20f
CWS2_1   S2_1   VSS  20f
CWS2_1B  S2_1B  VSS  20f
CWS2_2   S2_2   VSS  20f
CWS2_2B  S2_2B  VSS  20f
CWS2_3   S2_3   VSS  20f
CWS2_3B  S2_3B  VSS  20f
CWS2_4   S2_4   VSS  20f
CWS2_4B  S2_4B  VSS  20f
CWS2_5   S2_5   VSS  20f
CWS2_5B  S2_5B  VSS  20f
CWS3_0   S3_0   VSS  20f
CWS3_0B  S3_0B  VSS  20f
CWS3_1   S3_1   VSS  20f
CWS3_1B  S3_1B  VSS  20f
CWS3_2   S3_2   VSS  20f
CWS3_2B  S3_2B  VSS  20f
CWS3_3   S3_3   VSS  20f
CWS3_3B  S3_3B  VSS  20f
CWS3_4   S3_4   VSS  20f
CWS3_4B  S3_4B  VSS  20f
CWS3_5   S3_5   VSS  20f
CWS3_5B  S3_5B  VSS  20f
CWD1     D1     VSS  20f
CWD1B    D1B    VSS  20f
CWD2     D2     VSS  20f
CWD2B    D2B    VSS  20f
CWD3     D3     VSS  20f
CWD3B    D3B    VSS  20f
CWR0     R0     VSS  20f
CWR0B    R0B    VSS  20f
CWR1     R1     VSS  20f
CWR1B    R1B    VSS  20f
CWR2     R2     VSS  20f
CWR2B    R2B    VSS  20f
CWR3     R3     VSS  20f
CWR3B    R3B    VSS  20f
CWR4     R4     VSS  20f
CWR4B    R4B    VSS  20f
CWR5     R5     VSS  20f
CWR5B    R5B    VSS  20f
CWCL0    CL0    VSS  20f
CWCL0B   CL0B   VSS  20f
CWCL1    CL1    VSS  20f
CWCL1B   CL1B   VSS  20f
CWCL2    CL2    VSS  20f
CWCL2B   CL2B   VSS  20f
CWCL3    CL3    VSS  20f
CWCL3B   CL3B   VSS  20f
CWCL4    CL4    VSS  20f
CWCL4B   CL4B   VSS  20f
CWCL5    CL5    VSS  20f
CWCL5B   CL5B   VSS  20f
* CLK to the sequencer's clock tree
CWCLK      CLK      VSS  20f
* Sequencer to driver, one route a phase
CWQ_S1_0   Q_S1_0   VSS  5f
CWQ_S1_1   Q_S1_1   VSS  5f
CWQ_S1_2   Q_S1_2   VSS  5f
CWQ_S1_3   Q_S1_3   VSS  5f
CWQ_S1_4   Q_S1_4   VSS  5f
CWQ_S1_5   Q_S1_5   VSS  5f
CWQ_S2_0   Q_S2_0   VSS  5f
CWQ_S2_1   Q_S2_1   VSS  5f
CWQ_S2_2   Q_S2_2   VSS  5f
CWQ_S2_3   Q_S2_3   VSS  5f
CWQ_S2_4   Q_S2_4   VSS  5f
CWQ_S2_5   Q_S2_5   VSS  5f
CWQ_S3_0   Q_S3_0   VSS  5f
CWQ_S3_1   Q_S3_1   VSS  5f
CWQ_S3_2   Q_S3_2   VSS  5f
CWQ_S3_3   Q_S3_3   VSS  5f
CWQ_S3_4   Q_S3_4   VSS  5f
CWQ_S3_5   Q_S3_5   VSS  5f
CWQ_D1     Q_D1     VSS  5f
CWQ_D2     Q_D2     VSS  5f
CWQ_D3     Q_D3     VSS  5f
CWQ_R0     Q_R0     VSS  5f
CWQ_R1     Q_R1     VSS  5f
CWQ_R2     Q_R2     VSS  5f
CWQ_R3     Q_R3     VSS  5f
CWQ_R4     Q_R4     VSS  5f
CWQ_R5     Q_R5     VSS  5f
CWQ_CL0    Q_CL0    VSS  5f
CWQ_CL1    Q_CL1    VSS  5f
CWQ_CL2    Q_CL2    VSS  5f
CWQ_CL3    Q_CL3    VSS  5f
CWQ_CL4    Q_CL4    VSS  5f
CWQ_CL5    Q_CL5    VSS  5f
CWQ_LR     Q_LR     VSS  5f
* Read bus into each buffer, buffer and SAMPLE to the ADC pins
CWRDP    RDP      VSS  10f
CWRDN    RDN      VSS  10f
CWOUTP   OUTP     VSS  15f
CWOUTN   OUTN     VSS  15f
CWSAMPLE SAMPLE   VSS  15f

.ends rhitap
