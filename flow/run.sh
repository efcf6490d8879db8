#!/usr/bin/env bash
set -euo pipefail

if [ $# -lt 1 ] || [ $# -gt 2 ]; then
    echo "usage: flow/run.sh OUTPUT_FOLDER [DESIGN_CONFIG]" >&2
    exit 2
fi
here=$(cd "$(dirname "$0")" && pwd)
config=$(realpath "${2:-$here/config.mk}")
[ -f "$config" ] || { echo "flow: no design configuration $config" >&2; exit 2; }
mkdir -p "$1"
work=$(cd "$1" && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no OpenROAD flow scripts in $FLOW_HOME" >&2; exit 1; }

# Results from an earlier run would let make skip steps.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# A calling make's flags and variables are kept out of the flow's own make.
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" --no-print-directory \
        DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES="${FLOW_THREADS:-1}" finish \
        > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi
