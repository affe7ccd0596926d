#!/usr/bin/env bash
# Icarus bench of the control logic ctrl, on the RTL and on its gate netlist (kit cell models).
# Usage: tb/run_ctrl.sh [RTL_FOLDER]     (or CTRL_RTL=folder; default rtl/ of this repository)
# Builds in a temporary folder, or in $SIGNOFF_DIR/ctrl_tb when SIGNOFF_DIR is set.
# Prints once, summed over both runs:
#   failures = N
#   unknowns = N
# and exits non-zero if a tool fails or a run does not print its two lines exactly once.
set -euo pipefail
trap 'echo "run_ctrl: failed (exit $?): $BASH_COMMAND" >&2' ERR

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
rtl=$(cd "${1:-${CTRL_RTL:-$root/rtl}}" && pwd)
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2
cells_v=$kit/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
tb=$root/tb/ruspeak_ctrl_tb.sv

for f in "$rtl/ruspeak_ctrl.sv" "$tb" "$cells_v" "$root/flow/synth_ctrl.tcl"; do
    [[ -f $f ]] || { echo "run_ctrl: missing $f" >&2; exit 2; }
done
for t in iverilog vvp yosys; do
    command -v "$t" >/dev/null || { echo "run_ctrl: $t not on PATH" >&2; exit 2; }
done

if [[ -n ${SIGNOFF_DIR:-} ]]; then
    work=$SIGNOFF_DIR/ctrl_tb
    rm -rf "$work"
    mkdir -p "$work"
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

# Icarus 13 cannot time "ifnone" edge paths in the kit's specify blocks and says "sorry" for
# each; the bench uses no timing, so those lines are dropped and anything else is shown.
compile() {  # out.vvp log files...
    local out=$1 log=$2
    shift 2
    if ! iverilog -g2012 -o "$out" "$@" >"$log" 2>&1; then
        cat "$log" >&2
        echo "run_ctrl: iverilog failed" >&2
        exit 3
    fi
    grep -v 'sorry: ifnone with an edge-sensitive path is not supported' "$log" >&2 || true
}

# figure NAME LOG: the value of the one line "NAME = N" in LOG
figure() {
    local n
    n=$(grep -cE "^$1 = [0-9]+$" "$2" || true)
    if [[ $n != 1 ]]; then
        echo "run_ctrl: $2 has $n lines '$1 = N', expected 1" >&2
        exit 4
    fi
    sed -nE "s/^$1 = ([0-9]+)$/\1/p" "$2"
}

echo "run_ctrl: $(iverilog -V 2>/dev/null | head -n 1)" >&2

# 1. RTL
compile "$work/rtl.vvp" "$work/rtl.iverilog.log" "$tb" "$rtl/ruspeak_ctrl.sv"
vvp -n "$work/rtl.vvp" >"$work/rtl.log"

# 2. gates: synthesise this RTL onto the kit's cells, then simulate with the kit's cell models
CTRL_RTL=$rtl CTRL_OUT=$work/gates yosys -q -l "$work/yosys.log" -c "$root/flow/synth_ctrl.tcl" >&2
{ echo '`timescale 1ns / 1ps'; cat "$work/gates.v"; } >"$work/gates_ts.v"
compile "$work/gates.vvp" "$work/gates.iverilog.log" "$tb" "$work/gates_ts.v" -l "$cells_v"
vvp -n "$work/gates.vvp" >"$work/gates.log"

f_rtl=$(figure failures "$work/rtl.log")
u_rtl=$(figure unknowns "$work/rtl.log")
f_gat=$(figure failures "$work/gates.log")
u_gat=$(figure unknowns "$work/gates.log")
echo "run_ctrl: rtl failures $f_rtl unknowns $u_rtl; gates failures $f_gat unknowns $u_gat" >&2
echo "failures = $((f_rtl + f_gat))"
echo "unknowns = $((u_rtl + u_gat))"
