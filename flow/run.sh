#!/usr/bin/env bash
# Usage: flow/run.sh BUILD_FOLDER
set -euo pipefail

if [[ $# -ne 1 ]]; then
  echo "usage: flow/run.sh BUILD_FOLDER" >&2
  exit 2
fi

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
out=$(realpath -m "$1")
case "$out" in
  "$here"|"$here"/*|"$FLOW_HOME"|"$FLOW_HOME"/*)
    echo "run.sh: $out lies inside flow/ or \$FLOW_HOME" >&2
    exit 2 ;;
esac
rm -rf "$out"
mkdir -p "$out"

# FLOW
# make test runs under make, whose flags and job server would otherwise reach the flow's own make
unset MAKEFLAGS MFLAGS MAKELEVEL
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$out" finish \
  > "$out/flow.log" 2>&1 || { tail -n 40 "$out/flow.log" >&2; echo "run.sh: the flow failed, see $out/flow.log" >&2; exit 1; }

# SIGN-OFF TIMING
results="$out/results/sky130hd/amp_trim/base"
lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
declare -A liberty=([slow]=sky130_fd_sc_hd__ss_100C_1v60.lib [fast]=sky130_fd_sc_hd__ff_n40C_1v95.lib)

for corner in slow fast; do
  cat > "$out/sta_$corner.tcl" <<TCL
read_liberty $lib/${liberty[$corner]}
read_verilog $results/6_final.v
link_design amp_trim
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $here/constraint.sdc
report_checks -path_delay max -fields {slew cap fanout} -digits 4 > $out/timing_$corner.rpt
report_checks -path_delay min -fields {slew cap fanout} -digits 4 >> $out/timing_$corner.rpt
set report [open $out/slack_$corner.rpt w]
puts \$report "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts \$report "hold_slack_ns = [format %.4f [worst_slack -min]]"
close \$report
exit
TCL
  sta -no_init -no_splash -exit "$out/sta_$corner.tcl" > "$out/sta_$corner.log" 2>&1 \
    || { tail -n 20 "$out/sta_$corner.log" >&2; echo "run.sh: sta failed at $corner, see $out/sta_$corner.log" >&2; exit 1; }
done
