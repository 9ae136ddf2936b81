#!/usr/bin/env bash
# Controller through the stock ORFS flow, then the slack and DRC readout of the routed block
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run_dir=${1:-build/flow}
mkdir -p "$run_dir"
run_dir=$(cd "$run_dir" && pwd)

# abc can hang under a long TMPDIR or without TERM
export TMPDIR=/tmp TERM=${TERM:-dumb}

# The block gains little past two threads, and the benches share the machine.
cores=$(nproc)
(( cores > 2 )) && cores=2

flow_home=${FLOW_HOME:-/opt/orfs/flow}
test -f "$flow_home/Makefile" || { echo "run.sh: no OpenROAD-flow-scripts in $flow_home"; exit 1; }
orfs=(make --no-print-directory -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$run_dir/work" NUM_CORES="$cores")

# flow, from scratch since make would keep steps that a changed SDC or config.mk invalidates
rm -rf "$run_dir/work"
"${orfs[@]}" finish > "$run_dir/flow.log" 2>&1 || { tail -40 "$run_dir/flow.log"; exit 1; }

# readout
cat > "$run_dir/readout.tcl" <<'TCL'
# the committed SDC on the routed block and its extracted parasitics
source $::env(SCRIPTS_DIR)/load.tcl
source $::env(PLATFORM_TCL)
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set out [open $::env(READOUT) w]
foreach corner {slow fast} {
  puts $out "setup $corner [sta::worst_slack_scene [sta::find_scene $corner] max] s"
  puts $out "hold $corner [sta::worst_slack_scene [sta::find_scene $corner] min] s"
}

# The router leaves its last markers in the DRC category. A missing category writes no
# count at all, so the bench fails. check_drc is a second, stricter look, printed as a comment.
set block [ord::get_db_block]
set markers [$block findMarkerCategory DRC]
if { $markers ne "NULL" } {
  puts $out "route_violations [$markers getMarkerCount]"
}
drt::check_drc -output_file $::env(READOUT).drc -marker_name CHECK
puts $out "drc_check [[$block findMarkerCategory CHECK] getMarkerCount]"
close $out
TCL
READOUT="$run_dir/readout.txt" "${orfs[@]}" run RUN_SCRIPT="$run_dir/readout.tcl" RUN_LOG_NAME_STEM=7_readout \
  > "$run_dir/readout.log" 2>&1 || { tail -40 "$run_dir/readout.log"; exit 1; }
cat "$run_dir/readout.txt"
