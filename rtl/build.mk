# ----------------------------------------------------------------------------
# build.mk -- sequencer builds, included by the top Makefile
# ----------------------------------------------------------------------------
SEQUENCER_RTL          := rtl/rhitap_sequencer.sv
SEQUENCER_SHELL        := rtl/rhitap_sequencer_cosim.sv
SEQUENCER_VVP          := build/rtl/rhitap_sequencer.vvp
SEQUENCER_JSON         := build/synth/rhitap_sequencer.json
SEQUENCER_CELLS        := build/synth/rhitap_sequencer_cells.spice
SEQUENCER_FLOW         := build/flow
SEQUENCER_ROUTED       := $(SEQUENCER_FLOW)/results/sky130hd/rhitap_sequencer/base/6_final.v
SEQUENCER_ROUTED_JSON  := $(SEQUENCER_FLOW)/rhitap_sequencer_routed.json
SEQUENCER_ROUTED_CELLS := $(SEQUENCER_FLOW)/rhitap_sequencer_routed.spice
TYPICAL_LIBERTY        := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: sequencer sequencer-cosim sequencer-synth sequencer-routed sequencer-test

sequencer: sequencer-cosim sequencer-synth sequencer-routed

# ----------------------------------------------------------------------------
# Icarus object for d_cosim
# ----------------------------------------------------------------------------
sequencer-cosim: $(SEQUENCER_VVP)

$(SEQUENCER_VVP): $(SEQUENCER_RTL) $(SEQUENCER_SHELL)
	@mkdir -p $(@D)
	iverilog -g2012 -s rhitap_sequencer_cosim -o $@ $^

# ----------------------------------------------------------------------------
# Kit-cell netlist of the synthesised sequencer
# ----------------------------------------------------------------------------
sequencer-synth: $(SEQUENCER_CELLS)

$(SEQUENCER_JSON): $(SEQUENCER_RTL) rtl/synth.tcl
	@mkdir -p $(@D)
	yosys -q -l build/synth/yosys.log -c rtl/synth.tcl

$(SEQUENCER_CELLS): $(SEQUENCER_JSON) rtl/write_spice.py
	python3 rtl/write_spice.py $< $@

# ----------------------------------------------------------------------------
# Routed netlist for the power bench
# ----------------------------------------------------------------------------
# The OpenROAD flow takes about three minutes on two threads.
sequencer-routed: $(SEQUENCER_ROUTED_CELLS)

# flow/run.sh writes the netlist before it reads its reports, so a failed run
# removes it, and a stale one from an earlier run is removed first.
$(SEQUENCER_ROUTED): $(SEQUENCER_RTL) $(wildcard flow/*) rhitap/flow.py
	rm -f $@
	flow/run.sh $(SEQUENCER_FLOW) || { rm -f $@; exit 1; }

$(SEQUENCER_ROUTED_JSON): $(SEQUENCER_ROUTED)
	yosys -q -p 'read_liberty -lib $(TYPICAL_LIBERTY); read_verilog $<; hierarchy -check -top rhitap_sequencer; splitnets -ports; write_json $@'

$(SEQUENCER_ROUTED_CELLS): $(SEQUENCER_ROUTED_JSON) rtl/write_spice.py
	python3 rtl/write_spice.py $< $@

# ----------------------------------------------------------------------------
# Self-checking testbench
# ----------------------------------------------------------------------------
sequencer-test:
	tests/rtl/run.sh
