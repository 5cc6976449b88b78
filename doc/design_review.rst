.. ---------------------------------------------------------------------------
.. design_review.rst -- design review findings and their cover
.. ---------------------------------------------------------------------------

=================================
Rhitap design review
=================================

1 Findings
==========

The findings below come from a review of the architecture (Rhitap
architecture, all sections) against the specification, made before any
circuit was built, by hand and with charge-conservation models of the
schedule. No circuit was simulated in that review. Each finding has the
failing case, its severity, the fix taken into the architecture and the test
or run that covers it here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - A group node that moves straight from one capacitor to the next carries
       its charge across. With nodes of 2.3 to 3.3% of C the alias rejection
       falls from 53.0 to 43.5 dB at tt, and the test-mode taps read +0.8% and
       -1.0%.
     - Blocks the alias and tap rows
     - Every group node returns to VREF through its dump gate in a gap of 0.5
       to 1.5 ns after each rising CLK edge.
     - Rows alias_rejection and function_tt at every corner. The array_gap
       bench drives the array from the driver and reads each group node
       against VREF at the end of the dump pulse at ss_cold and ff_cold, with
       the dump's turn-off step (section 2).
   * - R2
     - A droop that scales with the connected group gives taps 0.94, 1.90,
       2.90, 1.97, 1.00 at ff_hot, or 48.9 dB, and test-mode tap 3 reads -1.3%.
     - Degrades alias, blocks tap 3
     - Cell output resistance of 12 MOhm or more a side at ff_hot.
     - Rows tap2_ratio, tap3_ratio and alias_rejection at ff_hot. The gm_cell
       bench prints the output resistance at each corner (section 2). The
       model bench fits each group's output conductance from its block runs
       (18 to 66 nS at tt).
   * - R3
     - The G3 node carries four more cell drains than G1. Read over both
       positions of a group, tap 3 reads about -0.7%.
     - Blocks the tap rows
     - In test mode the selected group integrates one window at its first
       position into a capacitor at VREF. G1 and G2 are padded with dummy
       loads so the three nodes agree within 4 fF.
     - Rows tap2_ratio and tap3_ratio at every corner. The array_cap bench
       gives the schematic node capacitances (section 2), and the extracted
       ones are in the design notes, section 5.2.
   * - R4
     - With 0.5% systematic error and a sigma of 0.3%, ten samples all stay
       within 1% with a probability of only 0.49 to 0.61.
     - Blocks the mismatch rows
     - Tap ratio sigma of 0.15% or less and systematic error of 0.3% or less,
       res_high_po at w 1 um or wider, every cell its own instance.
     - Rows tap2_ratio_mismatch and tap3_ratio_mismatch, ten samples.
   * - R5
     - A follower with its body at VSS has a gain of 0.77 to 0.83, which puts
       ss at 85 C below 9 dB.
     - Blocks the gain row
     - The follower's input device sits in an isolated p-well with its body
       tied to its source. G1 is sized for the real chain gain.
     - The buffer bench prints the buffer's own gain. Row gain at six points.
   * - R6
     - The gain row quoted at favourable temperatures leaves 0.4 dB of margin
       once the resistor's temperature coefficient works against the process.
     - Blocks the gain row
     - Typical gain centred at 11.9 dB, everything but R times C within
       +/-0.35 dB.
     - Row gain at -20 C and 85 C at every corner.
   * - R7
     - A steered group has no DC path and a dumped one is held by an ideal
       VREF, so a static .noise run weighs the groups wrongly.
     - Makes the noise figure dishonest
     - Each group is held at VREF through a 0 V sense source, its noise
       current referred to the input by its own transconductance and
       combined with its window count, plus kT/C and the buffer.
     - Row noise (stretch) and the unit tests of the noise combination.
   * - R8
     - A change of TEST_SEL within setup time of window 3k+2 turns on steer
       and dump of one group together for a whole window.
     - Makes the tap measurement dishonest
     - TEST_EN and TEST_SEL pass two synchronising flops and take effect at
       n = 0. Steer and dump of a group come from one registered select. Two
       samples are discarded after any change.
     - The sequencer testbench changes TEST_SEL at every window phase and
       checks one destination per group in every window.
   * - R9
     - IM3 at extra temperatures and faults on long benches need about 236
       CPU minutes. The alias output near 1 mV sits inside the default
       tolerance.
     - CI overrun, dishonest figure
     - IM3 at its three corners, faults on short benches, the alias bench at
       reltol 1e-5.
     - The alias bench runs at reltol 1e-4, with the tolerance study of
       section 2. The CI wall time is recorded in the README.
   * - R10
     - 39 flops at 36 MHz take about 57 uW of clock power, plus about 20 uW
       on the clock net, against 20 uW budgeted.
     - Degrades the power aim
     - Budget of 60 uW, Johnson counter with registered outputs.
     - Row power, with the sequencer simulated as kit cells.
   * - R11
     - A model built from tap gains, switch loss and droop alone misses the
       transistors by more than 3 dB.
     - Blocks the agreement goal
     - The node return of R1, and a model carrying each group's
       transconductance, node capacitance and output conductance from block
       runs.
     - Row model_alias and the goal model_agreement_db. The model bench
       (``signoff sim signoff/rhitap.toml model --corner tt``, extracted
       array) reads 49.11 dB against 47.31 dB on the transistors with the
       latch driver, 1.80 dB apart; the node dilution is the main loss
       (design notes, section 6.7).

The follower shifts the level by one VGS, so the ADC sees a common mode near
0.5 V. This is not a fault. Row output_cm is taken on the capacitor pair at
readout, and the datasheet reports the ADC-side level.

The plan was revised after the first circuit, and a second review read the
revised plan against the specification and a few measured figures of that
circuit. The findings below came from it. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - S1
     - A routed sequencer with a clock tree moves its phases 2 to 3 ns after
       CLK at the slow corner, after a gap of at most 1.5 ns, so groups
       reconnect to their old capacitors and carry charge across.
     - Blocks the alias and tap rows
     - The sequencer presents the next window's phases, and a flop per phase
       in the driver takes them at the edge that opens the window, clocked
       two stages after the node that starts the gap pulses.
     - Rows driver_gap_lead and driver_gap_trail (driver bench) at every
       corner, and at ten crossed corners by ``make crossed``. Rows
       flow_setup_slack and flow_hold_slack hold the routed sequencer's
       phases to the flops' window as output delays; the flow bench
       (``signoff sim signoff/rhitap.toml flow``, slow and fast Liberty with
       a 5% derate) read 21.50 ns of setup slack and 0.148 ns of hold slack.
   * - S2
     - With two discarded samples, a reversal or a TEST_SEL change leaves kept
       readings of the old polarity or group, and out3/out1 reads 1.
     - Makes the tap measurement dishonest
     - Twelve samples are discarded after reset or any change of TEST_EN,
       TEST_SEL or input polarity. The tap procedure refuses fewer unless the
       caller states that its changes are timed against the frame.
     - The discard tests in tests/test_taps.py, and the taps bench, which
       prints the SAMPLE falls it keeps. The datasheet states the rule
       (section 5.3).
   * - S3
     - SAMPLE fell on the edge that switches the read gates, so an ADC that
       opens its switch 2 ns later takes about 21% of the next step.
     - Makes the buffer figure dishonest
     - SAMPLE rises with the read gate and falls at the falling CLK edge of
       the third read window, made in the driver from the retimed last_read.
     - Every whole-circuit bench samples at the fall of SAMPLE. The driver
       bench gives SAMPLE 69.3 ns high and 14.0 ns low at tt, and the buffer
       bench prints time_available_ns beside settle_ns.
   * - S4
     - A typical gain of 11.4 dB and 14.7 dB at ff and -20 C differ by 3.3
       dB, which misses the specification while the 9 to 15 dB row passes.
     - Blocks the specification's gain figure
     - The gain at tt and 27 C is measured, and every point of the gain row
       is held within 3 dB of it. The locked row stays.
     - Rows gain_least, gain_greatest and gain_typical with the goals
       gain_rise_db and gain_fall_db.
   * - F1
     - The first circuit read 9.23 dB at ss_cold and 85 C against 9 dB, and
       extraction lowers every point.
     - Blocks the gain row once extracted
     - The extraction cost 1.7 dB. The cell resistor was shortened from 221
       to 162 um, which centres the row on the extracted array rather than
       on the schematic (design notes, section 1.9).
     - Row gain and the gain goals on the extracted array.
   * - F2
     - One CI run took 42 minutes on 8 cores, and the extracted array adds
       nodes.
     - CI overrun
     - A driver without a delay line per phase (676 MOSFETs in place of
       752), alias bench 12.8 CPU minutes at tt on the schematic.
     - The CI wall time and the CPU minutes of each bench in the README.
   * - R12
     - With TEST_SEL = 3 the 33 phases of windows 3k+6 and 3k+7 are equal, so
       SAMPLE can't be decoded from them.
     - Blocks the tap rows
     - A 34th phase, last_read, retimed like the others. SAMPLE is the NAND
       of last_read_q and its copy taken at the falling edge.
     - Row sequencer_sample (sequencer bench, every mode).
   * - R13
     - An ADC that tracks only the last 20 ns holds the previous level, and
       the follower must settle that step again.
     - Makes the buffer figure dishonest
     - The ADC's capacitor tracks from the rise of SAMPLE.
     - The buffer bench connects its 1 pF through a kit switch at the rise of
       SAMPLE (rows buffer_settling and buffer_stability).
   * - R14
     - With one gap pulse, a capacitor touches VREF through a steer and a
       dump gate for about 25 ps at each edge of the gap.
     - Degrades the gain
     - Two nested pulses. The wide pulse holds steer, read and clear open,
       and the dump pulse closes inside it.
     - Rows driver_bbm_start, driver_bbm_end, driver_bbm_read_read and
       driver_bbm_read_clear at every corner (0.128 ns or more at the crossed
       corners).
   * - R15
     - 34 retiming flops, their clock and the read and clear gates toggled
       in each gap come to about 100 uW against 30 uW budgeted.
     - Degrades the power aim
     - Budget of 100 uW for the driver. The flop driver took 137.5 uW at tt
       (design notes, section 3.10), and the latch driver that replaced it
       takes 82.2 to 86.5 uW (section 3.11).
     - Rows power and driver_power.

A third review read the plan after sign-off, with the figures of the signed
off circuit and a profile of its simulation cost, and the plan was revised
for that cost. Its findings are below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - V1
     - The array_gap bench read every group node at a fixed instant, 0.47 ns
       after the boundary, before its dump had ended, and listed a residue of
       34.2% at ss_cold that the circuit does not have.
     - A false pending row
     - The bench drives the extracted array from the driver and reads each
       node when its own dump pulse ends, and prints the turn-off step.
     - The array_gap runs at ss_cold and ff_cold of section 2 (R1, with the
       driver). The worst residue is 3.92%, and the row left the pending
       list.
   * - V2
     - The buffer was shown only with the pair at 0.9 V. At 0.75 V and
       ss_cold its output fell to 25 mV, 30 mV below the sink's saturation
       edge, and the falling step took 53.2 ns.
     - Output headroom unshown
     - The follower is four fingers of 4 um instead of one of 4 um. The
       bench runs the pair at 0.75, 0.9 and 1.05 V with a 132 mV step,
       134 mV since the array was redrawn (design notes, section 2.9).
     - Rows buffer_settling_low, _middle and _high (60 ns) and
       buffer_sink_low, _middle and _high (above 0 mV) at every corner. The
       datasheet's pin table gives the ADC-side level per corner.
   * - V3
     - The P group nodes extract 9.7 fF lighter than the N nodes, so each
       connection turns about 0.45% of the common mode into a differential
       step.
     - Common mode into differential
     - A channel order in which each N line has the neighbours of its P line,
       with the next drawing of the array.
     - The array_cap bench on the redrawn array reads the P and N nodes
       within 1.6 fF at tt (design notes, section 5.8), and the row left the
       pending list.
   * - V4
     - One CI run cost 736 CPU minutes of ngspice, 107 to 117 minutes of wall
       time on 8 cores against a limit of 120.
     - Every landing at risk
     - A driver of phase latches with a self-timed gap, the taps bench at one
       frame a group on the trapezoidal rule, the two configurations run
       side by side, and chgtol, xtrtol and step caps set per deck (design
       notes, section 4.12).
     - The CPU table of the README, section 5, from the CI run.
   * - V5
     - In a fresh Python environment ``make test`` stopped on missing
       packages, the tap procedure exited 1 for an error, and a failed flow
       step left its netlist behind.
     - The README's commands do not set up a machine
     - A requirements file that ``make test``, ``make typical`` and ``make
       plots`` install, ``.DELETE_ON_ERROR``, a tap script with exit codes 0,
       1 and 2 that runs from any folder, and every tool listed.
     - ``.ci/run`` runs ``make test`` in a fresh virtual environment with an
       empty HOME. The tap script's exit codes have their own tests.
   * - R16
     - With latches open for the whole wide pulse, the dump phase turned its
       gate on before the dump pulse, while the steer gate was still turning
       off, at every exit to dump (51.9 dB against 53.0).
     - Alias about 1 dB, invisible in test mode
     - The latches open only while the dump pulse is high, and the wide pulse
       turns every steer gate off at its start.
     - Rows driver_bbm_start and driver_bbm_end at 0.1 ns or more at every
       corner and at -20 and 85 C (driver bench).
   * - R17
     - Records of 36 and 12 samples leak the sum products into the IM3
       estimates and make the alias fit sensitive to pair offsets.
     - False IM3 failures
     - The alias record keeps 24 samples a run and the IM3 record 48.
     - The alias and IM3 benches as they stand.
   * - R18
     - Latches in place of flops alone leave one CI run near 550 CPU minutes.
     - CI overrun
     - The driver is designed for simulation cost as well as power and is
       measured on the 0.8 us alias deck.
     - The profiles of the design notes, sections 3.14 and 3.20, and the
       CPU table of the README, section 5.
   * - R19
     - The gates that must move, the wide net, the latch clocks and the pulse
       line come to about 100 uW, so a 60 uW driver can't be reached.
     - Power aim
     - The driver is budgeted at 100 uW.
     - Row driver_power at tt (driver bench), 82.2 uW at -20 C and 86.5 uW
       at 85 C.

A fourth review read the netlists, the model and the documents after the
latch driver, and the plan was revised to redraw the array for its group
nodes and its noise. Its findings are below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - W1
     - The model's fitted carry was 9.9% for G1 and 0.7% for G2, while the
       array_gap bench returns every node close to VREF at the dump's end.
     - A false description
     - The carry is read on the group nodes at the dump's end, and the
       cells' response to the previous input is fitted apart from it. The
       datasheet gives the model's defaults from that fit.
     - The separating run of the design notes, section 6.12, and the model
       bench, which stops when the model does not print back a fitted
       parameter or the capacitor (tests in the characterisation suite).
       The refitted model reads 51.95 dB against 50.85 dB on the
       transistors at tt in the CI run.
   * - W2
     - README section 1 said the whole-circuit rows take the sequencer as a
       schematic netlist.
     - A false description
     - README section 1 and the datasheet, section 4.1, say that the alias,
       gain, IM3 and taps benches run the RTL through d_cosim and that the
       power and sequencer benches take kit cells.
     - The reading of both documents.
   * - R20
     - Less dilution widens the gain row, and the returned gain would take
       ff at -20 C over 15 dB.
     - Blocks the gain row
     - The redraw and a capacitor of 32.5 um (2.13 pF, about 2.22 pF on the
       node at tt) land together.
     - The gain rows at every corner at -20 and 85 C, 9.58 to 14.54 dB in
       the CI run of the README, section 1, 0.58 and 0.46 dB inside the
       limits.
   * - R21
     - The noise bench referred the buffer and kT/C terms through Gm T / C
       of an ideal 2 pF.
     - Makes the stretch figure dishonest
     - The bench refers them through the gain at the pair from a charge
       model on the capacitances it probes at each corner, and prints the
       cell, buffer and kT/C terms (design notes, section 4.15).
     - The noise rows, 52.2 to 53.3 nV/rtHz in the CI run, and known-answer
       tests in which the gain at the pair and Gm T / C differ.
   * - R22
     - Re-centring the gain with the cell resistor would give back the
       cell's noise.
     - Degrades the noise stretch
     - The capacitor takes the gain, and the cell resistor stays at
       53 kOhm. A 19.7 kOhm resistor under each tail degenerates the tail
       noise (design notes, section 1.11).
     - The gain and noise rows.
   * - R23
     - Lines on the capacitor side couple neighbouring pairs.
     - Degrades alias
     - A VREF line between the lines of neighbouring pairs, the same length
       for every pair, and a VREF line beside every riser (design notes,
       section 5.7).
     - The array_cap bench prints the coupling of every neighbouring pair,
       1.02 to 1.54 fF at tt (0.069% of the node), and the alias rows run
       on the extraction.
   * - W3
     - The buffer's settling and phase margin held only for an unnamed ADC
       load.
     - A false description
     - Section 5.3 of the datasheet names the ADC's starting charge, and
       sections 4.1 and 4.4 the 1 pF load.
     - The reading of the datasheet.

2 Recorded runs
===============

The runs below cover findings R1, R2, R3 and R9 on the schematic netlists.
Each names its command and corner.

R1. ``signoff sim signoff/rhitap.toml array_gap --corner tt,ss_cold,ff_hot``
drives the array from bench sources with a gap of 0.5 ns, shorter than the
driver's 0.61 ns at ff_hot. At the end of the gap the worst group node keeps
4.18% of its offset from VREF at ss_cold (G1 N side), and 0.17% at tt and
ff_hot, against the 5% of the finding.

R2. ``signoff sim signoff/rhitap.toml gm_cell --corner tt,ss_cold,ff_hot``
gives a cell output resistance of 197, 149 and 201 MOhm a side at 0.9 V
(tt, ss_cold, ff_hot). At the low end of the range (0.65 V) ff_hot gives
15.5 MOhm, still above the 12 MOhm of the finding.

R3. ``signoff sim signoff/rhitap.toml array_cap --corner tt,ss_cold,ff_hot``
gives group nodes of 58.8 to 61.6 fF, 2.95% of C at tt and 3.08% at
ss_cold, which is just over the 3% budget. The three nodes agree within
0.15, 0.20 and 0.31 fF.

R9. The tolerance study is in the design notes, section 4.2. One CI run on 8
cores took 42 minutes, over the 30 aimed at. The cause is in the design
notes, section 4.1.

The array was then drawn, and the runs below repeat R1 and R3 on its
extraction (``signoff sim signoff/rhitap.toml array_gap array_cap --corner
tt,ss_cold,ff_hot`` with the array's layout key set).

R1, extracted. At the end of a 0.5 ns gap the worst group node keeps 34.2%
of its start offset at ss_cold (G1 N side), 2.4% at tt and 0.8% at ff_hot.
Gaps of 0.8 and 1.24 ns give the same 34%, because that bench read every
node 0.47 ns after the boundary, before its dump had ended.

R1, with the driver. The array_gap bench now drives the extracted array from
the driver's own gates, with phase sources that move at the falling CLK edge,
and finds the end of the dump pulse in the same run (``signoff sim
signoff/rhitap.toml array_gap --corner ss_cold`` and ``signoff sim
benches/crossed.toml array_gap --corner ff_cold``). Each group node leaves a
pair 27 to 197 mV from its held level and is read against VREF when the
first gate of its dump switch leaves its rail. The table below gives the
residue and the turn-off step, the node's move from there until both gates
of the switch are off.

.. list-table::
   :header-rows: 1
   :widths: 16 16 20 24 24

   * - Corner
     - Dump pulse (ns)
     - Dump end after CLK (ns)
     - Worst residue (%)
     - Turn-off step (mV)
   * - ss_cold
     - 1.38
     - 2.62
     - 3.92 (G1 N side)
     - +6 to +25 (P), -10 to -20 (N)
   * - ff_cold
     - 0.57
     - 1.16
     - 3.65 (G1 P side)
     - -14 to -18 (P), -26 to -31 (N)

Every node is within 5% of its offset at the end of the dump. The turn-off
step has two parts. Each gate edge of the dump switch couples onto the node
(about 150 fF) and onto VREF, the PMOS gate rising first and the NMOS gate
falling one inverter later, which leaves a common step of about -22 mV at
ff_cold and under 3 mV at ss_cold. Over the 0.34 to 0.62 ns that the switch
takes to open, the node also integrates its group's signal current, so the P
and N sides move apart in the ratio 1 to 2 to 3 of the groups. The common
step joins the next pair as about 3 fC, 1.5 mV of common mode on its 2 pF. A reading at 10% or 50% of the gate swing already holds part of the
step, which read 28 to 31% at the same corners.

On the redrawn array of the design notes, section 5.8, the same two runs
read dump pulses of 1.48 and 0.58 ns and a worst residue of 2.10% (G1 P side
at ss_cold). The lighter nodes step further, by up to 54 mV at ss_cold and
72 mV at ff_cold, about 48 mV of it common to the three groups at ff_cold,
which joins the next pair as about 2.1 mV of common mode.

R3, extracted. The group nodes extract at 148.2 to 148.7 fF (P side) and
157.0 to 157.8 fF (N side) at ss_cold. The three groups agree within
0.7 fF on the P side and 1.0 fF on the N side at every corner, against the
4 fF of the finding. Every N node is
about 9 fF heavier than its P node, which is common to the three groups and
so no tap error. The nodes are 7.8% of C against the 3% budget, which costs
the 1.7 dB of gain of the design notes, section 1.9. The redrawn array of
the design notes, section 5.8, carries 95.9 to 98.0 fF on its group nodes at
tt, with the groups within 2.1 fF and P and N within 1.6 fF
(``signoff sim signoff/rhitap.toml array_cap --corner tt``).

The model and the flow then cover R11 and S1.

R11. ``signoff sim signoff/rhitap.toml model --corner tt`` simulates the bias,
the extracted array, the driver and the buffers under the normal schedule,
fits each group's transconductance, node capacitance, output conductance,
carry and switch gain, and runs the real-number model under Verilator. It
read 48.34 dB against the 47.48 dB of the transistors (function_tt) with the
flop driver, so the goal model_agreement_db was 0.86 dB against 3. With the
node capacitances set to 0 the model read 53.41 dB, which is the loss the
finding foresaw. With the latch driver, in the CI run of the README,
section 1, it read 49.11 dB against 47.31 dB, 1.80 dB apart. With the carry
read on the group nodes (design notes, section 6.12) the same bench read
47.15 dB at tt, 0.16 dB from the transistors. On the redrawn array, in the
CI run of the README, section 1, it reads 51.95 dB against 50.85 dB, 1.10 dB
apart.

S1. ``signoff sim signoff/rhitap.toml flow`` routes the sequencer through the
stock OpenROAD flow on sky130hd at the slow and fast Liberty corners with a
5% derate. The sequencer is clocked on the falling CLK edge, and its SDC
holds every phase to the window in which the driver's latches are open
(DUMP rising to DUMP falling after the rising edge, 0.38 to 2.21 ns after
CLK over ss_cold and ff_hot in the driver bench, widened by 0.1 ns before
and 0.3 ns after). In the CI run of the README, section 1, it read 0 routing
and antenna violations, 9.05 ns of setup slack (slow) and 0.181 ns of hold
slack (fast). That hold slack is set by the reset synchroniser's own
flop-to-flop path. An OpenSTA report of the routed netlist gives the phase
outputs alone 11.9 ns of hold slack at the fast corner.