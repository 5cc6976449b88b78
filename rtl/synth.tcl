# ----------------------------------------------------------------------------
# synth.tcl -- sequencer mapped to sky130_fd_sc_hd cells
# ----------------------------------------------------------------------------
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out     build/synth

# Low-leakage, probe and delay cells are left to the flow
set dont_use {-dont_use *__lpflow_* -dont_use *__probe_* -dont_use *__dlygate* -dont_use *__dlymetal*}

read_slang rtl/rhitap_sequencer.sv
hierarchy -check -top rhitap_sequencer
synth -flatten -top rhitap_sequencer

dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge
splitnets -ports
opt_clean

tee -o $out/rhitap_sequencer_stat.txt stat -liberty $liberty
write_json $out/rhitap_sequencer.json
write_verilog -noattr $out/rhitap_sequencer.v
