#!/bin/bash
# ----------------------------------------------------------------------------
# logic.sh -- Verilator bench around the model, Icarus reset test
# ----------------------------------------------------------------------------
set -euo pipefail

run=${SIGNOFF_DIR:-build/logic}
mkdir -p "$run"

# Prints the tail of a log and stops
stop() {
    echo "logic bench: $1" >&2
    [ -f "$2" ] && tail -n 30 "$2" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Verilator bench around the model
# ----------------------------------------------------------------------------
verilator --binary --timing -j 2 -Wno-fatal --no-sched-zero-delay \
    --top-module logic_tb -Mdir "$run/verilator" -o logic_tb \
    model/rhitap_model.sv rtl/rhitap_sequencer.sv benches/logic_tb.sv \
    > "$run/verilator.log" 2>&1 || stop "Verilator build failed" "$run/verilator.log"

"$run/verilator/logic_tb" > "$run/logic_tb.log" 2>&1 \
    || stop "model bench stopped" "$run/logic_tb.log"

# ----------------------------------------------------------------------------
# Icarus reset test
# ----------------------------------------------------------------------------
iverilog -g2012 -s logic_reset_tb -o "$run/logic_reset_tb.vvp" \
    rtl/rhitap_sequencer.sv benches/logic_reset_tb.sv \
    > "$run/iverilog.log" 2>&1 || stop "Icarus build failed" "$run/iverilog.log"

vvp -n "$run/logic_reset_tb.vvp" > "$run/logic_reset_tb.log" 2>&1 \
    || stop "reset test stopped" "$run/logic_reset_tb.log"

# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------
# A bench that ends early prints no count, and the run fails here.
grep -v '^- \|^rhitap_model: ' "$run/logic_tb.log" | grep -v '^failures = ' || true
grep -v '^reset_unknowns = \|\$finish called' "$run/logic_reset_tb.log" || true

for pair in "failures:$run/logic_tb.log" "reset_unknowns:$run/logic_reset_tb.log"; do
    name=${pair%%:*}
    log=${pair#*:}
    [ "$(grep -Ecx "$name = [0-9]+" "$log")" = 1 ] || stop "no single count of $name" "$log"
    grep -Ex "$name = [0-9]+" "$log"
done
