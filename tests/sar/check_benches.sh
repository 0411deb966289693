#!/usr/bin/env bash
set -uo pipefail

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0

expect() {
    local name=$1 want_status=$2 want_line=$3 source=$4 path=${5:-$PATH}
    local output status
    output=$(PATH=$path bash scripts/sar_reset.sh "$source" 2> "$work/$name.err")
    status=$?
    if [[ $want_status == zero && $status -eq 0 && $output == "$want_line" ]] ||
       [[ $want_status == nonzero && $status -ne 0 && -z $output ]]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "$name: exit $status, printed '$output'"
    fi
}

mutant() {
    sed "$2" rtl/sar_ctrl.sv > "$work/$1.sv"
    if cmp -s rtl/sar_ctrl.sv "$work/$1.sv"; then
        failed=$((failed + 1))
        echo "$1: edit did not apply"
    fi
}

# known answers
mutant no_trim_reset '0,/trim *<= MID_SCALE;/{/trim *<= MID_SCALE;/d}'
mutant sync_reset 's/always_ff @(posedge clk_cal or negedge en)/always_ff @(posedge clk_cal)/'
mutant floating_strobe 's/assign comp_clk = .*/assign comp_clk = 1'"'"'bz;/'
mutant garbled 's/end else if (!cal_done)/end elsif (!cal_done)/'
mutant no_precharge_reset '/precharge <= 1'"'"'b1;/d'

expect design zero "unknown_outputs = 0" rtl/sar_ctrl.sv
expect no_trim_reset zero "unknown_outputs = 6" "$work/no_trim_reset.sv"
expect sync_reset zero "unknown_outputs = 10" "$work/sync_reset.sv"
# the comparator is never clocked, so its unknown decision reaches trim too
expect floating_strobe zero "unknown_outputs = 7" "$work/floating_strobe.sv"
expect no_precharge_reset zero "unknown_outputs = 1" "$work/no_precharge_reset.sv"

# inputs that must fail
expect garbled nonzero "" "$work/garbled.sv"
expect missing nonzero "" "$work/missing.sv"
: > "$work/empty.sv"
expect empty nonzero "" "$work/empty.sv"

# a simulator that crashes after printing a count
mkdir "$work/crash"
printf '#!/bin/sh\necho "unknown_outputs = 0"\nexit 139\n' > "$work/crash/vvp"
chmod +x "$work/crash/vvp"
expect crash nonzero "" rtl/sar_ctrl.sv "$work/crash:$PATH"

# simulators that end cleanly without a single count
mkdir "$work/silent" "$work/twice"
printf '#!/bin/sh\nexit 0\n' > "$work/silent/vvp"
printf '#!/bin/sh\necho "unknown_outputs = 0"\necho "unknown_outputs = 3"\n' > "$work/twice/vvp"
chmod +x "$work/silent/vvp" "$work/twice/vvp"
expect silent nonzero "" rtl/sar_ctrl.sv "$work/silent:$PATH"
expect twice nonzero "" rtl/sar_ctrl.sv "$work/twice:$PATH"

# self-checking testbench against designs with known faults
sweep() {
    local name=$1 want=$2 source=$3
    local summary
    summary=$(iverilog -g2012 -o "$work/$name.vvp" tests/sar/sar_ctrl_tb.sv "$source" 2>&1 &&
              timeout 120 vvp -n "$work/$name.vvp" | tail -n 1)
    if [[ $summary =~ ^[0-9]+\ passed,\ ([0-9]+)\ failed$ ]] &&
       { [[ $want == none && ${BASH_REMATCH[1]} -eq 0 ]] || [[ $want == some && ${BASH_REMATCH[1]} -gt 0 ]]; }; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "$name: '$summary'"
    fi
}

mutant inverted_decision 's/comp ? trim & ~trial : trim/comp ? trim : trim \& ~trial/'
mutant no_half 's/half *<= 1'"'"'b1;/half <= 1'"'"'b0;/'
mutant short_settle 's/SETTLE_CYCLES = 2'"'"'d3/SETTLE_CYCLES = 2'"'"'d2/'
mutant extra_strobe 's/strobe <= 1'"'"'b0;/strobe <= strobe;/'
mutant ungated_precharge 's/assign pch = en & precharge;/assign pch = precharge;/'
mutant held_precharge 's/precharge <= 1'"'"'b0;/precharge <= 1'"'"'b1;/'

sweep design none rtl/sar_ctrl.sv
sweep inverted_decision some "$work/inverted_decision.sv"
sweep no_half some "$work/no_half.sv"
sweep short_settle some "$work/short_settle.sv"
sweep extra_strobe some "$work/extra_strobe.sv"
sweep ungated_precharge some "$work/ungated_precharge.sv"
sweep held_precharge some "$work/held_precharge.sv"

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
