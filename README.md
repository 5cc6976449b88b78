# Rhitap

Rhitap is the charge-domain decimating anti-alias filter of the baseband I
path of a 2.4 GHz Bluetooth Low Energy receiver, in SKY130 at 1.8 V. The
differential output of a passive mixer (0.9 V common mode) drives twelve
degenerated nfet_01v8_lvt transconductor cells, grouped 2, 4 and 6 as the
weights 1, 2 and 3. Transmission-gate commutators steer the groups onto six
rotating cap_mim_m3_1 capacitor pairs of 2.13 pF, each of which integrates the
taps 1, 2, 3, 2, 1 over five windows of a 36 MHz clock. This is
H(z) = (1 + z^-1 + z^-2)^2 at 36 MS/s. Every third window a pair is read out
through a flipped-voltage-follower buffer per side into the 1 pF sampling
capacitor of the ADC, at 12 MS/s, and then cleared to VREF. The double zeros
at 12 and 24 MHz fall on the bands that fold onto the channel.

```
 INP,INN --+--> G1 (2 cells) --+                     +--> C0..C5 P and N, 2.13 pF -> read gates -+--> buffer P --> OUTP
 (1 kOhm)  +--> G2 (4 cells) --+--> steer gates -----+                                           +--> buffer N --> OUTN
           +--> G3 (6 cells) --+         |           +--> dump gates to VREF   clear gates to VREF
                                         |
 IBIAS --> bias --> tails, loads,     drivers, gap <-- sequencer <-- CLK, RST_N, TEST_EN, TEST_SEL   SAMPLE --> ADC
                    buffer currents
```

The datasheet, with pins, timing, the test-mode procedure and plots of the
response, is [doc/datasheet.rst](doc/datasheet.rst).

## 1 Results

The table below is signoff's spec/table.md from `signoff run
signoff/rhitap.toml` in one run of `.ci/run` on a clean clone of commit
529196c, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C,
resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). The Where
column gives the corner of the worst figure. The gain and driver rows run at
-20 C and 85 C at each corner, and the mismatch rows at tt with fixed seeds.

Every whole-circuit row (alias, gain, IM3, taps, common mode and power)
simulates the array from its extracted layout (capacitance only), with the
bias, driver and buffer as schematic netlists. The alias, gain, IM3 and taps
benches run the sequencer's RTL in Icarus through ngspice's d_cosim, and the
power bench takes the sequencer as kit cells from its routed netlist. The
noise bench also uses the extracted array. The buffer and driver rows are
block benches on schematic netlists, the driver bench with the RTL through
d_cosim, and the sequencer rows take the synthesised netlist in kit cells
with the driver. The model row comes from the
real-number model, fitted to block runs of the bias, extracted array, driver
and buffers at tt. The logic rows simulate the RTL and the model, and the
flow rows come from the OpenROAD flow of the sequencer at its slow and fast
Liberty corners. signoff's Status column says "on the schematic" whenever
any block of a run is a schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit at typical, 0.5 MHz over its 11.5 MHz alias | at least 40 | 50.852 | dB | tt | 50.852 | 50.852 | met on the schematic |
| Output at 0.5 MHz from 11.5 MHz, below that from 0.5 MHz, untrimmed | at least 40 | 49.928 | dB | ff_hot | 49.928 | 53.227 | met on the schematic |
| Alias rejection under mismatch at typical (stretch) | at least 46 | 50.148 | dB | tt sample 1 | 50.148 | 51.189 | met on the schematic (stretch) |
| Tap ratio 2 against ideal, test mode, untrimmed | at most 1 | 0.074266 | % | ff_hot | 0.016283 | 0.074266 | met on the schematic |
| Tap ratio 3 against ideal, test mode, untrimmed | at most 1 | 0.1457 | % | ff_hot | 0.11782 | 0.1457 | met on the schematic |
| Tap ratio 2 against ideal, mismatch run | at most 1 | 0.31049 | % | tt sample 8 | 0.046408 | 0.31049 | met on the schematic |
| Tap ratio 3 against ideal, mismatch run | at most 1 | 0.29005 | % | tt sample 8 | 0.018696 | 0.29005 | met on the schematic |
| IM3 of 0.5 and 0.75 MHz tones, 25 mV peak differential each | at most -45 | -56.87 | dBc | ff_hot | -64.697 | -56.87 | met on the schematic |
| Conversion gain at 0.5 MHz, typical 12 dB | at least 9, at most 15 | 14.536 | dB | ff_hot temp=-20 | 9.5793 | 14.536 | met on the schematic |
| Common mode of the capacitor pair at readout | at least 0.75, at most 1.05 | 0.92308 | V | ss_cold | 0.89726 | 0.92308 | met on the schematic |
| Buffer settling to 0.5% into 1 pF | at most 60 | 44.499 | ns | ss_cold | 34.613 | 44.499 | met on the schematic |
| Phase margin of the buffer loop | at least 45 | 61.108 | deg | tt | 61.108 | 63.39 | met on the schematic |
| Total power, sequencer included | at most 0.6 | 0.411 | mW | tt | 0.411 | 0.411 | met on the schematic |
| Input-referred noise at 0.5 MHz, .noise estimate (stretch) | at most 50 | 53.326 | nV/rtHz | ss_cold | 52.178 | 53.326 | missed on the schematic (stretch) |
| Model alias rejection from block runs at typical | at least 40 | 51.953 | dB | tt | 51.953 | 51.953 | met on the schematic |
| Self-checking sequencer bench around the model, failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and antenna violations of the sequencer layout | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast, 5% derate | at least 0 | 9.0533 | ns | tt | 9.0533 | 9.0533 | met |
| Worst hold slack, slow and fast, 5% derate | at least 0 | 0.1806 | ns | tt | 0.1806 | 0.1806 | met |
| Dump gates closed in each gap | at least 0.5, at most 1.5 | 0.55055 | ns | ff_hot temp=-20 | 0.55055 | 1.4444 | met on the schematic |
| Gap start to the first latched phase that moves | at least 0 | 0.15419 | ns | ff_hot temp=85 | 0.15419 | 0.33858 | met on the schematic |
| Last latched phase settled to the end of the gap | at least 0 | 0.13421 | ns | ff_hot temp=-20 | 0.13421 | 0.74944 | met on the schematic |
| Steer gates open before the dump gates close | at least 0.1 | 0.29735 | ns | ff_hot temp=-20 | 0.29735 | 0.60188 | met on the schematic |
| Dump gates open before the steer gates close | at least 0.1 | 0.17212 | ns | ff_hot temp=-20 | 0.17212 | 0.35915 | met on the schematic |
| Read gate open before the next read gate closes | at least 0 | 0.436 | ns | ff_hot temp=-20 | 0.436 | 1.1592 | met on the schematic |
| Read gate open before the clear gate closes | at least 0 | 0.436 | ns | ff_hot temp=-20 | 0.436 | 1.1592 | met on the schematic |
| Held read, clear and dump gate lines leaving their rail by 10% of VDD | at most 0 | 0 |  | tt temp=-20 | 0 | 0 | met on the schematic |
| Driver, latches and switch gates over three windows | at most 100 | 86.463 | uW | tt temp=85 | 82.163 | 86.463 | met on the schematic |
| Buffer settling to 0.5% with the pair at 0.75 V | at most 60 | 44.499 | ns | ss_cold | 34.613 | 44.499 | met on the schematic |
| Buffer settling to 0.5% with the pair at 0.9 V | at most 60 | 41.216 | ns | ss_cold | 33.356 | 41.216 | met on the schematic |
| Buffer settling to 0.5% with the pair at 1.05 V | at most 60 | 40.437 | ns | ss_cold | 32.515 | 40.437 | met on the schematic |
| Output sink VDS over VDSAT at the lowest output, pair at 0.75 V | at least 0 | 21.732 | mV | ss_cold | 21.732 | 131.06 | met on the schematic |
| Output sink VDS over VDSAT at the lowest output, pair at 0.9 V | at least 0 | 167.88 | mV | ss_cold | 167.88 | 277.29 | met on the schematic |
| Output sink VDS over VDSAT at the lowest output, pair at 1.05 V | at least 0 | 314.48 | mV | ss_cold | 314.48 | 423.73 | met on the schematic |
| One destination per group in every window | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| SAMPLE falls once every three windows | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Least conversion gain at 0.5 MHz over the temperature range | at least 9 | 9.5793 | dB | ss_cold temp=85 | 9.5793 | 14.536 | met on the schematic |
| Greatest conversion gain at 0.5 MHz over the temperature range | at most 15 | 14.536 | dB | ff_hot temp=-20 | 9.5793 | 14.536 | met on the schematic |
| Conversion gain at 0.5 MHz at tt and 27 C | at least 9, at most 15 | 12.09 | dB | tt | 12.09 | 12.09 | met on the schematic |

That run of `signoff run signoff/rhitap.toml` ended SIGNOFF PASS. The goals
read model_agreement_db 1.10 dB, gain_rise_db 2.45 dB and gain_fall_db
2.51 dB against 3 dB each. Each of the four planted faults failed its row:
the buffer's shunt device (stability 17.1 deg at ss_cold, settling 73.3 ns
at ff_hot), a test select decoded from the wrong bit in the sequencer (746
failures of the logic bench) and one G3 cell drawn on the G2 lines (model
alias rejection 21.6 dB). The noise figure, an estimate from .noise because
ngspice has no periodic noise analysis, misses its stretch figure of 50
nV/rtHz and is on signoff/pending.

`signoff run signoff/array.toml` ends SIGNOFF PASS in the same CI run: zero
DRC errors in KLayout's and Magic's decks, an LVS match in netgen, the
planted layout fault caught by LVS, and tap ratio 3 on the extracted array
alone at most 0.227% off at every corner (ff_hot worst).

## 2 Use

Two commands cover normal use.

- `make typical` installs the Python packages, builds the sequencer views
  and the array layout and runs the whole circuit at tt (alias, gain, IM3,
  taps, power and buffer benches) on the extracted array, printing each
  figure.
- `make test` installs the Python packages, builds everything, runs the
  Python unit tests and the sequencer testbench in Icarus. `.ci/run` calls
  it in a fresh Python environment, then runs `signoff run` on every
  configuration in signoff/ and prints signoff/pending.

`make signoff` runs the sign-off of the whole circuit alone, `make layout`
draws the array into build/layout/rhitap_array.gds, `make layout-png`
redraws doc/rhitap_array_layout.png, `make crossed` runs the block benches
at the crossed corners of benches/crossed.toml, `make convergence` repeats
the tolerance study of the alias and taps benches, and `make tables`
regenerates the gm/ID tables in sizing/tables. `make plots` reruns the
buffer bench at ss_cold and the model bench at tt and redraws the
datasheet's plots, the alias plot from the last `make signoff`.

The array is signed off on its own by signoff/array.toml (DRC in KLayout's
and Magic's decks, LVS in netgen, and the tap-3 row on its extraction), and
every whole-circuit bench of signoff/rhitap.toml simulates the extracted
array. The layout is shown below (generated by layout/plot_layout.py).

![Array layout](doc/rhitap_array_layout.png)

## 3 Tools

The project needs `signoff`, the sign-off command installed on this machine.
It simulates the benches at every corner and judges each figure against the
locked limits in signoff/rhitap.limits.toml. Only a last line of SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything failing is on the
pending list.

The build, benches and tests also use the tools below, each on the PATH.

| Tool | Used for |
|---|---|
| ngspice 45, with XSPICE and d_cosim | every bench |
| Icarus Verilog 13 (iverilog, vvp) | the sequencer in d_cosim, its testbench and the reset test |
| Verilator 5.046, with g++ | the model and the logic bench |
| Yosys with read_slang | synthesis of the sequencer |
| OpenROAD and the OpenROAD-flow-scripts under FLOW_HOME | the sequencer's layout |
| Magic 8.3 and netgen 1.5 | DRC and LVS of the array, run by signoff |
| KLayout 0.30 | DRC of the array and the layout picture |
| GNU make and bash | the build, the scripts and CI |
| GNU patch | the planted faults in tests/faults |
| Python 3.11 with pip and venv | measurement code, post scripts, layout and tests |
| the sky130A PDK under PDK_ROOT | models, cells and rules |

The Python packages (NumPy, gdstk, pytest and matplotlib) are listed in
requirements.txt. `make test`, `make typical` and `make plots` install them
with pip before they run, so a fresh Python environment needs nothing more.

## 4 Files

The repository is laid out as below.

| Folder | Contents |
|---|---|
| ip/ | SPICE subcircuits, one block a file, and the top level |
| rtl/ | Sequencer, its d_cosim wrapper and its synthesis |
| model/ | Real-number SystemVerilog model, its tone testbench and its characterisation script |
| benches/ | ngspice decks and their post scripts |
| rhitap/ | Python measurement code |
| bin/ | The tap procedure's command, rhitap-taps |
| sizing/ | gm/ID tables (generated by sizing/gmid.py) and the sizing scripts |
| layout/ | gdstk script of the array and the script of its picture |
| tests/ | Unit tests, the sequencer testbench, test inputs in tests/cases and the planted faults in tests/faults |
| signoff/ | Sign-off configuration, the copied limits and the pending list |
| flow/ | OpenROAD flow configuration, constraints and script of the sequencer |
| doc/ | Datasheet and its plot scripts, design review, design notes and the pictures |

## 5 Simulation time

The run of `.ci/run` on a clean clone of commit eb890ec, which differs
from the run of section 1 in documents alone and printed the same table,
took 21 minutes of wall time on 8 cores, alone on the machine, with
both configurations run side by side, `make test` included. Its ngspice runs
took 124.28 CPU minutes. The same run costs about 1.9 times more CPU on one
machine than on another, so the cost is also given in yardsticks: the CPU
seconds over the least analysis time of three one-thread runs of a fixed
ring of 21 sky130 inverters (Kit and tool notes, Comparing machines), which
read 25.54 s on this machine while it was idle before the run. The run comes
to 292 yardsticks and misses the aim of 200 CPU minutes and 30 minutes where
the flop driver was measured (about 225 yardsticks), so the figure stays on
signoff/pending (ci_cpu_minutes).

The table below gives each bench's runs in that CI run. CPU minutes are the
analysis time that ngspice prints in each run's log, the model bench's block
runs included. Runs of a planted fault are counted with their bench. The
rows, each rounded, sum to 124.27.

| Bench | Configuration | Runs | CPU minutes a run | CPU minutes in all | Yardsticks |
|---|---|---|---|---|---|
| alias | rhitap | 9 | 5.1 to 6.4 | 51.64 | 121.3 |
| taps | rhitap | 13 | 1.6 to 2.3 | 27.46 | 64.5 |
| gain | rhitap | 7 | 1.6 to 2.6 | 13.73 | 32.3 |
| im3 | rhitap | 3 | 4.4 to 4.5 | 13.23 | 31.1 |
| model, with its fault | rhitap | 4 | 0.9 to 1.4 | 4.59 | 10.8 |
| power | rhitap | 1 | 4.2 | 4.23 | 9.9 |
| sequencer | rhitap | 1 | 3.5 | 3.46 | 8.1 |
| array_taps | array | 3 | 0.7 | 2.12 | 5.0 |
| buffer, with its two faults | rhitap | 9 | 0.2 | 2.01 | 4.7 |
| driver | rhitap | 6 | 0.2 to 0.3 | 1.68 | 4.0 |
| noise | rhitap | 3 | 0.0 to 0.1 | 0.12 | 0.3 |
| total | | 59 | | 124.28 | 292.0 |

A later run on commit 0ca4b95, which changed only this section and
signoff/pending and printed the same table again, took 25 minutes and 149.01
CPU minutes, 348 yardsticks on a yardstick of 25.70 s read on the idle
machine after it.

The same circuit cost 268 CPU minutes and 46 minutes in the run of section 1
on the previous day, 355 yardsticks on a yardstick of 45.28 s, and 298
yardsticks before the array was redrawn (227 CPU minutes with a yardstick of
45.71 s). The yardstick read 36.45, 49.17, 45.79 and 45.28 s in four idle
runs on that day, so the same circuit has read 292 to 355 yardsticks in
three runs on two days. The redrawn array costs about 7% more a time
point: the 0.8 us alias deck at tt, run side by side on the tree before and
after the redraw, took 2,218 and 2,222 accepted time points and 108.5 and
115.9 CPU s, from the 29 tail and bias source resistors and the larger
extraction (design notes, section 4.16). The alias and taps
benches take 64% of the total in the run on eb890ec. The alias and IM3 records can't be shortened
(Rhitap architecture, section 4), and the driver sets the time step of every
whole-circuit run, so the next savings must come from fewer driver devices,
from the taps deck, whose tolerances moved its figures too far (section
4.12), and from an extraction with the wiring lumped per net. The logic and
flow benches run no ngspice, and the build in `make test` runs the OpenROAD
flow once more for the power bench's routed netlist, in under 3 minutes.
Each bench's time-out in signoff/rhitap.toml and signoff/array.toml is at
least twice its longest wall time in the run of section 1 (alias 12.1
minutes, IM3 10.9, power 8.8, sequencer 8.4, gain 5.8, taps 5.0, model 3.7,
array_taps 2.2), which took longer than the run on eb890ec (alias 6.8, IM3 4.5,
power 4.4, sequencer 3.6, gain 2.6, taps 2.4, model 1.7, array_taps 0.8).
