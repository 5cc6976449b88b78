.. ---------------------------------------------------------------------------
.. datasheet.rst -- Rhitap decimating anti-alias filter, datasheet
.. ---------------------------------------------------------------------------

==================================================
Rhitap charge-domain decimating anti-alias filter
==================================================

1 Description
=============

Rhitap is the anti-alias filter and decimator of the baseband I path of a
2.4 GHz Bluetooth Low Energy receiver, in SKY130 at 1.8 V. It takes the
differential output of a passive mixer at a 0.9 V common mode, integrates it
in 27.8 ns windows of a 36 MHz clock and hands 12 MS/s to the ADC.

Twelve degenerated nfet_01v8_lvt transconductor cells are grouped 2, 4 and 6
as the weights 1, 2 and 3 (G1, G2, G3). Transmission gates steer the group
currents onto six rotating pairs of 2.13 pF cap_mim_m3_1 capacitors, so each
pair integrates the taps 1, 2, 3, 2, 1 over five consecutive windows. The
response is H(z) = (1 + z^-1 + z^-2)^2 at 36 MS/s times the sinc of the
integration window. Every third window one pair is read through a
flipped-voltage-follower buffer per side into the ADC's sampling capacitor, so
the output rate is 12 MS/s, and the double zeros at 12 and 24 MHz fall on the
bands that fold onto the channel. A pair is held at VREF by its clear gate
until it starts again.

A sequencer in SystemVerilog makes the 33 switch phases from CLK. Clocked on
the falling edge, it presents the phases of each window from the middle of
the window before, and one latch per phase in the driver block passes them
inside the gap after the rising edge that opens the window. In a dump pulse
after every rising CLK edge (0.58 ns at ff_cold, 1.48 ns at ss_cold) the
driver returns every group node to VREF, to within 2.1% of its offset. As
the dump gates open, each node steps by up to 72 mV, about 48 mV of it
common to every node at ff_cold, and carries that charge into the next pair
as about 2.1 mV of common mode (``signoff sim signoff/rhitap.toml array_gap
--corner ss_cold`` and ``signoff sim benches/crossed.toml array_gap
--corner ff_cold``, extracted array).

The block diagram is shown below.

::

   INP,INN --+--> G1 (2 cells) --+                 +--> C0..C5, P and N --> read gates --+--> buffer P --> OUTP
             +--> G2 (4 cells) --+--> steer gates -+                                     +--> buffer N --> OUTN
             +--> G3 (6 cells) --+        |        +--> dump gates to VREF    clear gates to VREF
                                          |
   IBIAS --> bias --> tails, loads,    driver, gap <-- sequencer <-- CLK, RST_N, TEST_EN, TEST_SEL    SAMPLE --> ADC
                      buffer currents

2 Pins
======

The pins of the top cell ``rhitap`` are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - Supply
     - 1.8 V supply and ground
   * - INP, INN
     - Analog in
     - Differential input from the mixer, 0.9 V common mode
   * - OUTP, OUTN
     - Analog out
     - Buffered differential output to the ADC's sampling capacitors, one
       VGS below the pair (common mode in section 2.1)
   * - VREF
     - Analog in
     - 0.9 V reference for the dump, clear and common mode of the pairs
   * - IBIAS
     - Analog in
     - 10 uA bias current into the pin
   * - CLK
     - Digital in
     - 36 MHz window clock
   * - RST_N
     - Digital in
     - Reset, active low, asserted asynchronously and released through two
       synchronising flops
   * - TEST_EN
     - Digital in
     - Test mode: one group at a time, one window per sample
   * - TEST_SEL1, TEST_SEL0
     - Digital in
     - Group selected in test mode (1 to 3)
   * - SAMPLE
     - Digital out
     - ADC sampling strobe, the ADC samples at its falling edge

2.1 Output common mode
----------------------

The buffer shifts the level of each side by one VGS, so the common mode of
OUTP and OUTN follows the capacitor pair at readout. The table below gives it
with the pair at the edges and middle of its 0.75 to 1.05 V window (``signoff
sim signoff/rhitap.toml buffer --corner tt,ss_cold,ff_hot``, schematic).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Pair at 0.75 V
     - Pair at 0.9 V
     - Pair at 1.05 V
   * - tt (V)
     - 0.268
     - 0.415
     - 0.562
   * - ss_cold (V)
     - 0.207
     - 0.354
     - 0.501
   * - ff_hot (V)
     - 0.338
     - 0.484
     - 0.631

3 Operating conditions
======================

The filter is specified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply VDD (V)
     - 1.62
     - 1.8
     - 1.98
   * - Temperature (C)
     - -20
     - 27
     - 85
   * - CLK frequency (MHz)
     -
     - 36
     -
   * - Input common mode (V)
     -
     - 0.9
     -
   * - Source resistance, each side (kOhm)
     -
     - 1
     -
   * - VREF (V)
     -
     - 0.9
     -
   * - IBIAS (uA)
     -
     - 10
     -
   * - ADC sampling capacitor, each side (pF)
     -
     - 1
     -

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C,
resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). The gain
and driver rows also run at -20 C and 85 C at each corner.

4 Performance
=============

4.1 Results
-----------

The figures below are the worst over the corners of one run of ``.ci/run`` on
a clean clone of commit 529196c, which runs ``signoff run signoff/rhitap.toml`` and ``signoff
run signoff/array.toml``. The netlist column says which view of the circuit
made the figure. "Extracted" means the array from its drawn layout
(capacitance only) with the bias, driver and buffer as schematic netlists.
The alias, gain, IM3 and taps benches run the sequencer's RTL in Icarus
through ngspice's d_cosim, and the power bench takes the sequencer as kit
cells from its routed netlist. "Schematic" means a block bench on schematic
netlists. The sequencer bench takes the synthesised netlist in kit cells. "Model" is
the real-number model with its parameters fitted to block runs of the bias,
extracted array, driver and buffers at the corner, and "routed" is the
sequencer after the OpenROAD flow at its slow and fast Liberty corners.

.. list-table::
   :header-rows: 1
   :widths: 34 13 12 14 12 15

   * - Parameter
     - Limit
     - Worst
     - Corner
     - Netlist
     - Bench
   * - Alias rejection, 0.5 MHz over 11.5 MHz (dB)
     - 40 min
     - 49.93
     - ff_hot
     - extracted
     - alias
   * - Alias rejection at tt (dB)
     - 40 min
     - 50.85
     - tt
     - extracted
     - alias
   * - Alias rejection, six mismatch samples (dB, stretch)
     - 46 min
     - 50.15
     - tt
     - extracted
     - alias
   * - Tap ratio 2 error, test mode (%)
     - 1 max
     - 0.074
     - ff_hot
     - extracted
     - taps
   * - Tap ratio 3 error, test mode (%)
     - 1 max
     - 0.146
     - ff_hot
     - extracted
     - taps
   * - Tap ratio 2 error, ten mismatch samples (%)
     - 1 max
     - 0.310
     - tt
     - extracted
     - taps
   * - Tap ratio 3 error, ten mismatch samples (%)
     - 1 max
     - 0.290
     - tt
     - extracted
     - taps
   * - Tap ratio 3 error, array alone (%)
     - 1 max
     - 0.227
     - ff_hot
     - extracted
     - array_taps
   * - IM3, 0.5 and 0.75 MHz at 25 mV peak each (dBc)
     - -45 max
     - -56.87
     - ff_hot
     - extracted
     - im3
   * - Conversion gain at 0.5 MHz (dB)
     - 9 to 15
     - 9.58 to 14.54
     - ss_cold 85 C, ff_hot -20 C
     - extracted
     - gain
   * - Conversion gain at tt and 27 C (dB)
     - 9 to 15
     - 12.09
     - tt
     - extracted
     - gain
   * - Gain rise and fall against tt (dB)
     - 3 max
     - 2.45 and 2.51
     - all
     - extracted
     - gain
   * - Common mode of the pair at readout (V)
     - 0.75 to 1.05
     - 0.897 to 0.923
     - ff_hot, ss_cold
     - extracted
     - alias
   * - Buffer settling to 0.5% into 1 pF, pair at 0.75 to 1.05 V (ns)
     - 60 max
     - 44.5
     - ss_cold
     - schematic
     - buffer
   * - Buffer loop phase margin, pair at 0.75 to 1.05 V, ADC's 1 pF connected (deg)
     - 45 min
     - 61.1
     - tt
     - schematic
     - buffer
   * - Buffer output sink VDS over VDSAT at the lowest output (mV)
     - 0 min
     - 21.7
     - ss_cold
     - schematic
     - buffer
   * - Total power (mW)
     - 0.6 max
     - 0.411
     - tt
     - extracted, routed
     - power
   * - Input-referred noise at 0.5 MHz, .noise estimate (nV/rtHz, stretch)
     - 50 max
     - 53.3 (missed)
     - ss_cold
     - extracted
     - noise
   * - Gap of the dump gates (ns)
     - 0.5 to 1.5
     - 0.551 to 1.444
     - ff_hot -20 C, ss_cold -20 C
     - schematic
     - driver
   * - Least break-before-make margin between steer and dump gates (ns)
     - 0.1 min
     - 0.172
     - ff_hot -20 C
     - schematic
     - driver
   * - Least gap or read margin (ns)
     - 0 min
     - 0.134
     - ff_hot -20 C
     - schematic
     - driver
   * - Destination and SAMPLE failures of the sequencer through the driver
     - 0 max
     - 0
     - tt
     - schematic
     - sequencer
   * - Model alias rejection, block runs at tt (dB)
     - 40 min
     - 51.95
     - tt
     - model
     - model
   * - Model against the transistors at tt (dB)
     - 3 max
     - 1.10
     - tt
     - model
     - model, alias
   * - Logic bench failures, reset unknowns
     - 0 max
     - 0 and 0
     - none
     - model, RTL
     - logic
   * - Routing and antenna violations of the sequencer
     - 0 max
     - 0
     - slow, fast
     - routed
     - flow
   * - Setup and hold slack of the sequencer, 5% derate (ns)
     - 0 min
     - 9.05 and 0.181
     - slow, fast
     - routed
     - flow

The noise figure is an
estimate from ``.noise`` of the array with every group node held at VREF,
because ngspice has no periodic noise analysis. The buffer and kT/C terms
are referred to the input through the gain at the pair at each corner, with
node dilution, the gap and the corner's C (design notes, section 4.15). It
misses the stretch figure of 50 nV/rtHz. The table below gives its three
terms in the same run.

.. list-table::
   :header-rows: 1

   * - Term (nV/rtHz)
     - tt
     - ss_cold
     - ff_hot
   * - Cells
     - 36.2
     - 35.2
     - 37.2
   * - Buffer pair, sampled into 1 pF
     - 37.5
     - 39.4
     - 35.9
   * - kT/C of the pair
     - 6.9
     - 7.1
     - 6.8
   * - Total
     - 52.6
     - 53.3
     - 52.2
   * - Gain at the pair (dB)
     - 12.45
     - 10.89
     - 13.87

4.2 Frequency response
----------------------

The response of the real-number model with its parameters from the block
runs at tt is compared with the ideal (1 + z^-1 + z^-2)^2 with the window's
sinc below.

.. image:: rhitap_model_response.png

The plot is generated by doc/plots/plot_response.py from the model bench of
the CI run of section 4.1 (``signoff sim signoff/rhitap.toml model --corner
tt`` runs the same bench). The model meets the ideal within 0.23 dB below
6 MHz, and the loss there comes mostly from the read bus, which keeps part
of the previous sample. The notches near 12 and 24 MHz reach about -57 and
-61 dB, set by the dilution of the charge into the group nodes. The largest
departure, -47 dB at 38.5 MHz, is the window's own sinc null, which lies near
38.5 MHz because the groups are steered for about 26.1 ns of each 27.8 ns
window, the rest being the wide pulse after each rising edge.

4.3 Alias rejection at each corner
----------------------------------

The alias rejection of the whole circuit at each corner and in the six
mismatch samples of the same CI run is plotted below with the model's figure
at tt (generated by doc/plots/plot_alias.py from that run's
spec/values.csv).

.. image:: rhitap_alias_corners.png

4.4 Buffer step
---------------

The read buffer is shown with the capacitor pair at 0.75, 0.9 and 1.05 V, the
edges and middle of the output common-mode window, and with a step of 134 mV
a side, from one pair at the level less 134 mV to the next at the level plus
134 mV, on pairs of the array's 2.13 pF. That swing is the largest output of
any bench, the two IM3 tones of 25 mV peak at the greatest conversion gain
of 14.54 dB. The table below gives the settling to 0.5% after the read
gate changes and the margin of the output sink over its saturation edge at
the lowest output (``signoff run signoff/rhitap.toml`` in the CI run of
section 4.1, buffer bench at tt, ss_cold and ff_hot, schematic).

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Corner
     - Pair (V)
     - Settling (ns)
     - Sink margin (mV)
   * - tt
     - 0.75
     - 40.5
     - 73.0
   * - tt
     - 0.9
     - 35.2
     - 219.6
   * - tt
     - 1.05
     - 34.6
     - 366.2
   * - ss_cold
     - 0.75
     - 44.5
     - 21.7
   * - ss_cold
     - 0.9
     - 41.2
     - 167.9
   * - ss_cold
     - 1.05
     - 40.4
     - 314.5
   * - ff_hot
     - 0.75
     - 34.6
     - 131.1
   * - ff_hot
     - 0.9
     - 33.4
     - 277.3
   * - ff_hot
     - 1.05
     - 32.5
     - 423.7

The buffer's gain at 0.5 MHz at the two ends of the window and the least
phase margin of its loop over the three levels, with the ADC's 1 pF on the
output, are given below for the same run. With SAMPLE low the ADC's
capacitor is off the output, and the loop, still stable, has a smaller
margin.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Gain, pair at 0.75 V
     - Gain, pair at 1.05 V
     - Least phase margin, ADC's 1 pF connected (deg)
   * - tt
     - 0.981
     - 0.980
     - 61.1
   * - ss_cold
     - 0.980
     - 0.979
     - 61.2
   * - ff_hot
     - 0.981
     - 0.980
     - 63.4

The step at ss_cold with the pair at 0.75 V, the slowest case, is plotted
below (generated by doc/plots/plot_buffer.py from the same run). The
falling side settles to 0.5% in 44.5 ns of the 67.2 ns that the ADC has
(section 5.3).

.. image:: rhitap_buffer_step.png

5 Timing
========

5.1 Clock and windows
---------------------

All phases move at the rising edge of CLK. Capacitor pair k starts at window
3k of an 18-window frame, integrates windows 3k to 3k+4 at the tap positions
0 to 4 (G1 at 0 and 4, G2 at 1 and 3, G3 at 2), is read in windows 3k+5 to
3k+7 and is cleared to VREF from window 3k+8 until it starts again. No output
marks window 0.

5.2 Gap after each rising edge
------------------------------

Every phase moves inside a gap that the driver opens at each rising CLK edge.
A wide pulse turns every steer gate off and holds every read, clear and
steer gate that is about to turn on until it ends. A dump pulse inside it, at
least 100 ps from either of its edges, turns the dump gates on and opens the
34 phase latches, so the phases move while every group node is tied to VREF.
The real-number model has no pulses. It takes the gap as the time that the
steer gates are off, loses every group current to VREF over it, and passes
only the carry of each node's charge to the pair that the node joins next.
The carry is the part of the node's last voltage still on it when its dump
ends, read on the group nodes in the model bench's block runs. The model's
defaults are -0.011%, -0.018% and -0.039% for G1 to G3 and a gap of 1.80 ns
(``signoff sim signoff/rhitap.toml model --corner tt`` on the extracted
array). The three are compared below at tt, from
the rising CLK edge at the driver's pin (``signoff sim signoff/rhitap.toml
driver --corner tt`` at -20 C and 85 C, and the model's default
parameters).

.. list-table::
   :header-rows: 1
   :widths: 22 26 16 36

   * - Interval
     - From the edge (ns)
     - Length (ns)
     - Effect
   * - Wide pulse
     - 0.39 to 2.05 (-20 C), 0.42 to 2.18 (85 C)
     - 1.66 to 1.76
     - Steer gates off, gates about to turn on held off
   * - Dump pulse
     - 0.77 to 1.61 (-20 C), 0.83 to 1.75 (85 C)
     - 0.84 to 0.92
     - Dump gates on, phase latches open
   * - Dump gates on at the array
     -
     - 0.83 to 0.90
     - Group nodes returned to VREF
   * - Model's gap
     - 0 to 1.80
     - 1.80
     - Group currents and node charge lost, except the carry

At tt the steer gates are off 0.21 ns or more before a dump gate turns on,
and the dump gates are off 0.34 ns or more before a steer gate turns on
(same run).

5.3 SAMPLE
----------

SAMPLE rises with the read gate of a pair at the start of window 3k+5 and
falls at the falling CLK edge of window 3k+7, 2.5 windows (69.4 ns) after the
rising edge that opens window 3k+5 and 13.9 ns before the read gates change.
The ADC's sampling capacitor tracks the output from the rise of SAMPLE and
samples it at the fall. The buffer has 67.2 ns to settle, taken from the
crossing of the next read gate 2.25 ns after that rising edge, where the
driver turns it on at the end of the wide pulse at tt (section 5.2), to the
fall of SAMPLE (buffer bench, ``time_available_ns``). The ADC's capacitor must track again at the
next rise, 13.9 ns after the fall, so an ADC that converts for longer than
13.9 ns must alternate two sampling capacitors. The settling figures hold for
an ADC whose capacitor starts each track from its previous sample. An ADC
that resets its capacitor between samples, to 0.9 V for instance, presents a
larger step and does not settle in time at ss_cold.

5.4 Reset and test mode
-----------------------

RST_N is asserted asynchronously and released through two flops on the
falling CLK edge. The sequencer presents window 0 from the third falling edge
after the release, and the switches enter it at the next rising edge, three
periods after a release on a rising edge. TEST_EN and TEST_SEL pass through
two synchronising flops and take effect at the first window 0 that follows
them by two falling edges.

The first samples after a change are not valid. A pair is sampled about eight
windows after it starts, no output marks window 0, and the read bus keeps
about 2.5% of the previous sample. The twelve samples (two frames) that follow
reset or any change of TEST_EN, TEST_SEL or input polarity must therefore be
discarded. A tester that times its changes against the frame by counting
clocks from reset may discard fewer and must state which samples it keeps.

6 Test-mode procedure
=====================

In test mode only the selected group steers, and only at its first position,
into a pair that holds VREF. Each sample is then one window of one group, so
tap ratio 2 is out2/out1 and tap ratio 3 is out3/out1. The procedure is:

1. Apply a DC differential input (50 mV on the taps bench), assert TEST_EN
   with TEST_SEL = 1, and record every sample from then on, one line each as
   ``GROUP POLARITY VALUE`` (the TEST_SEL group, + or - for the input
   polarity, and the differential output in volts).
2. Hold each polarity for more than twelve samples, then reverse the input
   and hold it as long again.
3. Repeat step 2 with TEST_SEL = 2 and TEST_SEL = 3.
4. Run ``python3 RHITAP/bin/rhitap-taps READINGS``, where RHITAP is the
   project's folder, from any folder. It drops the twelve samples that
   follow reset and every change of TEST_EN, TEST_SEL or polarity, removes
   the offsets by the reversed input, forms the two ratios and prints PASS
   when both are within 1% of 2 and 3.

The procedure's exit status is given below.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Status
     - Meaning
   * - 0
     - PASS, both ratios within 1%
   * - 1
     - FAIL, a ratio more than 1% off
   * - 2
     - Error, such as readings that can't be read, a missing file or a
       missing Python module

The readings file of tests/cases/taps_pass.txt is an example that passes.

7 Power
=======

The whole circuit takes 0.410 mW from VDD and VREF at tt (power bench, one
frame with a 0.5 MHz input, the sequencer as kit cells from its routed netlist
with the clock tree and the hold buffers, in the CI run of the README,
section 1). The driver block alone takes 82.2 uW at -20 C and 86.5 uW at
85 C at tt in its block bench, inside its 100 uW budget, and 65 to 116 uW
over the three corners. The power of the other blocks was not measured on
its own.

8 Layout
========

The transconductor array, the six capacitor pairs and their steer, dump,
read and clear gates are drawn as one array of 295.9 um by 359.8 um
(106,459 um2) by layout/rhitap_array.py. The twelve cells sit in two rows of
six columns, 3 2 3 1 2 3 below and 3 2 1 3 2 3 above, so every group has its
centroid at the middle. The upper row is mirrored, and the outputs of both
rows face a trunk of six group lines between them, ordered G1P, G2P, G3P,
G3N, G2N, G1N with VREF at both edges, so each N line has the neighbours of
its P line. Each group line starts at the first riser of its group. Each row
ends in dummy resistors, and two dummy columns on its right hold the idle
output devices of G1 and G2. Every cell carries its degeneration resistor and
a 19.7 kOhm tail resistor under each tail source.

Right of the rows, one deep n-well holds a stack of five gate bands: the steer
and dump gates of G1, G2 and G3, then the read and the clear gates. In a group
band the seven gates of the group sit with their drains on one met1 strip and
their gate bars on the far side, and a short link joins the strip to the
trunk, so a group node is its trunk line, its link and its strip. The far side
of every gate climbs to a met4 line of its capacitor node, with a VREF line
between pairs. These lines run up through the stack to a bus above the rows,
where every capacitor node has a line the whole width of the bus, and each top
plate takes a riser of the same shape from it. The capacitors are 32.5 um
squares of 2.13 pF.

The array_cap bench gives the figures below on the extraction at tt
(``signoff sim signoff/rhitap.toml array_cap --corner tt --samples 0``).
The group nodes are over the 80 fF aimed at (Rhitap design notes, section
5.8).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Group nodes G1P, G1N, G2P, G2N, G3P, G3N (fF)
     - 96.38, 97.98, 97.00, 97.95, 95.89, 96.59
   * - Spread of the six nodes (fF)
     - 2.10
   * - Largest P to N difference (fF)
     - 1.60
   * - Largest node against the capacitor node CAP0P (%)
     - 4.40
   * - Capacitor node CAP0P (fF)
     - 2225.4
   * - Worst coupling between neighbouring pairs (fF, % of CAP0P)
     - 1.54, 0.069

The array has zero DRC errors in KLayout's and Magic's decks and matches its
schematic in netgen, and tap ratio 3 on the extracted array alone is 0.178%,
0.003% and 0.227% off at tt, ss_cold and ff_hot (``signoff run
signoff/array.toml`` in the CI run of section 4.1). The bias, driver, buffer and sequencer are not drawn
with the array. The sequencer is placed and routed on its own by the OpenROAD
flow in flow/ on sky130hd, in 68.2 um by 68.2 um with 1,757 um2 of cells
(24 flops, 51% utilisation). The picture below is generated by
layout/plot_layout.py.

.. image:: rhitap_array_layout.png
