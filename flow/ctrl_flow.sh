#!/usr/bin/env bash
# flow/ctrl_flow.sh: ctrl (rtl/ruspeak_ctrl.sv) through the kit's stock OpenROAD flow (ORFS, platform
# ihp-sg13g2, config flow/ctrl_config.mk, constraints flow/ctrl.sdc), then OpenSTA on the routed
# netlist and its RCX parasitics, one corner a session (slow, fast), with the SDC's 5 % derate.
# Prints exactly:
#   violations = N      detailed-route DRC + antenna + KLayout DRC (chip-level density rules excepted)
#   slack_slow_ns = X   worst of setup and hold at the slow corner
#   slack_fast_ns = X   worst of setup and hold at the fast corner
# Works in $SIGNOFF_DIR when set, else in a fresh mktemp -d; writes nothing into $FLOW_HOME or the
# repository. Any failed step, missing report or unparsed line: a message and exit 1, no figure.
set -euo pipefail

die() { echo "ctrl_flow: $*" >&2; exit 1; }

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[[ -f $FLOW_HOME/Makefile ]] || die "no ORFS Makefile in FLOW_HOME=$FLOW_HOME"
KIT_LIB=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
declare -A LIB=([slow]=$KIT_LIB/sg13g2_stdcell_slow_1p08V_125C.lib
                [fast]=$KIT_LIB/sg13g2_stdcell_fast_1p32V_m40C.lib)
for c in slow fast; do [[ -f ${LIB[$c]} ]] || die "missing Liberty ${LIB[$c]}"; done

WORK=${SIGNOFF_DIR:-$(mktemp -d)}
mkdir -p "$WORK"
WORK=$(cd "$WORK" && pwd)
ORFS=$WORK/orfs
rm -rf "$ORFS"

# 1. The stock flow: synthesis to routed, filled and reported design, then the platform's DRC deck.
# Started from a make (make ctrl-flow), it must not inherit that make's flags and variables.
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/ctrl_config.mk" FLOW_HOME="$FLOW_HOME" \
  WORK_HOME="$ORFS" finish drc >"$WORK/flow.log" 2>&1 \
  || { tail -n 30 "$WORK/flow.log" >&2; die "ORFS failed; log $WORK/flow.log"; }

RES=$ORFS/results/ihp-sg13g2/ruspeak_ctrl/base
REP=$ORFS/reports/ihp-sg13g2/ruspeak_ctrl/base
LOG=$ORFS/logs/ihp-sg13g2/ruspeak_ctrl/base
for f in "$RES/6_final.v" "$RES/6_final.spef" "$RES/6_final.odb" "$LOG/5_2_route.json" \
         "$LOG/6_report.log" "$REP/6_drc.lyrdb"; do
  [[ -s $f ]] || die "missing or empty $f"
done
for c in slow fast; do
  grep -qF "read_liberty -corner $c ${LIB[$c]}" "$LOG/6_report.log" \
    || die "the flow did not read ${LIB[$c]} for corner $c"
done

# 2. Violations. JSON metric of the route step: an integer (the last, when the key repeats after
# antenna repair), or fail.
metric() {
  local v
  v=$(sed -nE "s/^[[:space:]]*\"$1\":[[:space:]]*([0-9]+),?$/\1/p" "$LOG/5_2_route.json" | tail -n 1)
  [[ $v =~ ^[0-9]+$ ]] || die "no integer $1 in $LOG/5_2_route.json"
  echo "$v"
}
drt=$(metric detailedroute__route__drc_errors)
ant=$(metric detailedroute__antenna__violating__nets)
# KLayout items by rule. Global density and 800 um window coverage are judged on the filled chip,
# not on a 95 um block: those rules are counted apart and printed on stderr.
CHIP_RULES="^'(AFil\.g/g1|AFil\.g2/g3|GFil\.g|M[1-5]\.j/k|M[1-5]Fil\.h/k|TM[12]\.c/d)'$"
items=$(grep -o "<category>'[^<]*'</category>" "$REP/6_drc.lyrdb" | sed -E 's/<\/?category>//g' || true)
nitem=$(grep -c '<item>' "$REP/6_drc.lyrdb" || true)
ncat=$(printf '%s' "$items" | grep -c . || true)
[[ $nitem == "$ncat" ]] || die "KLayout report: $nitem items but $ncat rule names"
chip=$(printf '%s' "$items" | grep -cE "$CHIP_RULES" || true)
klay=$((ncat - chip))
violations=$((drt + ant + klay))

# 3. Slack: OpenSTA, one corner a session, on the routed netlist and its RCX parasitics.
for c in slow fast; do
  cat >"$WORK/sta_$c.tcl" <<EOF
read_liberty ${LIB[$c]}
read_verilog $RES/6_final.v
link_design ruspeak_ctrl
read_sdc $ROOT/flow/ctrl.sdc
read_spef $RES/6_final.spef
report_checks -path_delay min_max -digits 4 -fields {slew cap}
set n 0
foreach p [concat [get_ports -quiet pd] [get_ports -quiet trim*]] {
  foreach q [all_outputs] {
    if {[llength [find_timing_paths -from \$p -to \$q -path_delay max]]} { incr n }
  }
}
set ends [llength [find_timing_paths -path_delay max -group_path_count 1000 -endpoint_path_count 1]]
puts [format "ctrl_sta: setup %.4f hold %.4f pairs %d endpoints %d" \
  [worst_slack -max] [worst_slack -min] \$n \$ends]
exit
EOF
  sta -no_splash -exit "$WORK/sta_$c.tcl" >"$WORK/sta_$c.log" 2>&1 || die "sta failed at $c; log $WORK/sta_$c.log"
  ! grep -qE '^(Error|\[ERROR)' "$WORK/sta_$c.log" || die "sta errors at $c; log $WORK/sta_$c.log"
  line=$(grep '^ctrl_sta:' "$WORK/sta_$c.log" || true)
  re='^ctrl_sta: setup (-?[0-9]+\.[0-9]+) hold (-?[0-9]+\.[0-9]+) pairs ([0-9]+) endpoints ([0-9]+)$'
  [[ $line =~ $re ]] || die "unparsed sta line at $c: '$line'"
  setup=${BASH_REMATCH[1]} hold=${BASH_REMATCH[2]} pairs=${BASH_REMATCH[3]} ends=${BASH_REMATCH[4]}
  # Every output must be timed, or the slack is vacuous (review R10).
  [[ $ends == 4 ]] || die "$ends of 4 outputs timed at $c"
  worst=$(awk -v s="$setup" -v h="$hold" 'BEGIN { printf "%.4f", (s < h ? s : h) }')
  declare "slack_$c=$worst"
  echo "ctrl_flow: $c: setup $setup ns, hold $hold ns, $pairs input-output pairs and $ends endpoints timed" >&2
done

echo "ctrl_flow: route DRC $drt, antenna nets $ant, KLayout $klay (chip-level density rules apart: $chip)" >&2
echo "violations = $violations"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
