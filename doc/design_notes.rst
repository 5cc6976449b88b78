.. ---------------------------------------------------------------------------
.. design_notes.rst -- design failures met, with cause and fix
.. ---------------------------------------------------------------------------

=====================
Rhitap design notes
=====================

Each note below is a failure met while the first cut was built, with its
cause and the fix now in the design. Figures name the run that made them.

1 Transconductor array and bias
===============================

1.1 Mid-rail switches at ss_cold
--------------------------------

A substrate-tied nfet_01v8_lvt beside a 4/0.15 pfet_01v8 reached about
40 kOhm at 0.9 V with 1.62 V and -20 C, because both devices sit near
threshold with body effect. The group node kept 40% of its offset after the
gap. Every switch body now sits at VREF (the NMOS in an isolated p-well over
deep n-well, the PMOS in an n-well tied to VREF), the PMOS is pfet_01v8_lvt,
and the dump PMOS is 8/0.35. The residual after a 0.5 ns gap is 4.18% at
ss_cold (``signoff sim signoff/rhitap.toml array_gap --corner ss_cold``).

1.2 Output resistance of the plain degenerated pair
---------------------------------------------------

The lvt pair alone gave 8.3 to 9.1 MOhm a side, under the 12 MOhm that keeps
droop under 2%. L = 2 reached only 11.5 MOhm and raised the cell output to
13 fF. An lvt cascode with its gate 0.3 V above VREF gives 149 to 201 MOhm and
cuts the cell output to 3.1 to 3.5 fF (``signoff sim signoff/rhitap.toml
gm_cell --corner tt,ss_cold,ff_hot``).

1.3 Test-mode tap 3 at ss_cold
------------------------------

A steered group node sits its current times the steer resistance above the
capacitor, and the resistance of a 2/0.15 pfet_01v8 changes steeply with the
node voltage at ss_cold, so G3 lost a different share of its charge than G1.
Tap 3 read 0.31% off. With pfet_01v8_lvt 2/0.35 in the steer, read and clear
gates it reads 0.12% (``signoff sim signoff/rhitap.toml array_taps --corner
ss_cold``).

1.4 Bias cascode gate near ground at ss_cold
--------------------------------------------

With a 1/8 PMOS diode, VBPC fell to 0.05 V at ss_cold (bias bench) and left
its sink in triode. Diodes of W 2 L 6 (PMOS) and W 0.42 L 6 (NMOS) hold the mirror VDS at
0.33 to 0.39 V, tracking the cell tails at 0.31 to 0.40 V (``signoff sim
signoff/rhitap.toml bias --corner tt,ss_cold,ff_hot``).

1.5 Dummy loads too light
-------------------------

Switched-off dummy cascodes carried about 0.7 fF less than conducting ones, so
the three group nodes differed by 2.8 fF. The dummy NMOS is 4.5 um wide, and
the spread is now 0.31 fF or less (``signoff sim signoff/rhitap.toml
array_cap --corner tt,ss_cold,ff_hot``).

1.6 Conversion gain under the limit at ss and 85 C
--------------------------------------------------

The cell transconductance 1/(1/gm + R/2) of the gain budget (Rhitap
architecture, section 4) leaves out the body effect of the input pair, and
the gap holds each group off its capacitor longer than that budget allows
(1.24 ns at tt, 1.89 ns at ss_cold). With 77 kOhm the cell
gave 17.25 uS at tt, and the gain row read 8.80 dB at ss_cold and 85 C
against its 9 dB limit (``signoff sim signoff/rhitap.toml gain --corner
ss_cold``). The degeneration is now 72 kOhm. The cell gives 18.1 uS at tt,
with gm R/2 of 2.77 (2.23 at ff_hot, under the budget of 3), and the gain row
reads 9.23 to 14.07 dB over its six points.

1.7 Block benches at the crossed corners
----------------------------------------

Each block bench was run at ten crossings of process, supply, temperature and
passives (``make crossed``, which runs ``signoff sim benches/crossed.toml
BENCH`` at every corner of that file) and met its budget at every one, so no
device changed. The closest cases were the group-node residual after a 0.5 ns
gap (4.01% at ss_hot against 5%), the node share of the pair (3.21% of the
nominal 2 pF at ss_hot, 2.87% of that corner's C), and the load mirror of
the bias at 0.241 V of drain-source voltage (sf_cold), where the load still
matched its tail within 0.66%.

1.8 Gain sensitivity for re-centring
------------------------------------

The gain moves by -0.065 dB per percent of the degeneration resistor (-0.062
to -0.067 over the six gain points) and by -0.032 dB per 0.1 ns of gap at
every point (gm_cell with XR1 at 210, 221 and 232 um, array_taps at gaps of
0.5 and 1.5 ns, corners tt, ss_cold and ff_hot at -20 and 85 C). With XR1 at
210 um the gain row read 9.558 dB at ss_cold and 85 C (``signoff sim
signoff/rhitap.toml gain --corner ss_cold --at temp=85``), against 9.559 dB
predicted from 9.227 dB at 221 um. The resistor moves every point alike, so
only a gap that is shorter at ss than at ff narrows the 4.84 dB spread.

1.9 Gain on the extracted array
-------------------------------

The drawn array dilutes every sample on about 150 fF of group node (106 fF of
it wiring, from ``signoff extract signoff/array.toml rhitap_array``) against
the 60 fF of the schematic, and the gain row fell by about 1.7 dB at every
point. Three attempts were made on the extraction, each with ``signoff sim
signoff/rhitap.toml gain --corner ss_cold --at temp=85`` and the array's
layout key set.

1. The first drawing, with channel lines at 1 um pitch, read 7.32 dB against
   the 9 dB limit (9.23 dB on the schematic).
2. Group lines at 3 um pitch with balanced risers (section 5.2) read 7.71 dB,
   and 7.62 dB with the retimed driver, whose wide pulse is longer than the
   old gap. The six points spanned 7.62 to 12.51 dB.
3. The cell resistor was shortened from 221 to 162 um (72 to 53 kOhm), which
   raises every point by about 1.9 dB by the sensitivities of note 1.8.
   The six points then read 9.54 to 14.43 dB, 0.54 dB inside the lower
   limit and 0.57 dB inside the upper (``signoff sim signoff/rhitap.toml
   gain --corner tt,ss_cold,ff_hot --at temp=-20,85``, extracted array).

The cell now runs at gm R/2 of 2.03 at tt, 2.43 at ss_cold and 1.64 at
ff_hot, under the 3 of the budget, with 22.7 uS and a cell IM3 of -63.7 dBc
or better (``signoff sim signoff/rhitap.toml gm_cell --corner
tt,ss_cold,ff_hot``). The node capacitance of this floorplan leaves no other
knob that keeps the specification's gain window. On the schematic netlist,
which has lost its estimated wire loads to the extraction, the same cell
would read about 16 dB at ff_hot and -20 C (an estimate from 14.26 dB there
with the 221 um resistor and the sensitivities of note 1.8, not a run), so
the schematic no longer stands for the design. A floorplan with shorter
group lines would restore the degeneration.

1.10 Gap residue read inside the gate edges
-------------------------------------------

Driven from the driver, the group nodes read 28 to 31% of their start offset
at the end of the dump pulse when the end was taken at 10% of the dump gate's
swing (``signoff sim signoff/rhitap.toml array_gap --corner ss_cold``,
``signoff sim benches/crossed.toml array_gap --corner ff_cold``). Every node
then sat 8 to 12 mV above its held level whatever its start, because the
rising PMOS gate of the dump switch had already kicked the node and VREF
before either device turned off. The bench now reads each node against VREF
as the first gate leaves its rail by 2%, which gives 3.9% at ss_cold and
3.7% at ff_cold, and prints the kick within the turn-off step.

1.11 Tail noise of the cell
---------------------------

The two tail sources carry half of the cell's noise current, because a
plain mirror gives its whole gm of noise into the output. Each tail now has
a res_high_po of 19.7 kOhm (w = 1, l = 61) under its source, which drops
71 mV and degenerates the tail. Every device that the IBIAS and VBN lines
drive in the bias block has a resistor of the same drop (7.1 kOhm under the
10 uA devices, 35 kOhm under the 2 uA one), so the mirror ratios hold.
The cell keeps its figures, as the table below shows (``signoff sim
signoff/rhitap.toml gm_cell --corner tt,ss_cold,ff_hot --at temp=-20`` and
``--at temp=85``, schematic netlists, before and after the resistors).
The tail margin is its drain-source voltage less its saturation voltage,
and each entry gives the figure without and then with the resistors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail margin (mV)
     - Gm (uS)
     - Output resistance (MOhm)
     - Cell IM3 (dBc)
   * - tt, -20 C
     - 209 to 137
     - 23.62 to 23.64
     - 171.6 to 171.6
     - -66.7 to -67.0
   * - tt, 85 C
     - 231 to 155
     - 21.39 to 21.38
     - 173.0 to 173.2
     - -67.1 to -67.2
   * - ss_cold, -20 C
     - 188 to 107
     - 21.65 to 21.69
     - 139.4 to 130.1
     - -69.0 to -69.4
   * - ss_cold, 85 C
     - 209 to 123
     - 19.68 to 19.69
     - 146.1 to 144.8
     - -69.4 to -69.6
   * - ff_hot, -20 C
     - 230 to 168
     - 26.22 to 26.22
     - 185.5 to 185.1
     - -63.7 to -63.9
   * - ff_hot, 85 C
     - 253 to 187
     - 23.57 to 23.55
     - 174.3 to 174.3
     - -63.7 to -63.8

The tail stays 107 mV or more out of triode at ss_cold and -20 C. The
output resistance is taken at 0.9 V, and its low end (0.65 V) is 75 MOhm
or more at -20 C and 12.6 MOhm or more at 85 C, as before.

2 Buffer
========

2.1 Headroom of the plain follower
----------------------------------

With an NMOS shunt device the follower's drain sits one VGS above ground, so
it left saturation above about 1 V in (buffer bench). The buffer is now a folded flipped
voltage follower with a PMOS shunt and an NMOS sink.

2.2 Shunt device at ss_cold
---------------------------

A pfet_01v8 shunt needed about 1.08 V of VSG at ss_cold, which put the shunt
gate at 0.54 V. With 1.05 V in, the follower went into triode and the gain
fell to 0.81 (buffer bench, ss_cold). LVT devices for the shunt and its diode load put the shunt gate
near 1.0 V, and the gain is 0.978 or more from 0.7 to 1.2 V in.

2.3 Capacitor compensation too slow
-----------------------------------

A capacitor from the shunt gate to VDD or to the output gave 10 to 47 degrees
of phase margin and 50 to 120 ns of settling (buffer bench, three corners). A diode load on the shunt gate
sets the loop gain near 15 dB and damps the node, with no capacitor. The body
tied follower alone has gm/gds near 80, so that loop gain is enough.

2.4 Short shunt device
----------------------

At L = 0.15 the current ratio of shunt and load moved with the corner, giving
23 degrees at ff_hot (buffer bench). L = 0.35, the lvt minimum, keeps the margin at 60 to 72
degrees at every corner.

2.5 Deep n-well diode model
---------------------------

The kit's pw2dn diode lost about 2.5 uA between its terminals at 0.36 V in
ngspice and gave false operating points. The p-well to deep n-well junction
is a 25 fF estimate in the buffer until the layout is extracted.

2.6 Wide single-finger devices
------------------------------

A single-finger PMOS of W = 32 um carried 23% less current than eight fingers
of 4 um (narrow-width binning), which broke the mirror ratios. Every device
now uses fingers of the table's width.

2.7 Follower gate on the read bus
---------------------------------

A follower of W 12 L 1 pulled the read bus along through its gate while it
was off, and the falling step took 51.6 ns at ss_cold behind the read gate.
W 4 L 0.5 gives 38 ns (``signoff sim signoff/rhitap.toml buffer --corner
ss_cold``).

2.8 Sink headroom at the low edge of the common-mode window
------------------------------------------------------------

With the pair at 0.75 V and 132 mV of swing a side, the follower's output fell
to 25 mV at ss_cold, 30 mV inside the sink's saturation edge, and the falling
step took 53.2 ns (``signoff sim signoff/rhitap.toml buffer --corner
ss_cold``, the pair at 0.75, 0.9 and 1.05 V). The follower ran at about 0.6 V
of VGS in W 4. Four fingers of W 4 lower VGS by about 60 mV at the same
current, so the lowest output is 79 mV and the sink keeps 24.3 mV at ss_cold.
Settling is 44.3 ns there and the phase margin 61.1 degrees or more at every
corner and level (``signoff sim signoff/rhitap.toml buffer --corner
tt,ss_cold,ff_hot``), with the currents and the power unchanged.

2.9 Buffer step behind the redrawn array's gain
-----------------------------------------------

The buffer bench steps the pair by 132 mV a side, the output of the two
25 mV IM3 tones at the greatest gain of the array before its redraw
(14.43 dB). The redrawn array reads 14.54 dB at ff_hot and -20 C in the CI
run of the README, section 1, which gives 133.3 mV, so the step fell 1.3 mV
short. Its two pairs are also still 31.6 um squares (2.0 pF) against the
32.5 um of the redrawn array. A copy of the bench at 134 mV read 44.4 ns of
settling at ss_cold, 21.8 mV of sink margin at ss_cold and 61.2 deg of
phase margin at tt, and with 32.5 um pairs as well 44.5 ns, 21.7 mV and
61.1 deg (``signoff sim`` of each copy at tt, ss_cold and ff_hot), against
43.9 ns, 23.7 mV and 61.2 deg at 132 mV in that CI run. The bench now
steps 134 mV on 32.5 um pairs.

3 Sequencer and drivers
=======================

3.1 Outputs wider than 32 bits in d_cosim
-----------------------------------------

A 34-bit output port hung ngspice under Icarus, whose d_cosim shim passes at
most 32 bits a port. The outputs leave in two ports of 18 and 16 bits.

3.2 The logic simulation can't be restarted
-------------------------------------------

After ``reset`` in one ngspice process, the Icarus shim prints "This VVP
simulation has already run and can not be reused", and every run after the
first of a deck saw no clock. A Verilator build restarts, but its outputs
that were high at the end of the first run stay low in the next. Every deck
therefore makes one transient. The alias bench runs 11.5 MHz after 0.5 MHz on
the same powered circuit, and the taps bench steps TEST_SEL and the input
polarity, as a tester would.

3.3 Zero-delay loop in Icarus
-----------------------------

An ``always_comb`` block read its own output, and Icarus spun at one time
step. The decode is now written with functions and continuous assignments.

3.4 Test mode a frame late
--------------------------

The test-control synchronisers were held by the synchronised reset, so after
reset they were still empty when window 0 loaded the mode, and test mode began
one frame late. They are now reset by RST_N, so the controls are through both
flops before window 0.

3.5 Gap ended before the kit-cell sequencer settled
---------------------------------------------------

The a21oi_1 and nor2_1 outputs of the synthesised sequencer rise slowly
through series PMOS, up to 1.74 ns after CLK at ss_cold, and the gap ended
0.18 ns before them (driver_cells bench). The gap delay line has nine stages, not seven.

3.6 Break-before-make of one gate delay
---------------------------------------

The skew between X and XB ate half of a two-inverter margin, leaving 67 ps at
ff_hot (driver bench). The output stage closes four inverters after the
direct path opens, which gives 99 ps or more at every corner and filters
input glitches (``signoff sim signoff/rhitap.toml driver --corner
tt,ss_cold,ff_hot``).

3.7 Retimed phases and nested gap pulses
----------------------------------------

The driver now takes every phase in its own flop at the edge that opens the
window and makes the break-before-make with two nested pulses, so notes 3.5
and 3.6 describe the earlier driver. With 1 um keepers the flop's pass gate
could not write the master at ss_cold (the node stopped at 0.63 V) and no
phase moved. The keepers are now 2 um long and the pass PMOS 0.84 um
(``signoff sim signoff/rhitap.toml driver --corner tt,ss_cold,ff_hot``).

3.8 Retimed phases ahead of the dump pulse
------------------------------------------

Flops clocked at the gap's clock node moved 0.05 ns before the dump pulse at
tt. Their clock now comes two stages later, which leaves gap_lead_ns of
0.10 ns or more at every corner (driver bench).

3.9 Gap at ff_cold
------------------

The crossed corners gave gap_ns of 0.484 ns and bbm_start_ns of 0.096 ns at
ff_cold. Taps 2 and 9 of the pulse line were lengthened, which gives 0.530
and 0.128 ns (``signoff sim benches/crossed.toml driver --corner ff_cold``).

3.10 Wide pulse and driver power over budget
--------------------------------------------

The wide pulse, which holds the steer gates open, lasts 1.44 ns at tt and
2.07 ns at ss_cold, against the 1.1 and 1.6 ns of the earlier gap, because
the retimed phases must settle inside it with margin (gap_trail_ns 0.38 ns at
tt). It gives no gain back. The driver takes 137.5 uW at tt against its
100 uW budget, because the wide pulse toggles every read and clear gate that
is on, and the whole circuit 0.440 mW (``signoff sim signoff/rhitap.toml
power --corner tt``), inside the specification's 0.6 mW.

Three changes were run on the driver bench (``signoff sim signoff/rhitap.toml
driver --corner tt``) against 136.1 and 140.6 uW at -20 and 85 C:

1. Two taps fewer in the pulse line trim the wide pulse from 1.38 to 1.20 ns
   but save only 1.0 uW, because each gate toggles once a pulse whatever its
   length, and the gap falls to 0.564 ns.
2. Read and clear drivers at half width save 4.6 uW.
3. An AOI21 fed back from ENB in place of the read and clear NOR holds a gate
   open only if it was open when WIDE rose, so a gate that stays closed is
   not pulsed. It gives 112.4 and 116.6 uW at tt, 139.5 and 154.5 uW at
   ff_hot (168.6 and 183.3 uW before) and 89.6 and 91.5 uW at ss_cold
   (``--corner ff_hot`` and ``--corner ss_cold``), with every driver row met.

None is taken, because none meets 100 uW at tt, the AOI21 departs from the
nested pulses of Rhitap architecture, section 3, and a driver change must be
rerun through the whole circuit at every corner, which was not done.

3.11 Phase latches and a self-timed gap
---------------------------------------

The driver of notes 3.7 to 3.10 is replaced. It holds 468 MOSFETs, against
676 with the retiming flops, and has no CLKS output, because the sequencer
now takes CLK and presents each window's phases from the falling edge in the
middle of the window before.

Each of the 34 phases passes a latch made of a transmission gate, an
inverter and a keeper 4 um long. The latches are open while LATCHB is low
and LATCH high, which follow DUMP through one and two inverters, so every
phase moves once the gates are held by their pulses. The gate drivers take
the latch's inverter output (QB), so that a kit-cell output of the sequencer
sees only the inverter and the keeper when the latch opens. A rising CK
pulls WIDE high through a NAND. WIDE drives two slow inverters in series
(L = 0.35 and 1.2 um), and DUMP is the NOR of their outputs, high from the
fall of the first to the rise of the second. The rise of the second also
sets FIRED through an AOI whose pull-down is 0.6 um long, which ends WIDE
after the dump gates have opened and holds it low until CK falls. The delay line therefore moves only inside the gap. At the
falling edge the two clock inverters, FIRED and SAMPLE's second latch move,
and nothing else.

The gate drivers of the three kinds of switch are listed below.

.. list-table::
   :header-rows: 1

   * - Switch
     - Driver
     - Moves
   * - Steer (18)
     - EN = NOR(QB, WIDE), ENB = NOT EN
     - Off at the rise of WIDE, on at its fall
   * - Dump (3)
     - EN = NAND(QB, LATCHB), ENB = NOT EN
     - On at the fall of LATCHB, off at its rise, not at all if the group stays dumped
   * - Read and clear (12)
     - EN = NOT(QB OR (WIDE AND ENB)), ENB = NOT EN
     - Off when its latch moves, on at the fall of WIDE, not at all if it stays on

SAMPLE is NOT(LR_QB OR F_B), which equals NAND(LR_Q, F). LR_QB is the
inverted latched last_read and F_B is LR_QB passed by a latch open while CLK
is low, so the rising edge moves only LR_QB and the falling edge only F_B.

The driver bench (``signoff sim signoff/rhitap.toml driver --corner
tt,ss_cold,ff_hot -j 3``) gives the figures below at -20 and 85 C. The latch
opens and closes with DUMP, given in ns after CLK at mid-supply, which is the
window the sequencer's outputs must be stable in. A held line is a read,
clear or dump gate line that stays on across an edge, and its excursion is
the largest departure from its rail.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt -20 C
     - tt 85 C
     - ss_cold -20 C
     - ss_cold 85 C
     - ff_hot -20 C
     - ff_hot 85 C
   * - gap_ns
     - 0.828
     - 0.863
     - 1.444
     - 1.362
     - 0.551
     - 0.627
   * - wide_ns
     - 1.637
     - 1.782
     - 2.563
     - 2.633
     - 1.151
     - 1.321
   * - gap_lead_ns
     - 0.227
     - 0.222
     - 0.339
     - 0.329
     - 0.158
     - 0.154
   * - gap_trail_ns
     - 0.307
     - 0.358
     - 0.749
     - 0.714
     - 0.134
     - 0.216
   * - bbm_start_ns
     - 0.397
     - 0.426
     - 0.575
     - 0.602
     - 0.297
     - 0.323
   * - bbm_end_ns
     - 0.227
     - 0.274
     - 0.266
     - 0.359
     - 0.172
     - 0.215
   * - bbm_read_read_ns
     - 0.669
     - 0.761
     - 1.112
     - 1.159
     - 0.436
     - 0.558
   * - held_moves
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - held_excursion_mv
     - 40
     - 42
     - 34
     - 36
     - 47
     - 48
   * - latch_open_ns
     - 0.503
     - 0.526
     - 0.733
     - 0.734
     - 0.383
     - 0.406
   * - latch_close_ns
     - 1.376
     - 1.467
     - 2.219
     - 2.193
     - 0.968
     - 1.090
   * - clk_to_sample_ns
     - 0.328
     - 0.334
     - 0.494
     - 0.489
     - 0.240
     - 0.248
   * - driver_uw
     - 82.2
     - 86.5
     - 65.1
     - 67.4
     - 102.9
     - 115.6

The driver's power row holds 100 uW at tt only, where the budget is set.

3.12 Keepers fighting in SAMPLE's second latch
----------------------------------------------

The second latch of SAMPLE first took LR_Q, the storage node of the first
latch. When it opened, the two keepers fought over the joined nodes, LR_Q
fell in the middle of window 4 instead of at the start of window 2, and
SAMPLE never fell (driver bench at tt). The second latch now takes LR_QB,
which an inverter drives, and its own inverter gives F.

3.13 Gap across the corners
---------------------------

With the second delay stage 1 um long the gap read 0.429 ns at ff_hot and
-20 C, and at 1.25 um it read 1.519 ns at ss_cold and 85 C (driver bench,
``--corner tt,ss_cold,ff_hot``). The gap spreads by a factor of 2.6 over the
corners against the 3 that the 0.5 to 1.5 ns window allows, so the stage is
1.18 um long, which gave 0.549 to 1.404 ns. It is 1.2 um long after the
changes of notes 3.15 and 3.16, which give 0.551 to 1.444 ns.

3.14 Simulation cost of the driver
----------------------------------

The alias deck at tt was cut to 0.8 us and run by hand on one thread with
``rusage all``, as ``signoff sim signoff/rhitap.toml alias --corner tt
--samples 0`` writes it, once with the flop driver and the falling-edge
sequencer and with the latch driver before and after the changes of notes
3.15 and 3.16. The table gives the three runs, made on the same machine
within the same hour.

.. list-table::
   :header-rows: 1

   * - Driver
     - CPU (s)
     - Accepted points per us
     - Rejected points per us
   * - Retiming flops, 676 MOSFETs
     - 403
     - 8,473
     - 3,043
   * - Phase latches, 466 MOSFETs
     - 250
     - 6,658
     - 2,030
   * - Phase latches after notes 3.15 and 3.16, 468 MOSFETs
     - 258
     - 6,734
     - 2,074

With the latch driver a window takes 191 accepted points. About 115 of them
fall in the 3 ns after the rising CLK edge and about 46 in the 1.2 ns after
the falling edge, where CLK, its two inverters, FIRED and the sequencer's
outputs move. The rest of the window takes about 30.

The whole alias run with that driver (``signoff sim signoff/rhitap.toml alias
--corner tt --samples 0``) reads 47.479 dB, against 47.476 dB with the flop
driver, and takes 1,465 CPU s (26 minutes of wall time). After the changes
of notes 3.15 and 3.16 it reads 47.308 dB and takes 1,621 CPU s (29 minutes).
The sequencer bench (``signoff sim signoff/rhitap.toml sequencer --corner
tt``, 76 windows) meets both of its rows in 1,217 CPU s.

3.15 Latch write from the kit-cell sequencer at ss_cold
-------------------------------------------------------

With the 2 um keeper, the driver_cells bench at ss_cold never wrote a 1 into
the latches. The sequencer's kit-cell output sagged from 1.62 to 1.29 V when
the latch opened, the pass gate then barely conducted, and the latch node
stopped at 0.76 V against the keeper. The gate drivers first hung on the
latch node itself, which added 4 to 6 um of gate to it. They now take QB, and
the keeper is 4 um long. A pass gate of twice the width was tried and loaded
the latch clocks so much that the phases settled 0.1 ns after DUMP fell at
every corner (``signoff sim signoff/rhitap.toml driver_cells --corner
tt,ss_cold,ff_hot``).

3.16 Dump gates behind the latch clock
--------------------------------------

Driving the dump gates from LATCHB, one stage behind DUMP, moved their
opening later by about 0.3 ns, and bbm_end_ns fell to -0.007 ns at ss_cold
(driver bench). The first delay stage is now 0.35 um long instead of 0.5 um
and the AOI that ends WIDE has a 0.6 um pull-down instead of 0.25 um, which
gives 0.172 ns or more at every corner.

3.17 Kit-cell phases settle after the gap
-----------------------------------------

The synthesised sequencer drives S1_5 from an a21oi_1 and R5 from a nor2_1,
whose outputs rise through series PMOS. Through the latch's pass gate they
come within 10% of VDD 0.119 ns after DUMP falls at tt, 0.096 ns after at
ss_cold and 0.105 ns after at ff_hot (gap_trail_ns of the driver_cells bench, ``signoff sim
signoff/rhitap.toml driver_cells --corner tt,ss_cold,ff_hot``), while the
Icarus sequencer of the driver bench leaves 0.134 ns or more. The latches
close two stages after DUMP falls and the steer, read and clear gates move
only at the end of WIDE, so the switches take the right phase, but the gap
does not yet end after every latched phase has settled with the kit-cell
sequencer. This is open.

3.18 Step cap of the driver bench
---------------------------------

The driver bench caps the step at 0.5 ns instead of 20 ps. At tt and -20 C
every timing figure moves by 2 ps or less and driver_uw by 0.5 uW, and the
run takes 71 CPU s instead of 309 CPU s.

3.19 Latch window taken from the wrong edges
--------------------------------------------

The driver bench gave latch_open_ns as the later opening of its two rising
edges and latch_close_ns as the earlier closing, which is the narrowest
window, while the SDC needs the widest, from the earlier opening to the
later closing. The bench now takes the earlier opening and the later
closing. At ss_cold and -20 C it reads 0.733 and 2.219 ns against 0.738 and
2.213 ns, and at ff_hot and 85 C 0.406 and 1.090 ns against 0.410 and 1.087
ns (``signoff sim signoff/rhitap.toml driver --corner tt``, ``--corner
ss_cold`` and ``--corner ff_hot``, each at -20 and 85 C). The table of
section 3.11 and the SDC take the new figures. Every move is a few
picoseconds, inside the 0.1 and 0.3 ns by which the SDC widens the window.

3.20 Gap events gathered without fewer time points
--------------------------------------------------

The alias deck at tt was cut to 0.8 us and run by hand on one thread with
``rusage all``, with the latch driver and with variants of it, each group of
runs side by side on one machine. At xtrtol 14 the present driver takes
5,466 accepted and 1,524 rejected points per us, about 155 a window. With
the array replaced by a load of switch gates on every EN and ENB the deck
takes the same points, and with the driver's outputs tied off it takes 73 a
window, so the driver sets the step, and its own devices carry about 37% of
the CPU at equal points. The 3 ns after the rising edge are covered at
about three points per 100 ps, and the node that limits the step moves
every step or two among gate stacks, latches, pulse lines and gate lines.

None of the variants below moved the points by more than 2%.

.. list-table::
   :header-rows: 1

   * - Variant
     - Accepted points per us
     - Result
   * - Present driver
     - 5,466
     - Every driver row met
   * - CLK into the gap logic, a delay line that resets at once, latch
       clock from DUMP
     - 5,366
     - Gap 0.495 ns at ff_hot and -20 C, latches open ahead of the dump
       gates
   * - The same with the latch clock stage restored and DELAY2 1.6 um long
     - 5,385
     - Gap 1.564 ns at ss_cold and -20 C
   * - EN and ENB each from one gate on matched WIDE and WIDEB lines
     - 5,508
     - 16% more CPU, 116 uW at tt, EN and ENB still 110 ps apart
   * - CLK into the gap logic and latch clock inverters three and two
       times wider
     - 5,466
     - Every driver row met, kit-cell phases settled before the gap ends
   * - A gap made of one CLK pulse, without break-before-make (not a
       working driver)
     - 14% fewer
     - Not usable

The last working variant leaves the whole alias run at tt as it was (47.355
dB in 1,140 CPU s against 47.302 dB in 1,147 CPU s, run side by side) and
moves tap 2 at tt from 0.009% to 0.100%. It lets the kit-cell phases of the
driver_cells bench settle 0.044, 0.122 and 0.017 ns before the gap ends at
tt, ss_cold and ff_hot (``signoff sim signoff/rhitap.toml driver_cells
--corner tt,ss_cold,ff_hot``), where the present driver leaves them 0.096 to
0.119 ns late (section 3.17). It has not been run through the whole circuit
at every corner and is not taken. A cheaper simulation must come from fewer
driver devices or from the tolerances of the decks (section 4.12), not from
the timing of the gap.

4 Benches
=========

4.1 Simulation time
-------------------

The first whole-circuit run took 9 CPU minutes for 2.3 us at tt. Three
causes were found. XSPICE devices cut trtol from 7 to 1 unless ``xtrtol`` is
set. ngspice caps the internal step at the print step, which was 0.1 ns.
The sparse solver is slower than KLU on this circuit of 5,900 equations. The
decks now set ``xtrtol=7``, a 1 ns step cap and KLU (not in the noise deck,
where KLU breaks .noise).

One CI run still takes 42 minutes on 8 cores (286 CPU minutes), against the
30 minutes aimed at, and the alias bench takes 16 CPU minutes at tt against
the 6 of the time budget (Rhitap architecture, section 4). The circuit has
about 1,060 MOSFETs, 750 of them in the driver block (each phase driver has a
five-inverter tap line for break-before-make), the alias bench needs reltol
1e-4 over 4.66 us, and the six mismatch samples of the alias row take about
90 CPU minutes of the total.

4.2 Alias figure and tolerance
------------------------------

``make convergence`` runs the alias and taps decks at reltol 1e-3, 1e-4 and
1e-5 at tt. The alias bench reads 50.25 dB at the default 1e-3, 51.63 dB at
1e-4 and 51.65 dB at 1e-5, so the default is 1.4 dB off while 1e-4 is within
0.02 dB. The tap errors agree within 0.006% at all three (0.008 to 0.014% for
tap 2, 0.029 to 0.033% for tap 3). The alias and IM3 benches run at 1e-4, the
others at the default. The study took 70 CPU minutes.

4.3 Read-bus memory in test mode
--------------------------------

Consecutive test-mode readings differed by about 2.5% (21.07 mV, then
21.60 mV for G1 in the taps bench at tt), because the read bus and buffer
input hold part of the previous sample. The taps bench keeps only readings
that follow one of the same polarity.

4.4 Noise over the stretch figure
---------------------------------

The noise bench reads 55.2, 54.1 and 56.1 nV/rtHz at tt, ss_cold and ff_hot
against the stretch figure of 50 (``signoff sim signoff/rhitap.toml noise
--corner tt,ss_cold,ff_hot``). By the combination in rhitap/noise.py the
cells give 43.5 nV/rtHz at ff_hot, the buffer pair 35.0 and kT/C 6.1. A
.noise run of one cell puts 52% of its 89.7 nV/rtHz at tt in the tail
sources, 25% in the PMOS loads, 15% in the degeneration and 8% in the input
pair. Three changes were run on the schematic (``--schematic``) with the
bias mirrors following:

1. Tails and IBIAS mirrors at L = 8 read 51.5, 50.1 and 53.2.
2. PMOS loads at L = 4 read 53.4, 52.1 and 54.8.
3. A 20 kOhm res_high_po under each tail (w = 1, l = 60) read 48.5, 46.4 and
   50.8, or 46.8, 44.5 and 49.3 with the longer loads of the second.

In every case the gm_cell bench holds Gm within 0.6% and 12.5 MOhm or more
at 0.65 V at ff_hot. The third leaves the tail about 0.23 V at ss_cold. The
floor is then set by the degeneration resistor and the buffer pair, which no
cell change reaches. None is taken, because a new cell must be drawn into
the array and rerun through the whole circuit at every corner, and neither
was done. These terms were referred through Gm T / C, which section 4.15
replaces.

4.5 Taps bench stopped on the extracted array
---------------------------------------------

With the array extracted, the taps bench stopped with "Timestep too small" (a
step of 1.25e-21 s) about 1 ns after a rising CLK edge, inside the gap, at tt
(node S1_5) and in mismatch samples 2 and 8 (a node inside the bias
resistor), and sample 6 ran into its 30-minute time-out, in the first CI run
of section 4.6. The alias, gain and IM3 benches, at reltol 1e-4 or with other
input steps, ran through. Gear integration alone still stopped in sample 2
(node D3B), and a tighter reltol, abstol or gmin stopped earlier. Gear with a
1 TOhm shunt on every node ran tt and samples 1 and 2 through (``signoff
sim`` of a copy of the taps bench with those options, ``--corner tt --samples
2``), and the taps bench now sets both. With 2 pF the shunt's time constant
is 2 s, so it moves a held sample by about 1e-7.

4.6 CI time with the extracted array
------------------------------------

One CI run took 79 minutes on 8 cores, over the 45 minutes that call for a
note, while three other bench runs shared the machine for its first 25
minutes; in that run the taps bench stopped early at tt and in two samples
(section 4.5). The next CI run, alone on the machine and with the taps bench
on Gear integration, took 112 minutes. In it the nine alias runs (three
corners and six mismatch samples) took 30 to 36 minutes each on the extracted
array, against 12.8 CPU minutes for one alias run on the schematic, the three
IM3 runs 31 to 37, the thirteen taps runs about 16 each and the sequencer
bench 26, with eight runs sharing the eight cores throughout. The extraction
carries about 3,300 fF of wiring on many small nodes. Two steps would bring
it down: an extraction with the wiring lumped per net (the group lines, read
bus and gate lines) instead of per piece, and a shorter alias record, two
periods of the 0.5 MHz tone instead of 4.66 us. The wall times of that run
set the benches' time-outs at twice or more (alias and IM3 75 minutes,
sequencer 55, gain 25).
With the model, logic and flow benches and the four faults added, one CI
run took 117 minutes (``.ci/run`` on a clean clone, README, section 5).

4.7 Taps bench at one frame a group
-----------------------------------

The taps bench read each group for two frames, twelve readings of which six
were kept, and took 25% of a CI run. In test mode pair i of a frame takes
its group's one window at 3i + g - 1 and is read eight windows later, so the
six readings of a frame follow one another with no reading of another group
between them, and the last two readings of the frame before belong to the
previous group. One frame a group then gives six readings, from pairs 0 to
5 in order. The input is reversed in the middle of the window between pairs
2 and 3, where the group is dumped, and the next group starts at the
polarity that the previous one ended with. The first reading of a group
and the first after the reversal are dropped, and what the read bus keeps
of the old setting (about 2.5% a reading) leaves about 0.06% of the step in
the next reading. That remainder scales with the group's own reading and is
the same for every group, and every group keeps the same four pairs, so it
cancels in the ratios, as does the capacitor mismatch between pairs. The
record is 1.82 us instead of 3.32 us. With the flop driver and Gear
integration the bench read 0.024% and 0.051% at tt (``signoff sim
signoff/rhitap.toml taps --corner tt --samples 0``).

4.8 Taps bench on the trapezoidal rule
--------------------------------------

Gear integration costs 58% more than the trapezoidal rule on the whole
circuit. With the latch driver the taps bench ran through on the
trapezoidal rule with the 1 TOhm shunt at tt (0.009% and 0.092%) and in
mismatch samples 1 and 2 (``signoff sim signoff/rhitap.toml taps --corner tt
--samples 2``), where Gear alone had stopped with the flop driver, so the
bench now leaves out Gear. Samples 3 to 10 and the other corners were first
run on it in the CI run of the README, section 5.

4.9 Truncation tolerance and device bypass
------------------------------------------

With the latch driver the alias deck cut to 0.8 us at tt gave the same 5,387
accepted points with ``.option trtol=14`` as with the default, because the
decks set ``xtrtol``, which takes its place when XSPICE devices are present.
With ``xtrtol=14`` it took 4,366 points and 25% less CPU. The whole alias
run at tt then read 47.302 dB in 1,274 CPU s, against 47.308 dB in 1,542
CPU s at ``xtrtol=7`` (``signoff sim signoff/rhitap.toml alias --corner tt
--samples 0`` on each deck, run side by side), so the alias deck sets 14.
``.option bypass=1`` with ``xtrtol=14`` cut a further 17% and moved the
figures too far: alias 46.904 dB, IM3 -55.56 against -54.97 dBc, gain 0.05
dB lower, and the test-mode taps 0.204% and 0.568% against 0.009% and
0.092% at tt. Bypass is not used. ``.option itl4=40`` left the points as
they were. The IM3, gain and taps decks keep ``xtrtol=7``, because no run
compared them at 14.

4.10 Tap 3 error at the slow and fast corners
---------------------------------------------

In the CI run of the README, section 1, tap 3 read 0.175% at ss_cold and
0.111% at ff_hot, against 0.046% or less at every corner in the run before
it. The bench at one frame a group with the flop driver, the narrower
follower and Gear integration (``signoff sim signoff/rhitap.toml taps
--corner ss_cold,ff_hot --samples 0`` on the tree before the driver was
replaced) read 0.080% and 0.111%. At ff_hot the whole move therefore comes
from the record. Its positive readings come from pairs 1 and 2 and its
negative ones from pairs 4 and 5, so an offset that differs between pairs
no longer cancels in the reversal, as it partly did when each polarity
spanned pairs 2 to 5. At ss_cold the latch driver, the wider follower and
the trapezoidal rule together add a further 0.095%. No run separated them.
The mismatch rows moved the other way (0.340% and 0.297% worst, against
0.574% and 0.505%), because every group now keeps the same four pairs.

4.11 CI time with the latch driver
----------------------------------

One CI run on a clean clone with the latch driver took 498 ngspice CPU
minutes and 80 minutes of wall time on 8 cores (README, section 5), against
about 736 CPU minutes and 117 minutes before. The driver cut the 0.8 us
alias deck from 403 to 258 CPU s (section 3.14), the taps bench went from
about 14 to 5 CPU minutes a run (sections 4.7 and 4.8), and the alias deck
took 17% less at ``xtrtol=14`` (section 4.9). The aim of 200 CPU minutes,
and the 368 that halve the earlier run, are missed. The alias and IM3
benches take 294 of the 498 minutes. A window of the alias deck still takes
about 191 accepted points, about 115 of them in the 3 ns after the rising
CLK edge, where the gap's events (WIDE rising, the steer gates turning off
through a NOR and an inverter, DUMP and its two latch-clock stages, the
dump gates through a NAND and an inverter, the latches, DUMP falling, WIDE
falling and the gates turning on) each take their own points, and about 46
after the falling edge, where CLK, its two inverters, FIRED and the
sequencer's outputs move. The next steps are, in order of the time they
save: the gap's events gathered into fewer instants (EN and ENB of each
gate driven from one stage, the latch clocks and the dump gates from DUMP
itself), ``xtrtol=14`` in the IM3, gain and taps decks once a run at tt
compares each with the default, and an extraction with the wiring lumped
per net, which carried about 15% of the cost with the flop driver.

4.12 Charge tolerance, truncation tolerance and step caps
---------------------------------------------------------

At reltol 1e-4 ngspice also tightens the charge floor of its truncation
error tenfold on every small node, because that floor is reltol times the
larger of the node's charge and chgtol. ``.option chgtol=1e-13`` puts it
back where the default reltol leaves it. The decks also capped the internal
step at the 1 ns print step, which sets most of the points between the gap
and the falling edge. Each change was run at tt against the deck as it
stood, side by side on one machine, with ``signoff sim`` of a copy of the
deck (``--corner tt --samples 0``, gain at 27 C). CPU seconds are only
compared within a pair, because the load of the machine moved the same gain
run from 495 to 344 CPU s, so the accepted time points are given too.

.. list-table::
   :header-rows: 1

   * - Deck and change
     - Figure before
     - Figure after
     - Time points before
     - Time points after
   * - alias, chgtol 1e-13 and a 2.5 ns cap
     - 47.302 dB (CI run)
     - 47.306 dB
     - 14,916 (chgtol alone)
     - 13,172
   * - IM3, chgtol 1e-13, xtrtol 14 and a 2.5 ns cap
     - -54.971 dBc
     - -55.075 dBc
     - 29,663
     - 12,103
   * - gain, xtrtol 14 and a 2.5 ns cap
     - 11.971 dB
     - 11.964 dB
     - 7,702
     - 5,528
   * - taps, xtrtol 14
     - 0.009% and 0.092%
     - 0.257% and 0.098%
     - 5,826
     - 5,016
   * - taps, a 2.5 ns cap
     - 0.009% and 0.092%
     - 0.003% and 0.113%
     - 5,826
     - 5,015
   * - array taps, a 0.1 ns cap in place of 20 ps
     - 0.036% and 0.002%
     - 0.036% and 0.002%
     - 17,203
     - 3,693
   * - model block runs, chgtol 1e-13 and a 2.5 ns cap
     - 49.065 dB (CI run)
     - 49.105 dB
     - not counted
     - 3,211 and 3,220

The alias deck at chgtol 1e-13 alone read 47.324 dB in 596 CPU s, and with
the cap 47.306 dB in 573 CPU s. The alias, IM3, gain and model decks and
the array taps deck take the changes. The taps deck keeps xtrtol 7 and the
1 ns cap, because xtrtol 14 moved tap 2 by 0.25% and the cap moved tap 3 by
0.021%, more than the 0.006% that separates reltol 1e-3 from 1e-5 (section
4.2), and because the trapezoidal rule has stopped on this bench before
(section 4.5). chgtol is not set there, because at the default reltol it
loosens the floor instead (tap 2 moved to 0.264% at chgtol 1e-13, Kit and
tool notes, ngspice). The other corners and the mismatch samples were first run with
these settings in the CI run of the README, section 5.

4.13 Sequencer bench held at trtol 1
------------------------------------

The sequencer bench (``signoff sim signoff/rhitap.toml sequencer --corner
tt``, 76 windows) took 1,005 CPU s with 16,887 accepted and 4,525 rejected
time points. Its behavioural check sources were not the cause, because
dropping them saved 4% on a 20-window cut at the same points. The cost came
from ngspice cutting trtol to 1 for the XSPICE reference and from the 0.5 ns
print step capping the internal step. The deck now sets ``xtrtol=7`` and
caps the step at 0.1 window, so that every check slot of 0.2 window holds an
accepted point. It writes the switch gate lines, SAMPLE and the outputs of
both views, and benches/sequencer.py counts the same failures by integrating
exactly between time points, threshold crossings and slot edges. At tt the
bench takes 458 CPU s with 6,903 accepted and 1,606 rejected points, both
rows read 0 failures, and sequencer_uw reads 35.05 against 34.85 uW.

The planted logic fault (a test select decoded from the wrong bit) reads 0
on this bench before and after the change, because each group still has one
destination and no pair two groups. The logic bench is its row. With the
fault in the kit cells alone, against the RTL as it is, phase_mismatch_ns
read 297.3.

4.14 CI time with the deck settings
-----------------------------------

One CI run on a clean clone with the settings of sections 4.12 and 4.13 took
227 ngspice CPU minutes and 39 minutes of wall time on 8 cores, 298
yardsticks against about 560 before them (README, section 5). That meets the
368 CPU minutes and 60 minutes that halve the run of the flop driver and
misses the aim of 200 minutes and 30 minutes (about 225 yardsticks). Against
the README table of the run before, the alias figure at ff_hot moved from
46.641 to 46.673 dB, the least mismatch sample from 47.077 to 47.316 dB (the
same sample), the greatest from 48.080 to 47.943 dB, IM3 at ff_hot from
-53.773 to -53.772 dBc, the gain from 9.399 and 14.428 to 9.387 and 14.424
dB, and the model from 49.065 to 49.105 dB. The taps bench ran as before and
read the same figures. The alias and taps benches now take 60% of the run.
The driver sets the step of every whole-circuit run (section 3.20), so the
next savings are fewer driver devices, a taps deck whose tolerance can be
loosened without moving its figures, and an extraction with the wiring
lumped per net.

4.15 Noise referred through the gain at the pair
------------------------------------------------

The noise bench referred the buffer's sampled noise and the pair's kT/C to
the input through Gm T / C, with the whole window and C fixed at 2 pF, while
every group node was held at VREF. Node dilution, the gap and the corner's
C never entered it, so both terms read low. The bench now takes the gain at
the pair from a charge model of the schedule on quantities the deck
measures at the corner. At each window the steered pair shares its charge
with the freshly dumped group node, then both integrate Gm v over the
on-time, and the node's charge is lost at the next dump. The deck measures
the group Gm by .ac as before, and the capacitance of pair 0 and of each
group node by AC probes on the extracted array, with the P and N sides
driven apart at 10 MHz so that the coupling between them counts twice. The
charge delivered from the opening of a steer gate to the opening of its
dump gate is lost. That time is the driver bench's bbm_start_ns plus gap_ns
of section 3.11, interpolated between -20 and 85 C. The cell term is
referred as before, by each group's own current noise and Gm over the same
windows. The sf and fs figures of the driver come from its bench at the
crossed corners (``signoff sim benches/crossed.toml driver --corner
sf_cold,fs_cold,sf_hot,fs_hot``). For one G1 window into a cleared pair,
the model predicts 67.84 mV from 100 mV, and the array_taps bench read
67.48 mV (``signoff sim signoff/rhitap.toml array_taps --corner tt``).

The first run of the new referral was made on an extraction whose cells
lacked the tail resistors of section 1.11 while the bias block expected
them, so its figures (57.2 to 59.6 nV/rtHz) stand for no circuit. The table
below gives the run on the redrawn array of section 5.8, with the tail
resistors and the 2.13 pF capacitors (``signoff sim signoff/rhitap.toml
noise --corner tt,ss_cold,ff_hot --samples 0``). The CI run before the
redraw read 52.1 to 54.2 nV/rtHz over the three corners with the old
referral, the old cell and the old array.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Pair capacitance, P and N (fF)
     - 2,246 and 2,262
     - 2,506 and 2,522
     - 2,000 and 2,016
   * - Group nodes, P and N sides driven apart (fF)
     - 97.7 to 100.8
     - 100.2 to 103.3
     - 95.0 to 98.5
   * - On-time (ns)
     - 26.52
     - 25.76
     - 26.83
   * - Gm T / C, 2 pF (dB)
     - 15.00
     - 14.55
     - 15.41
   * - Gain at the pair (dB)
     - 12.45
     - 10.89
     - 13.87
   * - Cell term (nV/rtHz)
     - 36.2
     - 35.2
     - 37.2
   * - Buffer term (nV/rtHz)
     - 37.5
     - 39.4
     - 35.9
   * - kT/C term (nV/rtHz)
     - 6.9
     - 7.1
     - 6.8
   * - Input-referred noise (nV/rtHz)
     - 52.6
     - 53.3
     - 52.2

The gain at the pair falls 2.5 dB short of Gm T / C at tt, 3.7 dB at
ss_cold, where C is high and the gap long, and 1.5 dB at ff_hot. The tail
resistors take the cell term at ff_hot from 43.5 nV/rtHz (section 4.4) to
37.2, but the larger capacitor and the gain at the pair raise the buffer
term there from 35.0 to 35.9 nV/rtHz, and to 37.5 and 39.4 at tt and
ss_cold, so the figure still misses the stretch figure of 50 at every
corner. The buffer's sampled noise is now the largest term at tt and
ss_cold, and no cell change meets the figure by itself. The next lever is
the follower's sampled noise into the ADC's 1 pF. The gain bench read
12.09 dB at tt and 27 C in the CI run of the README, section 1, 0.36 dB
under the 12.45 dB that the model gives at the pair. The buffer's gain of
0.981 (0.17 dB) and the read bus's share of the pair, about 35 fF of the
model bench's fit against 2.25 pF (0.13 dB), account for all but 0.06 dB of
it. The extra AC runs left
the bench's cost at 30 to 35 CPU s a corner, before and after, when run by
hand on one thread, most of it in reading the netlist.

4.16 CI time with the redrawn array
-----------------------------------

The final CI run of the redrawn array took 268 ngspice CPU minutes and 46
minutes of wall time on 8 cores (README, section 5), and an earlier CI run
of the same circuit on the same day, with the buffer bench's old step and
pairs, took 239 and 41, against 227 and 39 before the redraw. In the
earlier run the alias bench grew from 86.8 to 93.7 CPU minutes, taps from
48.7 to 51.5, gain from 26.7 to 30.2 and IM3 from 26.1 to 27.6. The 0.8 us
alias deck at tt, cut from the alias deck with ``rusage all`` and run side
by side on the tree before the redraw and on the redrawn one (``signoff
sim`` of each copy at tt), took 2,218 and 2,222 accepted time points, 108.5
and 115.9 CPU s, and 5,743 and 5,861 circuit equations. The step is
unchanged, and each point costs about 7% more, from the 24 tail resistors
of the array and the 5 source resistors of the bias block (section 1.11)
and the larger extraction. The 12% between the two CI runs of the same
decks lies in the machine, whose yardstick read 36.45, 49.17, 45.79 and
45.28 s in four idle runs that day, against 45.71 s for the run before the
redraw. The final run comes to 355 yardsticks on the last reading, against
298.

5 Array layout
==============

5.1 Group lines shorted in the channel
--------------------------------------

The risers from the gm cells and the switch lines from the switch band both
reached the group lines in met2, and where they met at the same x they
shorted. LVS saw G1N, G2P, G2N, G3P and G3N as one net (nfet_01v8_lvt 114
against 118). The risers now cross the channel in met4 (``signoff extract
signoff/array.toml rhitap_array``).

5.2 Unequal and heavy group nodes
---------------------------------

The first drawing extracted 131 fF (G1P) to 153 fF (G1N, G3N) of wiring on
the group nodes. The channel lines were 1 um apart and the risers of the idle
devices 1.4 um apart. The channel pitch is now 3 um, ordered VREF guard, G2,
G1, G3, the idle-device risers are 10 um apart, the cell devices sit 36 um
above the resistor heads, and every riser and switch line ends at its own
line. The nodes extract at 101.6 to 102.1 fF (P) and 110.6 to 111.6 fF (N)
from the same command, still 5% of C against the 3% budget.

5.3 Top-plate nodes
-------------------

The N top plates climbed the gap over the VSS plate while the P plates did
not, so the N plates carried 28.7 fF against 20.1 fF, and CAP5N, beyond the
plate's edge, 22.6 fF. Both routes now climb the gap and the plate reaches
under the last one. All twelve extract at 28.4 to 28.9 fF.

5.4 Group node capacitance over budget
--------------------------------------

At tt the group nodes carry 145 to 155 fF on the extracted array, and 161 to
172 fF when the two sides move apart, because the 17 to 18 fF between the P
and N lines then counts twice (``signoff sim signoff/rhitap.toml array_cap
--corner tt``). The wiring was 131 to 153 fF in the first drawing of section
5.2 and is 102 to 112 fF in the second. The devices add 44 fF. The cell
outputs and their idle copies give 20.7 fF, the six steer gates 16.9 fF and
the dump gate 6.3 fF, and the idle copies only bring G1 and G2 up to G3. The
60 fF budget then leaves 16 fF for wiring, a seventh of the present figure,
so only group lines a fraction of their present length could reach it. Steer
gates of half the width (1/0.15 and 1/0.35), put into the extracted netlist,
lower the nodes by 8.3 fF but reach 12.7 kOhm at ss_cold against 5.7 kOhm,
and tap 3 reads 1.07% there against 0.30% (array_taps bench). They are not
taken, and were neither drawn nor run through the whole circuit.

5.5 Implant windows of the tail resistors
-----------------------------------------

The two 30.5 um pieces of each tail resistor sit 2 um apart and 2 um from the
degeneration piece beside them, so their own RPM windows came 0.6 um apart
against the 0.84 um of rpm.2 (48 errors in KLayout's deck). One RPM and PSDM
window now covers the three pieces on each side of the cell (``signoff run
signoff/array.toml --only drc``).

5.6 Bus joiners and the deep n-well edge
----------------------------------------

The met3 joiners that tie the buses of the two gm rows together were 0.8 um
apart, and the 1 um VDD bus, which ends half its width past its joiner, came
0.15 um from the next one (m3.2). They are now 1 um apart. The deep n-well of
the switch stack reached the top of its n-well ring, where Magic asks for
0.4 um of n-well outside it (nwell.5a), and it now stops 0.5 um short, as in
the first drawing.

5.7 Capacitor riser beside a stack line
---------------------------------------

In the first drawing with the switch stack, the N riser of pair 4 climbed the
capacitor bus 1.4 um from the met4 line of CAP3P coming up from the stack.
The array_cap bench read 2.73 fF from CAP3P to CAP4N against 0.93 to 1.14 fF
between every other pair of neighbours. A VREF line now runs beside every N
riser, and the origin of the stack puts the risers between a stack shield and
a capacitor line. Every neighbour then reads 1.02 to 1.54 fF, at most 0.067%
of the capacitor node (``signoff sim signoff/rhitap.toml array_cap --corner
tt --samples 0``).

5.8 Group nodes over the 80 fF target
-------------------------------------

The redrawn array (Rhitap datasheet, section 8) was run four times against the
target of 80 fF on every group node at tt. Each line of the table below is
``signoff sim signoff/rhitap.toml array_cap --corner tt --samples 0`` on that
drawing, in fF.

.. list-table::
   :header-rows: 1

   * - Drawing
     - G1P
     - G1N
     - G2P
     - G2N
     - G3P
     - G3N
     - Spread
     - P to N
   * - Two rows, trunk lines 0.4 um wide at 1.6 um, idle risers with the
       trim stubs of the first drawing, links padded to the longest
     - 113.21
     - 114.87
     - 111.68
     - 112.43
     - 105.79
     - 105.31
     - 9.57
     - 1.66
   * - Trunk lines 0.3 um wide at 2.2 um, no trim stubs, links unpadded
     - 105.73
     - 106.81
     - 104.36
     - 105.03
     - 101.53
     - 102.43
     - 5.28
     - 1.09
   * - Gate slots of 7.4 um, G2 and G3 links padded by 8 and 22 to 25 um
     - 104.79
     - 106.02
     - 104.29
     - 104.93
     - 103.23
     - 103.84
     - 2.79
     - 1.22
   * - Gate bars on the far side of the strip, group lines from the first
       riser of their group, trunk pitch 2.48 um, links 1.5 um apart and
       unpadded
     - 96.38
     - 97.98
     - 97.00
     - 97.95
     - 95.89
     - 96.59
     - 2.10
     - 1.60

Copies of the first of these drawings with one dimension changed gave the
cost of each kind of metal on G3P. The stack 42 um further right added
4.73 fF (0.113 fF per um of trunk), 6 um more on each of its six risers added
2.64 fF (0.073 fF per um) and 20 um more on every link added 2.4 fF (0.12 fF
per um). One cell extracted alone carries 1.77 fF of metal on each output. In
the third drawing that came to about 16 fF of trunk (145 um), 8 fF of risers,
6 fF of link (3 fF of it padding) and 11 fF inside the six cells on G3P,
which left about 18 fF in its band. There the strip ran 0.2 um from the gate
wires of both devices of every gate, and the extraction put 4.6 fF between
G3P and its steer and dump phases.

The fourth drawing lowers every node by 7.0 to 8.4 fF and holds the groups
within 2.1 fF and P and N within 1.6 fF. The band devices are drawn with the
gate bar below the diffusion beside the source bar, and their drains face the
strip, so only drain metal runs along it. In the netlist of ``signoff extract
signoff/array.toml rhitap_array`` G3P then carries 1.7 fF to its phases. The
4.3 fF between G3P and the CAPkP nodes lies between the source and drain
columns inside the devices and barely moved.

Every group line now starts at the first riser of its group, which takes 36 um
off the G1 lines and 18 um off the G2 lines. The links stand 1.5 um apart,
with a G1 link that drops between every two that rise, so G3P and G3N no
longer run side by side up to the G3 band, and the G3P to G3N coupling falls
from 10.0 to 7.4 fF in the same netlist. The nodes then agree without padding.
The trunk pitch grows to 2.48 um, which puts the VREF edge lines 0.8 um from
the VDD buses of the rows, and the risers, the strips and the links are drawn
at 0.3, 0.2 and 0.2 um. Wire resistance is not extracted on the array
(parasitics = "c"). The narrower strip and link add about 30 ohm at the far
gate of G3N, small beside the 5.7 kOhm of a steer gate at ss_cold (section
5.4). The drawing has zero DRC errors in KLayout's and Magic's decks, matches
its schematic in LVS, and the planted deep n-well fault is still caught
(``signoff run signoff/array.toml``).

Every node is still 16 to 18 fF over the target. The idle output sets were
left in the two dummy columns. A third set in the first dummy column would let
the stack move two gate slots (14.8 um) to the left, about 1.7 fF off every
trunk line, but its riser would climb about 32 um further on each row, which
at 0.073 fF per um adds about 4.7 fF to the group that takes it. What remains
on G3P is mostly fixed by the floorplan: the devices (43.8 to 44.0 fF, the
same array_cap command with ``--schematic``), the cells (11 fF), risers whose
lengths in the two rows add up to the 36 um between their output vias, and a
trunk that crosses the 97 um of the G3 outputs and the two dummy columns
before it reaches the stack. An 80 fF node needs the stack beside the cells
rather than beyond the dummy columns. Lighter steer gates would also do it,
but section 5.4 found that they cost tap 3 its accuracy at ss_cold.

5.9 Whole-circuit figures on the redrawn array
----------------------------------------------

The CI run of the README, section 1, ran every whole-circuit row on the
fourth drawing of section 5.8 with the tail resistors and the 2.13 pF
capacitors. The table below sets its figures against the CI run before the
redraw.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - Redrawn
   * - Alias rejection at tt, ss_cold and ff_hot (dB)
     - 47.31, 47.50, 46.67
     - 50.85, 53.23, 49.93
   * - Alias rejection, six mismatch samples (dB)
     - 47.32 to 47.94
     - 50.15 to 51.19
   * - IM3 at ff_hot, the worst corner (dBc)
     - -53.77
     - -56.87
   * - Tap 2 and tap 3 errors at tt (%)
     - 0.009, 0.092
     - 0.025, 0.139
   * - Tap 2 and tap 3 errors, worst corner (%)
     - 0.085, 0.175
     - 0.074, 0.146
   * - Gain row (dB)
     - 9.39 to 14.42
     - 9.58 to 14.54

The alias figure at tt comes near the 51 dB that a charge model of the
schedule gives for an 80 fF node. At ss_cold it reads 0.2 dB above the
53.0 dB of the ideal filter, which is no bound for the circuit, because the
nodes' remaining dilution and the cells' output conductance move its zeros.
No run separated which of them moves the zero near 12 MHz towards 11.5 MHz
at that corner. IM3 improved by 3.1 dB, while the cell's own IM3 moved by
0.3 dB or less (section 1.11), so the change lies in the array. No run
separated its cause. The test-mode taps at tt moved the other way, by
0.016% and 0.047%, and stay under 0.15% at every corner.

5.10 Planted model fault after the redraw
-----------------------------------------

The planted fault that enters one G3 cell with group 2 edited the row order
of the single-row drawing, so it no longer applied to the redrawn script,
and the fault check would have failed without running. It now edits the
last G3 cell of the lower row in the new row order. The model bench on a
copy with the patch applied read 21.6 dB against the limit of 40 dB
(``signoff sim signoff/rhitap.toml model --corner tt``), as in the CI run.

6 Model, logic bench and flow
=============================

6.1 Simulation time rounded in the model
----------------------------------------

Verilator 5.046 rounds ``$realtime`` to the time unit where it appears inside
a real expression, so ``$realtime * 1e-9`` gave gaps of 0 or 2 ns and windows
of 27 or 28 ns. An ideal filter with a gap then read 44 dB against 52.8 dB
from numpy, and under a DC input the test-mode samples moved by up to 4%
(161 failures in the logic bench). The model now reads ``$realtime`` into a
real variable before scaling it, and the logic bench reads 0 failures.

6.2 Array element as an inout argument
--------------------------------------

A task that took one group's parameters as an ``inout`` array element,
indexed by the loop variable, returned gm as 0 under Verilator and the output
as NaN. The model uses functions that return the value.

6.3 Print step and run time of the model's block runs
-----------------------------------------------------

A 20 ps print step held ngspice's own step down, so one block run of 30
windows would have taken about 15 minutes. A 1 ns print step, with the
samples taken by interpolation away from the edges, brings both runs to about
7 minutes at tt.

6.4 Negative droop in the first fit
-----------------------------------

Fitted from the middle and end of each window alone, the droop came out
negative. Each steer gate that opens moves its pair by about +0.16% of the
pair's voltage (signal-dependent charge injection). The fit now takes a
sample 0.1 ns before each edge as well, and the model carries a switch gain
per group (1.0016 at tt).

6.5 Input carried through the source resistance
-----------------------------------------------

The input settles through 1 kOhm after each step, so about 0.24% of one
window's input reached the next, and it read as +4% of carry on G1. The fit
now uses the measured mean of v(inp) - v(inn) over each steered interval.

6.6 Fits that the schedule can't give
-------------------------------------

G3 always joins from a node that has been dumped for two windows, so its
carry can't be measured under the normal schedule and is set to 0. A read
that begins couples into the G3 pair (-0.25% of the pair being read and
+0.12% of the bus's previous value), because the read-bus lines run beside
G3N in the channel. That term is fitted but left out of the model, because it
scales every output sample alike and does not move the alias figure. Rounding
the fitted gm to three digits moved the model's figure by 0.2 dB, so the
bench passes every fitted value in full.

6.7 What sets the model's alias figure
--------------------------------------

The model's figure at tt was 48.34 dB against 47.48 dB on the transistors
(``signoff sim signoff/rhitap.toml model --corner tt``, the extracted array).
With one effect removed at a time it read as below, so the dilution by the
group nodes (164 to 171 fF each, about 8.4% of C, against the 3% budget) is
the main loss.

.. list-table::
   :header-rows: 1

   * - Effect removed
     - Model figure (dB)
   * - None
     - 48.34
   * - Node capacitance set to 0
     - 53.41
   * - Carry set to 0
     - 47.92
   * - Node capacitances made equal
     - 47.95
   * - Switch gain set to 1
     - 48.16
   * - Droop set to 0
     - 48.54
   * - Read-bus sharing set to 0
     - 48.33

6.8 Clock tree and hold repair of the routed sequencer
------------------------------------------------------

The stock clock tree of clkbuf_16 cells took the power bench to 0.481 mW at
tt. With the tree limited to clkbuf_2 and clkbuf_4 it reads 0.471 mW
(``signoff sim signoff/rhitap.toml power --corner tt``), 24 uW over the Yosys
netlist's 0.447 mW, for the tree, 38 port buffers and 19 hold buffers. The
sequencer is clocked by the driver's CLKS, which lags CLK by 0.47 to 0.92 ns
(driver bench). The SDC takes the largest lag off the setup window and gives
hold no credit for it, so hold is about 0.5 ns harder than needed at ff_hot
and the repair adds the hold buffers. Hold slack is 0.148 ns at the fast
corner (``signoff sim signoff/rhitap.toml flow``).

6.9 SAMPLE checked against a window that moves with it
------------------------------------------------------

Once the sequencer moved to the falling edge, the logic bench read 1565
failures, every one a rise of SAMPLE reported in the wrong window. At a
rising edge the sequencer now presents the window that the switches enter,
where it used to present the next one already. The rise is now checked
against the presented window (3k+2), and the fall against the switches'
window taken at the rising edge (3k+1), because the presented window moves at
the falling edge where SAMPLE falls. The bench reads 0 failures and 0 unknown
outputs (``signoff sim signoff/rhitap.toml logic``).

6.10 Block-run samples before the latched driver's gates open
-------------------------------------------------------------

The first model run with the latched driver stopped, because its steer gates
open 0.53 ns after the rising edge at tt, later than the pair samples at
0.45 ns and the input step at 0.55 ns. The samples are
now taken at 1.05 ns and the input moves at 1.15 ns. The driver with
inverted latch outputs opens every steer gate by 0.72 ns at ss_cold and
closes none before 1.52 ns at ff_hot (``signoff sim signoff/rhitap.toml
driver --corner ss_cold,ff_hot``), so both instants fall inside the gap at
every corner. The model then reads 49.06 dB of alias rejection (``signoff sim
signoff/rhitap.toml model --corner tt``). Its fit gives G1 a carry of 9.9%
of the node's last voltage, against -0.7% with the flop driver.

6.11 Hold slack of the falling-edge sequencer
---------------------------------------------

Held to the latch window of the driver bench, the phase outputs have 11.93 ns
of hold slack at the fast corner and 9.05 ns of setup slack at the slow
corner, and the repair adds one hold buffer in place of 19. The flow's hold
row still reads 0.181 ns (``signoff sim signoff/rhitap.toml flow``), because
it takes the worst path of the block, and that is the reset synchroniser's
flop-to-flop path (reset_sync[0] to reset_sync[1]), which the change of edge
does not touch. The output figures are OpenSTA's report_checks to the
outputs on that run's routed netlist and parasitics. The kit has no
falling-edge flop with a set alone, so johnson[8] is a rising-edge dfstp_1
behind an inverter on its clock, in the Yosys netlist and in the routed one.

6.12 Node carry read on the group nodes
---------------------------------------

G1 and G2 leave their pairs through the same dump gates onto nodes of the
same capacitance, yet the fit of section 6.10 gave G1 a carry of 9.9% and G2
0.7%. To separate a circuit effect from the fit, the block runs of the model
bench at tt were repeated with the group nodes and the dump gate lines saved.
Each node was read where its dump ends (1.686 ns after the edge, when the
first gate of the switch leaves its rail by 2%, as on the array_gap bench),
after every edge at which its group leaves a pair, 40 edges each for G1 and
G2 and 18 for G3. The reading was fitted against the node's voltage at the
end of its window, the input of the new window and the input of the window
that ended. The result is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Group
     - Node left at the dump's end (%)
     - Previous input on the node (mV/V)
     - Carry of the fit in 6.10 (%)
   * - G1
     - +0.015
     - +20.0
     - 9.8
   * - G2
     - -0.010
     - +39.6
     - 0.64
   * - G3
     - -0.026
     - +58.8
     - 0 (not fitted)

Every node returns to VREF within 0.03% of its last voltage, so the circuit
has no carry on G1. What the nodes do hold is the input of the window that
ended, in the ratio 1 to 2 to 3 of the groups' gm, because the cells still
carry part of it when the gap ends. Without that term the same readings give
+0.34%, +1.66% and +2.56%. The pair that G1 leaves at its first position holds
one window of G1 alone, so the old fit's node term was in proportion to the
previous input and took the cells' memory of it as G1's carry. The same
memory pulled the fitted node capacitance of G2 and G3 down to 159 and 137 fF.

The fit now reads the carry on the group nodes at the end of the dump, with
both inputs fitted beside it. The edges where G1 stays dumped must be among
the rows, and the fit stops when the rows can't separate the carry from the
previous input. The window fit takes the previous input as a term of its
own, which the model leaves out, because it acts as a delay common to the
three groups. The three node capacitances now come out at 171.7, 170.1 and
171.0 fF, within the 161 to 172 fF of the extraction. The model bench also
stops when the model does not print every fitted parameter back as given on
its command line, and it writes the lines of the model's defaults to
model_defaults.sv in its run folder.

The figures of the model bench at tt are given below (``signoff sim
signoff/rhitap.toml model --corner tt``). The bias block with the tail source
resistors sets VBN for cells that have them, and the drawn array's cells do
not yet, so with it the pairs fall to about 0.2 V and the bench stops at the
window fit. These runs took the bias block before the resistors. The
transistor figure is function_tt of the CI run of the README, section 1.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Fit
     - Model alias (dB)
     - Transistors (dB)
     - Agreement (dB)
   * - Section 6.10, node term in the window fit
     - 49.11
     - 47.31
     - 1.80
   * - Section 6.10 with the carry set to 0
     - 51.64
     - 47.31
     - 4.33
   * - Carry read on the nodes
     - 47.15
     - 47.31
     - 0.16

The first two rows are the old fit applied to the same block runs.

On the fourth drawing of the array in section 5.8, with its tail resistors
and the 2.13 pF capacitors, the same bench reads 51.95 dB at tt, with
carries of -0.011%, -0.018% and -0.039% and node capacitances of 107.0 to
108.0 fF. The fit
takes the capacitor as given and sets the scale of gm, cnode and cbus from
it. With the fit's capacitor set to the 2.225 pF of the capacitor node at
tt (array_cap bench), the model, which was given no capacitor and kept its
own 2 pF, read 12.69 dB of gain and 50.37 dB. The capacitor is now passed to
the model with the fitted parameters and checked like them, and the bench
read 11.91 dB and 51.33 dB on the third drawing, as it did with both at
2 pF. The model's defaults are the fit on the fourth drawing.
