* ----------------------------------------------------------------------------
* rhitap_bias.spice -- cascoded mirror bias of the Rhitap core
* ----------------------------------------------------------------------------
* Every branch follows from the IBIAS diode in one direction only, so there is
* no zero-current state and no start-up circuit.

.subckt rhitap_bias VDD VSS IBIAS VBN VBP VBPC IBUFP IBUFN

* ----------------------------------------------------------------------------
* Reference diode and tail line
* ----------------------------------------------------------------------------
* 25 fingers of 0.8 um, the unit of the cell tails, at 10 uA.
XM1   IBIAS  IBIAS  SREF   VSS  sky130_fd_pr__nfet_01v8  w=20   l=4    nf=25  ad=3.016 as=3.016 pd=28.34 ps=28.34
* Each source resistor drops the 71 mV of a cell tail's, so the mirrors keep
* their ratios.
XR2   SREF   VSS    VSS         sky130_fd_pr__res_high_po w=1   l=21.2
* 20 kOhm into the 3.7 pF of the 24 tail gates filters VBN at 2 MHz.
XR1   IBIAS  VBN    VSS         sky130_fd_pr__res_high_po w=1   l=60

* ----------------------------------------------------------------------------
* PMOS cascode gate, 2 uA
* ----------------------------------------------------------------------------
XM2   VBPC   IBIAS  SCAS   VSS  sky130_fd_pr__nfet_01v8  w=4    l=4    nf=5   ad=0.696 as=0.696 pd=6.54  ps=6.54
XR3   SCAS   VSS    VSS         sky130_fd_pr__res_high_po w=1   l=110.7
* Long diode, so the load mirrors keep 0.25 to 0.33 V across them.
XM3   VBPC   VBPC   VDD    VDD  sky130_fd_pr__pfet_01v8  w=2    l=6    nf=1   ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* NMOS cascode gate, 2 uA
* ----------------------------------------------------------------------------
XM4   VBNC   VBPC   VDD    VDD  sky130_fd_pr__pfet_01v8  w=2    l=6    nf=1   ad=0.58  as=0.58  pd=4.58  ps=4.58
* Long diode, so the NMOS mirrors keep 0.33 to 0.39 V, as the cell tails do.
XM5   VBNC   VBNC   VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=6    nf=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* PMOS load reference, 3.6 uA
* ----------------------------------------------------------------------------
* A replica of one cell tail sets the current, so each PMOS load tracks a tail.
XM6   PREF   VBP    VDD    VDD  sky130_fd_pr__pfet_01v8  w=8    l=2    nf=2   ad=1.16  as=2.32  pd=8.58  ps=17.16
XM7   VBP    VBPC   PREF   VDD  sky130_fd_pr__pfet_01v8  w=3    l=0.5  nf=1   ad=0.87  as=0.87  pd=6.58  ps=6.58
XM8   VBP    VBNC   NREF   VSS  sky130_fd_pr__nfet_01v8  w=4    l=0.5  nf=1   ad=1.16  as=1.16  pd=8.58  ps=8.58
XM9   NREF   VBN    STAIL  VSS  sky130_fd_pr__nfet_01v8  w=7.2  l=4    nf=9   ad=1.16  as=1.16  pd=10.9  ps=10.9
XR4   STAIL  VSS    VSS         sky130_fd_pr__res_high_po w=1   l=61

* ----------------------------------------------------------------------------
* Buffer current sinks, 10 uA each
* ----------------------------------------------------------------------------
XM10  NBUFP  IBIAS  SBUFP  VSS  sky130_fd_pr__nfet_01v8  w=20   l=4    nf=25  ad=3.016 as=3.016 pd=28.34 ps=28.34
XR5   SBUFP  VSS    VSS         sky130_fd_pr__res_high_po w=1   l=21.2
XM11  IBUFP  VBNC   NBUFP  VSS  sky130_fd_pr__nfet_01v8  w=11   l=0.5  nf=2   ad=1.595 as=3.19  pd=11.58 ps=23.16
XM12  NBUFN  IBIAS  SBUFN  VSS  sky130_fd_pr__nfet_01v8  w=20   l=4    nf=25  ad=3.016 as=3.016 pd=28.34 ps=28.34
XR6   SBUFN  VSS    VSS         sky130_fd_pr__res_high_po w=1   l=21.2
XM13  IBUFN  VBNC   NBUFN  VSS  sky130_fd_pr__nfet_01v8  w=11   l=0.5  nf=2   ad=1.595 as=3.19  pd=11.58 ps=23.16

.ends rhitap_bias
