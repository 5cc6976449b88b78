* ----------------------------------------------------------------------------
* rhitap_buffer.spice -- folded flipped voltage follower, one a side
* ----------------------------------------------------------------------------

* OUT is the follower's source and the ADC pin. FORCE joins the shunt and sink
* drains. The top level ties FORCE to OUT, and a testbench can break the loop
* between them.

.subckt rhitap_buffer VDD VSS IN OUT FORCE IB

* ------------------------------------------------------------------ bias ----
xref      IB     IB     VDD  VDD  sky130_fd_pr__pfet_01v8     w=32 nf=8  l=0.5  ad=9.28 as=9.28 pd=68.64 ps=68.64  $ eight fingers keep IB above 0.5 V at 1.62 V, -20 C
xsource   shunt  IB     VDD  VDD  sky130_fd_pr__pfet_01v8     w=16 nf=4  l=0.5  ad=4.64 as=4.64 pd=34.32 ps=34.32  $ 5 uA, most of the follower current
xbranch   nbias  IB     VDD  VDD  sky130_fd_pr__pfet_01v8     w=4  nf=1  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 1.25 uA, one reference finger
xdiode    nbias  nbias  VSS  VSS  sky130_fd_pr__nfet_01v8     w=4  nf=1  l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58   $ one sink finger
xsink     FORCE  nbias  VSS  VSS  sky130_fd_pr__nfet_01v8     w=40 nf=10 l=1    ad=11.6 as=11.6 pd=85.8  ps=85.8   $ 12.5 uA sets the falling slew, saturated down to 0.1 V

* -------------------------------------------------------------- follower ----
* The follower sits in an isolated p-well over deep n-well with its body on
* its source, so the gain stays at 0.98 instead of falling to 0.8.
xfollower shunt  IN     OUT  OUT  sky130_fd_pr__nfet_01v8_lvt w=16 nf=4  l=0.5  ad=4.64 as=4.64 pd=34.32 ps=34.32  $ four fingers lift OUT 60 mV, sink saturated at 0.62 V in, ss_cold
xshunt    FORCE  shunt  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4  nf=4  l=0.35 ad=1.16 as=1.16 pd=10.32 ps=10.32  $ LVT keeps the shunt gate near 1 V at 1.62 V, -20 C
xload     shunt  shunt  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=1  nf=1  l=0.35 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ one shunt finger, loop gain near 5.5 with a fast shunt gate

* The kit's pw2dn diode loses current between its terminals in ngspice, so the
* p-well to deep n-well junction is a plain capacitor to VDD.
cwell     OUT    VDD    25f                                                                                         $ estimated well junction, 50 um2 of p-well

.ends rhitap_buffer
