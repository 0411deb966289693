#!/usr/bin/env bash
set -euo pipefail

source_file=${1:-rtl/sar_ctrl.sv}
draws=${2:-}
[[ -z $draws || $draws =~ ^[1-9][0-9]*$ ]] || { echo "sar: draws must be a positive count" >&2; exit 1; }
testbench=benches/sar_tb.sv

if [[ -n ${SIGNOFF_DIR:-} ]]; then
    work=$SIGNOFF_DIR
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

fail() {
    echo "sar: $1" >&2
    [[ -f $work/sar.log ]] && tail -n 20 "$work/sar.log" >&2
    exit 1
}

models=(model/*.sv)
for file in "$source_file" "$testbench" model/antsubrx.sv; do
    [[ -f $file ]] || fail "missing $file"
done
command -v iverilog > /dev/null || fail "iverilog not found"
command -v vvp > /dev/null || fail "vvp not found"

iverilog -g2012 -s sar_tb -o "$work/sar.vvp" "$testbench" "${models[@]}" "$source_file" \
    > "$work/sar.log" 2>&1 || fail "compile failed"
timeout 600 vvp -n "$work/sar.vvp" ${draws:++draws=$draws} >> "$work/sar.log" 2>&1 || fail "simulation failed"

# exactly one count line of each, printed at the end of the testbench
lines=()
for figure in draws cases failures; do
    line=$(grep -E "^$figure = [0-9]+\$" "$work/sar.log" || true)
    [[ $(grep -c . <<< "$line") -eq 1 ]] || fail "no single $figure line"
    lines+=("$line")
done
count=${lines[2]#failures = }
if (( count > 0 )); then
    awk 'NR <= 20 && !/^(draws|cases|failures) = /' "$work/sar.log" >&2
fi
printf '%s\n' "${lines[@]}"
