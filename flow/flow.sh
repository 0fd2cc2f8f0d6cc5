#!/usr/bin/env bash
# flow bench: ORFS on katydid_ctrl, figures from its reports, doc/notes/flow.md
# usage: flow/flow.sh [figures]
set -u -o pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
WORK=$ROOT/build/flow
REP=$WORK/reports/sky130hd/katydid/base
RES=$WORK/results/sky130hd/katydid/base
LOGS=$WORK/logs/sky130hd/katydid/base
LOG=$WORK/flow.log
TT_LIB=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# kit cell models, FUNCTIONAL, no clock skew
SC_HD_V=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
LOCK=$WORK/lock
# two threads, shared cores
NUM_CORES=${NUM_CORES:-2}

die() { echo "flow: $*"; exit 1; }

run_flow() {
  for t in make openroad yosys klayout iverilog vvp; do
    command -v $t > /dev/null || die "$t not found"
  done
  [ -f "$FLOW_HOME/Makefile" ] || die "no OpenROAD-flow-scripts at $FLOW_HOME"
  [ -f "$TT_LIB" ] || die "no typical library at $TT_LIB (PDK_ROOT)"
  [ -f "$SC_HD_V/sky130_fd_sc_hd.v" ] && [ -f "$SC_HD_V/primitives.v" ] || die "no cell models under $SC_HD_V (PDK_ROOT)"
  rm -rf "$WORK"
  mkdir -p "$WORK"
  local t0=$(date +%s)
  # orfs to the routed gds, klayout drc
  make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" KATYDID_ROOT="$ROOT" \
    NUM_CORES=$NUM_CORES finish drc > "$LOG" 2>&1 \
    || { tail -5 "$LOG" | sed 's/^/  /'; die "the ORFS run failed ($LOG)"; }
  # lock activity, routed netlist
  mkdir -p "$LOCK"
  iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.01 -s ctrl_lock_tb -o "$LOCK/ctrl_lock_gl.vvp" \
    "$ROOT/tb/ctrl_lock_tb.sv" "$ROOT/tb/pll_model.sv" "$ROOT/tb/iq_monitor_beh.sv" "$RES/6_final.v" \
    "$SC_HD_V/primitives.v" "$SC_HD_V/sky130_fd_sc_hd.v" > "$LOCK/compile.log" 2>&1 \
    || { tail -5 "$LOCK/compile.log" | sed 's/^/  /'; die "the routed netlist did not compile in the lock bench"; }
  (cd "$LOCK" && vvp -n ctrl_lock_gl.vvp +vcd="$LOCK/lock.vcd" > ctrl_lock_gl.log 2>&1) \
    || die "the lock bench on the routed netlist stopped ($LOCK/ctrl_lock_gl.log)"
  grep -qx 'failures = 0' "$LOCK/ctrl_lock_gl.log" \
    || { grep -v '^VCD' "$LOCK/ctrl_lock_gl.log" | sed 's/^/  /'; die "the lock bench failed on the routed netlist"; }
  grep -v -e '^VCD' -e 'finish called' -e '^failures' "$LOCK/ctrl_lock_gl.log" | sed 's/^/flow: routed netlist: /'
  # power in lock, typical library, iqclk still
  openroad -no_init -exit -threads 1 /dev/stdin >> "$LOG" 2>&1 <<EOF || die "the typical-library power run failed ($LOG)"
read_lef $FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
read_lef $FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef
read_liberty $TT_LIB
read_db $RES/6_final.odb
read_sdc $ROOT/flow/katydid.sdc
create_clock -name FDIV -period 10.0 [get_ports fdiv]
create_clock -name FDIV_DLY -period 10.0 -waveform {1.5 6.5} [get_ports fdiv_dly]
delete_clock [get_clocks IQCLK]
set_propagated_clock [all_clocks]
read_spef $RES/6_final.spef
read_vcd -scope ctrl_lock_tb/dut $LOCK/lock.vcd
report_activity_annotation > $REP/6_power_tt_activity.rpt
report_power > $REP/6_power_tt.rpt
EOF
  times > "$WORK/times.txt"
  echo "flow: wall $(( $(date +%s) - t0 )) s; core, user and system (children): $(tail -1 "$WORK/times.txt")"
}

# one metric of 6_report.json
metric() {
  python3 -c 'import json, sys
d = json.load(open(sys.argv[1]))
v = d.get(sys.argv[2])
if not isinstance(v, (int, float)): sys.exit(1)
print(f"{v:.4f}")' "$LOGS/6_report.json" "$1"
}

# worst path of a report section
path_of() {
  awk -v s="finish report_checks -path_delay $1" '
    index($0, s) { f = 1; next }
    f && /^=====/ && n > 0 { exit }
    f && /^Startpoint:/ { sp = $2 }
    f && /^Endpoint:/ { ep = $2 }
    f && / slack \(/ { n++; if (n == 1 || $1 < w) { w = $1; p = sp " -> " ep " (" $1 " ns)" } }
    END { if (n > 0) print p }' "$REP/6_finish.rpt"
}

figures() {
  local f
  for f in "$REP/6_finish.rpt" "$REP/6_drc.lyrdb" "$REP/6_drc_count.rpt" "$REP/6_power_tt.rpt" \
           "$LOGS/6_report.json" "$RES/6_final.gds"; do
    [ -s "$f" ] || die "missing $f"
  done

  # slack, both corners, routed
  local su ho rs
  su=$(metric finish__timing__setup__ws) || die "no finish__timing__setup__ws in 6_report.json"
  ho=$(metric finish__timing__hold__ws)  || die "no finish__timing__hold__ws in 6_report.json"
  # cross-check in 6_finish.rpt
  rs=$(awk '$1 == "worst" && $2 == "slack" && $3 == "max" { print $4; n++ } END { if (n != 1) exit 1 }' \
    "$REP/6_finish.rpt") || die "no single 'worst slack max' line in 6_finish.rpt"
  [[ $rs =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || die "unparsed 'worst slack max $rs' in 6_finish.rpt"
  awk -v a="$su" -v b="$rs" 'BEGIN { d = a - b; exit !(d < 0.006 && d > -0.006) }' \
    || die "setup slack $su in 6_report.json, $rs in 6_finish.rpt"
  local k v p
  for k in max:$su min:$ho; do
    v=${k#*:}
    if [[ $v == -* ]]; then
      p=$(path_of ${k%%:*})
      [ -n "$p" ] || die "negative ${k%%:*} slack $v ns and no path read from 6_finish.rpt"
      echo "worst ${k%%:*} path (negative slack): $p"
    fi
  done

  # drc markers, count against lyrdb items
  local drc items
  drc=$(tr -d ' \n' < "$REP/6_drc_count.rpt")
  [[ $drc =~ ^[0-9]+$ ]] || die "unparsed 6_drc_count.rpt: '$drc'"
  grep -q '</report-database>' "$REP/6_drc.lyrdb" || die "6_drc.lyrdb is cut short"
  items=$(grep -c '<item>' "$REP/6_drc.lyrdb")
  [ "$items" = "$drc" ] || die "6_drc_count.rpt says $drc, 6_drc.lyrdb holds $items items"

  # total power, every pin annotated
  [ -s "$REP/6_power_tt_activity.rpt" ] || die "missing $REP/6_power_tt_activity.rpt"
  local nv nu
  nv=$(awk '$1 == "vcd" { print $2 }' "$REP/6_power_tt_activity.rpt")
  nu=$(awk '$1 == "unannotated" { print $2 }' "$REP/6_power_tt_activity.rpt")
  [[ $nv =~ ^[0-9]+$ && $nu =~ ^[0-9]+$ ]] || die "unparsed 6_power_tt_activity.rpt"
  [ "$nv" -gt 0 ] && [ "$nu" = 0 ] || die "the lock's VCD annotates $nv pins and leaves $nu unannotated"
  echo "power: typical library, in lock, the lock bench's VCD on the routed netlist, $nv pins annotated"

  local pw
  pw=$(awk '$1 == "Total" && NF >= 5 { print $5; n++ } END { if (n != 1) exit 1 }' "$REP/6_power_tt.rpt") \
    || die "no single Total row in 6_power_tt.rpt"
  [[ $pw =~ ^[0-9.]+([eE][-+]?[0-9]+)?$ ]] || die "unparsed total power '$pw' in 6_power_tt.rpt"
  pw=$(awk -v w="$pw" 'BEGIN { printf "%.4f", w * 1000 }')

  echo "setup_slack_ns = $su"
  echo "hold_slack_ns = $ho"
  echo "drc_errors = $drc"
  echo "power_mw = $pw"
}

case "${1:-all}" in
  all)     run_flow; figures ;;
  figures) figures ;;
  *)       die "usage: flow/flow.sh [figures]" ;;
esac
