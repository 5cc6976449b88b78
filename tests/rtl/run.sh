#!/bin/bash
# ----------------------------------------------------------------------------
# run.sh -- sequencer testbench in Icarus
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
build=$root/build/rtl
mkdir -p "$build"

iverilog -g2012 -o "$build/rhitap_sequencer_tb.vvp" \
    "$root/rtl/rhitap_sequencer.sv" "$root/tests/rtl/rhitap_sequencer_tb.sv"
vvp -n "$build/rhitap_sequencer_tb.vvp" | tee "$build/rhitap_sequencer_tb.log"

# a run that ends early prints no count, and fails here
grep -qx 'failures = 0' "$build/rhitap_sequencer_tb.log"
