#!/usr/bin/env bash
set -uo pipefail

dir=${1:-${SIGNOFF_DIR:-}}
[ -n "$dir" ] || { echo "logic_iq: no output folder (argument or SIGNOFF_DIR)" >&2; exit 2; }
mkdir -p "$dir" || exit 2

iverilog_cmd=(iverilog -g2012 -Wall -Wno-timescale)
rtl=(rtl/cal_fsm.sv rtl/cal_fsm_iq.sv)

# Echo the bench's problem lines, then the one count it must end with
count_of() {
    local log=$1 name=$2 values
    grep -E '^(FAIL|UNKNOWN) ' "$log" | head -n 40 >&2
    values=$(sed -n "s/^$name = \([0-9][0-9]*\)\$/\1/p" "$log")
    if [ "$(printf '%s\n' "$values" | grep -c .)" -ne 1 ]; then
        echo "logic_iq: $log has no single '$name' line" >&2
        return 1
    fi
    printf '%s\n' "$values"
}

# Each bench is compiled and run afresh, so a stale executable can't stand in for a failed compile.
run_bench() {
    local top=$1 source=$2
    rm -f "$dir/$top.vvp" "$dir/$top.log"
    "${iverilog_cmd[@]}" -s "$top" -o "$dir/$top.vvp" "$source" "${rtl[@]}" || {
        echo "logic_iq: $top does not compile" >&2; return 1; }
    vvp -n "$dir/$top.vvp" > "$dir/$top.log" 2>&1 || {
        echo "logic_iq: $top stopped with status $?" >&2
        grep -v -E '= [0-9]' "$dir/$top.log" | tail -n 20 >&2; return 1; }
}

run_bench cal_fsm_iq_tb tb/cal_fsm_iq_tb.sv || exit 1
run_bench logic_iq_reset_tb tb/logic_iq_reset_tb.sv || exit 1

failures=$(count_of "$dir/cal_fsm_iq_tb.log" failures) || exit 1
unknowns=$(count_of "$dir/logic_iq_reset_tb.log" reset_unknown_outputs) || exit 1

echo "failures = $failures"
echo "reset_unknown_outputs = $unknowns"
