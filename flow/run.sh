#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh -- sequencer through the OpenROAD flow, with its layout figures
# ----------------------------------------------------------------------------
# usage: flow/run.sh WORK_FOLDER
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:?usage: flow/run.sh WORK_FOLDER}")
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK}"

# Yosys's abc can hang under a long TMPDIR
export TMPDIR=/tmp
export RHITAP_ROOT=$root

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------
# A stale result must never be read as this run's.
mkdir -p "$work"
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results

start=$SECONDS
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
        > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow wall time $((SECONDS - start)) s"

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
cd "$root"
python3 -m rhitap.flow "$work/reports/sky130hd/rhitap_sequencer/base"
