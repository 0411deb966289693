#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
config=${1:-$root/flow/config.mk}

if [[ -n ${SIGNOFF_DIR:-} ]]; then
    work=$SIGNOFF_DIR/orfs
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi
mkdir -p "$work"

fail() {
    echo "flow: $1" >&2
    [[ -f $work/flow.log ]] && tail -n 30 "$work/flow.log" >&2
    exit 1
}

[[ -f $config ]] || fail "missing $config"
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold the flow"
[[ -n ${PDK_ROOT:-} && -d $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib ]] || fail "no sky130_fd_sc_hd Liberty under PDK_ROOT"
for tool in make yosys openroad python3; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done

# a long TMPDIR hangs abc inside yosys when TERM is unset
export TMPDIR=/tmp

timeout 1800 make -C "$FLOW_HOME" DESIGN_CONFIG="$(realpath "$config")" WORK_HOME="$work" \
    NUM_CORES=2 finish > "$work/flow.log" 2>&1 || fail "flow failed"

design=sky130hd/sar_ctrl/base
python3 "$root/flow/figures.py" "$work/logs/$design" "$work/reports/$design" || fail "no figures"
