#!/usr/bin/env bash
set -uo pipefail

if [ $# -ne 2 ] && [ $# -ne 3 ]; then
    echo "usage: flow/same_netlist.sh RUN_FOLDER BUILD_FOLDER [DESIGN]" >&2
    exit 2
fi
netlist=results/ihp-sg13g2/${3:-cal_fsm}/base/6_final_cells.v

# The powerdown bench simulates the netlist of the build's flow run, so the flow bench's own run must give the
# same one.
for folder in "$1" "$2"; do
    [ -s "$folder/$netlist" ] || { echo "flow: no routed netlist $folder/$netlist" >&2; exit 1; }
done
if ! cmp -s "$1/$netlist" "$2/$netlist"; then
    echo "flow: $1/$netlist differs from $2/$netlist, which the powerdown bench simulates" >&2
    exit 1
fi
echo "note: the routed netlist equals that of $2"
