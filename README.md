# Rhitap

Rhitap is the charge-domain decimating anti-alias filter of the baseband I
path of a 2.4 GHz Bluetooth Low Energy receiver, in SKY130 at 1.8 V. The
differential output of a passive mixer (0.9 V common mode) drives twelve
degenerated nfet_01v8_lvt transconductor cells, grouped 2, 4 and 6 as the
weights 1, 2 and 3. Transmission-gate commutators steer the groups onto six
rotating cap_mim_m3_1 capacitor pairs of 2 pF, each of which integrates the
taps 1, 2, 3, 2, 1 over five windows of a 36 MHz clock. This is
H(z) = (1 + z^-1 + z^-2)^2 at 36 MS/s. Every third window a pair is read out
through a flipped-voltage-follower buffer per side into the 1 pF sampling
capacitor of the ADC, at 12 MS/s, and then cleared to VREF. The double zeros
at 12 and 24 MHz fall on the bands that fold onto the channel.

```
 INP,INN --+--> G1 (2 cells) --+                     +--> C0..C5, P and N, 2 pF --> read gates --+--> buffer P --> OUTP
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
673d88a, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C,
resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). The Where
column gives the corner of the worst figure. The gain and driver rows run at
-20 C and 85 C at each corner, and the mismatch rows at tt with fixed seeds.

Every whole-circuit row (alias, gain, IM3, taps, common mode and power)
simulates the array from its extracted layout (capacitance only), with the
bias, driver, buffer and sequencer as schematic netlists. The power bench
takes the sequencer as kit cells from its routed netlist. The noise bench
also uses the extracted array. The buffer, driver and sequencer rows are
block benches on schematic netlists. The model row comes from the
real-number model, fitted to block runs of the bias, extracted array, driver
and buffers at tt. The logic rows simulate the RTL and the model, and the
flow rows come from the OpenROAD flow of the sequencer at its slow and fast
Liberty corners. signoff's Status column says "on the schematic" whenever
any block of a run is a schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit at typical, 0.5 MHz over its 11.5 MHz alias | at least 40 | 47.476 | dB | tt | 47.476 | 47.476 | met on the schematic |
| Output at 0.5 MHz from 11.5 MHz, below that from 0.5 MHz, untrimmed | at least 40 | 46.773 | dB | ff_hot | 46.773 | 47.476 | met on the schematic |
| Alias rejection under mismatch at typical (stretch) | at least 46 | 47.151 | dB | tt sample 2 | 47.151 | 47.957 | met on the schematic (stretch) |
| Tap ratio 2 against ideal, test mode, untrimmed | at most 1 | 0.088087 | % | ss_cold | 0.00094552 | 0.088087 | met on the schematic |
| Tap ratio 3 against ideal, test mode, untrimmed | at most 1 | 0.046282 | % | ff_hot | 0.0036859 | 0.046282 | met on the schematic |
| Tap ratio 2 against ideal, mismatch run | at most 1 | 0.57395 | % | tt sample 1 | 0.038848 | 0.57395 | met on the schematic |
| Tap ratio 3 against ideal, mismatch run | at most 1 | 0.50488 | % | tt sample 7 | 0.0158 | 0.50488 | met on the schematic |
| IM3 of 0.5 and 0.75 MHz tones, 25 mV peak differential each | at most -45 | -53.584 | dBc | ff_hot | -60.152 | -53.584 | met on the schematic |
| Conversion gain at 0.5 MHz, typical 12 dB | at least 9, at most 15 | 9.5395 | dB | ss_cold temp=85 | 9.5395 | 14.431 | met on the schematic |
| Common mode of the capacitor pair at readout | at least 0.75, at most 1.05 | 0.85272 | V | ff_hot | 0.85272 | 0.93528 | met on the schematic |
| Buffer settling to 0.5% into 1 pF | at most 60 | 39.162 | ns | ss_cold | 28.188 | 39.162 | met on the schematic |
| Phase margin of the buffer loop | at least 45 | 68.884 | deg | tt | 68.884 | 71.523 | met on the schematic |
| Total power, sequencer included | at most 0.6 | 0.47071 | mW | tt | 0.47071 | 0.47071 | met on the schematic |
| Input-referred noise at 0.5 MHz, .noise estimate (stretch) | at most 50 | 56.121 | nV/rtHz | ff_hot | 54.133 | 56.121 | missed on the schematic (stretch) |
| Model alias rejection from block runs at typical | at least 40 | 48.338 | dB | tt | 48.338 | 48.338 | met on the schematic |
| Self-checking sequencer bench around the model, failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and antenna violations of the sequencer layout | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast, 5% derate | at least 0 | 21.5 | ns | tt | 21.5 | 21.5 | met |
| Worst hold slack, slow and fast, 5% derate | at least 0 | 0.1477 | ns | tt | 0.1477 | 0.1477 | met |
| Dump gates closed in each gap | at least 0.5, at most 1.5 | 0.53026 | ns | ff_hot temp=-20 | 0.53026 | 1.1461 | met on the schematic |
| Gap start to the first retimed phase that moves | at least 0 | 0.10113 | ns | ff_hot temp=85 | 0.10113 | 0.29678 | met on the schematic |
| Last retimed phase settled to the end of the gap | at least 0 | 0.22594 | ns | ff_hot temp=-20 | 0.22594 | 0.59514 | met on the schematic |
| Steer gates open before the dump gates close | at least 0 | 0.12819 | ns | ff_hot temp=-20 | 0.12819 | 0.31988 | met on the schematic |
| Dump gates open before the steer gates close | at least 0 | 0.15069 | ns | ff_hot temp=-20 | 0.15069 | 0.25845 | met on the schematic |
| Read gate open before the next read gate closes | at least 0 | 0.9868 | ns | ff_hot temp=-20 | 0.9868 | 2.0599 | met on the schematic |
| Read gate open before the clear gate closes | at least 0 | 0.9868 | ns | ff_hot temp=-20 | 0.9868 | 2.0599 | met on the schematic |
| One destination per group in every window | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| SAMPLE falls once every three windows | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Least conversion gain at 0.5 MHz over the temperature range | at least 9 | 9.5395 | dB | ss_cold temp=85 | 9.5395 | 14.431 | met on the schematic |
| Greatest conversion gain at 0.5 MHz over the temperature range | at most 15 | 14.431 | dB | ff_hot temp=-20 | 9.5395 | 14.431 | met on the schematic |
| Conversion gain at 0.5 MHz at tt and 27 C | at least 9, at most 15 | 12.009 | dB | tt | 12.009 | 12.009 | met on the schematic |

That run of `signoff run signoff/rhitap.toml` ended SIGNOFF PASS. The goals
read model_agreement_db 0.86 dB, gain_rise_db 2.42 dB and gain_fall_db
2.47 dB against 3 dB each. Each of the four planted faults failed its row:
the buffer's shunt device (stability 20.2 deg at ss_cold, settling 68.1 ns
at ff_hot), a test select decoded from the wrong bit in the sequencer (746
failures of the logic bench) and one G3 cell drawn on the G2 lines (model
alias rejection 21.7 dB). The noise figure, an estimate from .noise because
ngspice has no periodic noise analysis, misses its stretch figure of 50
nV/rtHz and is on signoff/pending.

`signoff run signoff/array.toml` ends SIGNOFF PASS in the same CI run: zero
DRC errors in KLayout's and Magic's decks, an LVS match in netgen, the
planted layout fault caught by LVS, and tap ratio 3 on the extracted array
alone at most 0.295% off at every corner (ss_cold worst).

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

The run of `.ci/run` above took 117 minutes of wall time on 8 cores with the
array extracted, alone on the machine, against the 30 minutes aimed at. The
cause is in the design notes, section 4.6. The wall minutes of the runs in
that CI run are listed below, with at most eight single-thread ngspice runs
on the 8 cores at a time.

| Bench | Wall minutes |
|---|---|
| alias | 33.9 at tt, 31.9 to 37.2 over the corners and mismatch samples |
| im3 | 28.7 at tt, up to 31.6 at ss_cold |
| sequencer | 23.0 at tt |
| taps | 13.6 at tt, 13.4 to 14.6 over the corners and samples |
| power | 9.8 at tt |
| gain | 6.4 at tt and 27 C, up to 8.7 at ff_hot and -20 C |
| model | 7 at tt, two block runs side by side |
| driver | 4.9 at tt and -20 C |
| flow | under 3, on two threads |
| buffer, noise, logic | under 0.5 |

The build in `make test` runs the OpenROAD flow once more for the power
bench's routed netlist, which takes under 3 minutes. Each bench's time-out in
signoff/rhitap.toml is at least twice its longest wall time in that run
(alias and IM3 75 minutes, sequencer 55, taps 45, power 30, gain 25, model
20, flow 15).
