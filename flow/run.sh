#!/bin/bash
set -euo pipefail

: "${SIGNOFF_DIR:?names the run folder}"
flow=$PWD/flow
mkdir -p "$SIGNOFF_DIR"
work=$(realpath "$SIGNOFF_DIR")
results=$work/results/sky130hd/np_ctrl/base
reports=$work/reports/sky130hd/np_ctrl/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Yosys's abc hangs where TMPDIR is long and TERM is dumb, so give it a short one.
TMPDIR=$(mktemp -d /tmp/np_flow.XXXXXX)
export TMPDIR
trap 'rm -rf "$TMPDIR"' EXIT

# tool state
export KLAYOUT_HOME=$work/klayout XDG_STATE_HOME=$work/state

# FLOW
orfs=(make -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" DESIGN_CONFIG="$flow/config.mk"
  WORK_HOME="$work" NUM_CORES=1)
cd "$work"
"${orfs[@]}" finish > flow.log 2>&1 || { tail -n 30 flow.log >&2; fail "ORFS failed, see $work/flow.log"; }
for file in "$results/6_final.odb" "$results/6_final.spef" "$work/logs/sky130hd/np_ctrl/base/6_report.log"; do
  [[ -s $file ]] || fail "missing $file"
done

# REPORTS
rm -f "$reports/np_figures.txt" "$reports/np_final_drc.rpt"
"${orfs[@]}" run RUN_SCRIPT="$flow/report.tcl" > report.log 2>&1 || fail "report step failed, see $work/report.log"
[[ -f $reports/np_final_drc.rpt ]] || fail "no DRC report"

number='-?[0-9]+(\.[0-9]+)?'
for name in violations slack_slow_ns slack_fast_ns leakage_ua switching_ua; do
  grep -E "^$name = $number\$" "$reports/np_figures.txt" || fail "no figure $name"
done
grep '^layout: ' "$reports/np_figures.txt"
