# ----------------------------------------------------------------------------
# Makefile -- build, tests and sign-off of Rhitap
# ----------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/rhitap.toml

.PHONY: all requirements test typical signoff convergence crossed tables layout layout-png plots clean

# A recipe that fails must not leave its target looking current.
.DELETE_ON_ERROR:

all: sequencer layout

include rtl/build.mk

# ----------------------------------------------------------------------------
# Python packages
# ----------------------------------------------------------------------------
requirements:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
test: requirements
	$(MAKE) all sequencer-test
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------------
# Whole circuit at typical, and sign-off
# ----------------------------------------------------------------------------
typical: requirements
	$(MAKE) all
	$(SIGNOFF) sim $(CONFIG) alias gain im3 taps power buffer --corner tt --samples 0

signoff: all
	$(SIGNOFF) run $(CONFIG)

# ----------------------------------------------------------------------------
# Tolerance study of the alias and taps benches at tt (about 35 minutes)
# ----------------------------------------------------------------------------
# Copies of the two decks at reltol 1e-3, 1e-4 and 1e-5, with the default
# chgtol, under build/convergence.
convergence: all
	rm -rf build/convergence && mkdir -p build/convergence
	for bench in alias taps; do for exponent in 3 4 5; do \
	    sed -e 's#^\.include fixture\.sp#.include ../../benches/fixture.sp#' \
	        -e 's#^\.include \.\./rtl/#.include ../../rtl/#' \
	        -e '/^\.option reltol/d' -e '/^\.option chgtol/d' \
	        -e "s#^\.option klu#.option klu reltol=1e-$$exponent#" \
	        benches/$$bench.sp > build/convergence/$${bench}_$$exponent.sp; \
	done; done
	$(SIGNOFF) sim benches/convergence.toml alias_3 alias_4 alias_5 taps_3 taps_4 taps_5 --corner tt

# ----------------------------------------------------------------------------
# Block benches at the crossed corners of benches/crossed.toml
# ----------------------------------------------------------------------------
CROSSED := ss_hot,ff_cold,ff_hot_low_vdd,ss_cold_high_vdd,ss_cold_rc_low,ff_hot_rc_high,sf_cold,fs_cold,sf_hot,fs_hot

crossed: all
	for bench in gm_cell bias array_cap array_gap array_taps buffer noise driver sequencer; do \
	    $(SIGNOFF) sim benches/crossed.toml $$bench --corner $(CROSSED) || exit 1; \
	done

# ----------------------------------------------------------------------------
# gm/ID tables (committed, about 5 minutes)
# ----------------------------------------------------------------------------
tables:
	$(PYTHON) sizing/gmid.py

# ----------------------------------------------------------------------------
# Array layout and its picture
# ----------------------------------------------------------------------------
# Always redrawn (about a second), so a patched script never meets a stale GDS.
layout:
	$(PYTHON) layout/rhitap_array.py build/layout/rhitap_array.gds

layout-png: layout
	klayout -zz -r layout/plot_layout.py -rd gds=build/layout/rhitap_array.gds \
	    -rd png=doc/rhitap_array_layout.png

# ----------------------------------------------------------------------------
# Datasheet plots (about 8 minutes, matplotlib)
# ----------------------------------------------------------------------------
# The alias plot reads the last `make signoff` run, so run that first.
plots: requirements
	$(MAKE) all
	$(SIGNOFF) sim $(CONFIG) buffer --corner ss_cold --out build/plots/buffer
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/plots/model
	$(PYTHON) doc/plots/plot_buffer.py build/plots/buffer/spec/buffer/ss_cold doc/rhitap_buffer_step.png
	$(PYTHON) doc/plots/plot_response.py build/plots/model/spec/model/tt doc/rhitap_model_response.png
	$(PYTHON) doc/plots/plot_alias.py build/signoff/rhitap/spec/values.csv doc/rhitap_alias_corners.png

clean:
	rm -rf build/rtl build/synth build/flow build/signoff build/layout build/plots
