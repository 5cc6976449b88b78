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

## 1 Results

The table below is signoff's spec/table.md from `signoff run
signoff/rhitap.toml` at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). The
Where column gives the corner of the worst figure. Every figure is from
ngspice on the schematic netlists, with estimated wire loads, and no block is
drawn yet. The gain row runs at -20 C and 85 C at each corner, and the
mismatch rows at tt with fixed seeds.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit at typical, 0.5 MHz over its 11.5 MHz alias | at least 40 | 51.629 | dB | tt | 51.629 | 51.629 | met on the schematic |
| Output at 0.5 MHz from 11.5 MHz, below that from 0.5 MHz, untrimmed | at least 40 | 51.498 | dB | ff_hot | 51.498 | 51.629 | met on the schematic |
| Alias rejection under mismatch at typical (stretch) | at least 46 | 50.567 | dB | tt sample 2 | 50.567 | 52.173 | met on the schematic (stretch) |
| Tap ratio 2 against ideal, test mode, untrimmed | at most 1 | 0.11137 | % | ff_hot | 0.0084721 | 0.11137 | met on the schematic |
| Tap ratio 3 against ideal, test mode, untrimmed | at most 1 | 0.15386 | % | ss_cold | 0.032679 | 0.15386 | met on the schematic |
| Tap ratio 2 against ideal, mismatch run | at most 1 | 0.42517 | % | tt sample 3 | 0.010833 | 0.42517 | met on the schematic |
| Tap ratio 3 against ideal, mismatch run | at most 1 | 0.23575 | % | tt sample 3 | 0.018497 | 0.23575 | met on the schematic |
| IM3 of 0.5 and 0.75 MHz tones, 25 mV peak differential each | at most -45 | -58.654 | dBc | ff_hot | -64.345 | -58.654 | met on the schematic |
| Conversion gain at 0.5 MHz, typical 12 dB | at least 9, at most 15 | 9.2267 | dB | ss_cold temp=85 | 9.2267 | 14.072 | met on the schematic |
| Common mode of the capacitor pair at readout | at least 0.75, at most 1.05 | 0.90176 | V | ss_cold | 0.89953 | 0.90176 | met on the schematic |
| Buffer settling to 0.5% into 1 pF | at most 60 | 37.975 | ns | ss_cold | 30.024 | 37.975 | met on the schematic |
| Phase margin of the buffer loop | at least 45 | 68.884 | deg | tt | 68.884 | 71.523 | met on the schematic |
| Total power, sequencer included | at most 0.6 | 0.38588 | mW | tt | 0.38588 | 0.38588 | met on the schematic |
| Input-referred noise at 0.5 MHz, .noise estimate (stretch) | at most 50 | 70.005 | nV/rtHz | ff_hot | 68.733 | 70.005 | missed on the schematic (stretch) |
| Model alias rejection from block runs at typical | at least 40 |  | dB |  |  |  | not measured |
| Self-checking sequencer bench around the model, failures | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing and antenna violations of the sequencer layout | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |

The run ends SIGNOFF OPEN. The rows not measured, the model agreement goal,
the noise stretch figure and the parts not built yet are listed in
signoff/pending. The noise figure is an estimate from .noise, because ngspice
has no periodic noise analysis.

## 2 Use

Two commands cover normal use.

- `make typical` builds the sequencer views and the array layout and runs
  the whole circuit at tt (alias, gain, IM3, taps, power and buffer benches)
  on the extracted array, printing each figure.
- `make test` builds everything, runs the Python unit tests and the
  sequencer testbench in Icarus. `.ci/run` calls it, then runs `signoff run`
  on every configuration in signoff/ and prints signoff/pending.

`make signoff` runs the sign-off of the whole circuit alone, `make layout`
draws the array into build/layout/rhitap_array.gds, `make layout-png`
redraws doc/rhitap_array_layout.png, `make crossed` runs the block benches
at the crossed corners of benches/crossed.toml, `make convergence` repeats
the tolerance study of the alias and taps benches, and `make tables`
regenerates the gm/ID tables in sizing/tables.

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

The build and benches also use ngspice 45 (with XSPICE and d_cosim), Icarus
Verilog 13, Yosys with read_slang, Python 3 with NumPy, gdstk and pytest,
KLayout for the layout picture, and the sky130A PDK under PDK_ROOT.

## 4 Files

The repository is laid out as below.

| Folder | Contents |
|---|---|
| ip/ | SPICE subcircuits, one block a file, and the top level |
| rtl/ | Sequencer, its d_cosim wrapper and its synthesis |
| benches/ | ngspice decks and their post scripts |
| rhitap/ | Python measurement code |
| sizing/ | gm/ID tables (generated by sizing/gmid.py) and the sizing scripts |
| layout/ | gdstk script of the array and the script of its picture |
| tests/ | Unit tests, the sequencer testbench, test inputs in tests/cases and the planted faults in tests/faults |
| signoff/ | Sign-off configuration, the copied limits and the pending list |
| doc/ | Design review, design notes and the layout picture |

## 5 Simulation time

One CI run took 42 minutes of wall time on 8 cores (286 CPU minutes), over
the 30 minutes aimed at. The cause is in the design notes, section 4.1. The
CPU minutes of each bench run at tt, taken from the same run, are listed
below. Each ngspice run uses one thread and had a core to itself.

| Bench | CPU minutes at tt |
|---|---|
| alias | 15.7 |
| im3 | 15.1 |
| taps | 5.5 |
| power | 4.9 |
| gain | 4.6 at -20 C, 4.2 at 85 C |
| buffer | 0.2 |
| noise | 0.1 |
