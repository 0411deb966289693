#!/usr/bin/env bash
set -euo pipefail

source_file=${1:-rtl/sar_ctrl.sv}
testbench=tests/sar/sar_reset_tb.sv

if [[ -n ${SIGNOFF_DIR:-} ]]; then
    work=$SIGNOFF_DIR
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

fail() {
    echo "sar_reset: $1" >&2
    [[ -f $work/sar_reset.log ]] && tail -n 20 "$work/sar_reset.log" >&2
    exit 1
}

for file in "$source_file" "$testbench"; do
    [[ -f $file ]] || fail "missing $file"
done
command -v iverilog > /dev/null || fail "iverilog not found"
command -v vvp > /dev/null || fail "vvp not found"

iverilog -g2012 -o "$work/sar_reset.vvp" "$testbench" "$source_file" \
    > "$work/sar_reset.log" 2>&1 || fail "compile failed"
timeout 60 vvp -n "$work/sar_reset.vvp" >> "$work/sar_reset.log" 2>&1 || fail "simulation failed"

# exactly one count line, printed at the end of the testbench
result=$(grep -E '^unknown_outputs = [0-9]+$' "$work/sar_reset.log" || true)
[[ $(grep -c . <<< "$result") -eq 1 ]] || fail "no single unknown_outputs line"
echo "$result"
