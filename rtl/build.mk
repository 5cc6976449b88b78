# ----------------------------------------------------------------------------
# build.mk -- sequencer builds, included by the top Makefile
# ----------------------------------------------------------------------------
SEQUENCER_RTL   := rtl/rhitap_sequencer.sv
SEQUENCER_SHELL := rtl/rhitap_sequencer_cosim.sv
SEQUENCER_VVP   := build/rtl/rhitap_sequencer.vvp
SEQUENCER_JSON  := build/synth/rhitap_sequencer.json
SEQUENCER_CELLS := build/synth/rhitap_sequencer_cells.spice

.PHONY: sequencer sequencer-cosim sequencer-synth sequencer-test

sequencer: sequencer-cosim sequencer-synth

# ----------------------------------------------------------------------------
# Icarus object for d_cosim
# ----------------------------------------------------------------------------
sequencer-cosim: $(SEQUENCER_VVP)

$(SEQUENCER_VVP): $(SEQUENCER_RTL) $(SEQUENCER_SHELL)
	@mkdir -p $(@D)
	iverilog -g2012 -s rhitap_sequencer_cosim -o $@ $^

# ----------------------------------------------------------------------------
# Kit-cell netlist for the power bench
# ----------------------------------------------------------------------------
sequencer-synth: $(SEQUENCER_CELLS)

$(SEQUENCER_JSON): $(SEQUENCER_RTL) rtl/synth.tcl
	@mkdir -p $(@D)
	yosys -q -l build/synth/yosys.log -c rtl/synth.tcl

$(SEQUENCER_CELLS): $(SEQUENCER_JSON) rtl/write_spice.py
	python3 rtl/write_spice.py $< $@

# ----------------------------------------------------------------------------
# Self-checking testbench
# ----------------------------------------------------------------------------
sequencer-test:
	tests/rtl/run.sh
