#!/usr/bin/env bash
set -euo pipefail

flow=$(cd "$(dirname "$0")" && pwd -P)
root=$(dirname "$flow")
export PDK_ROOT=${PDK_ROOT:?run.sh: set PDK_ROOT to the folder that holds sky130A}
flow_home=${FLOW_HOME:?run.sh: set FLOW_HOME to the flow folder of OpenROAD-flow-scripts}

stage=all
if [ "${1:-}" = synth ]; then
  stage=synth
  shift
fi
work=${1:-${SIGNOFF_DIR:-}}
if [ -z "$work" ]; then
  echo "run.sh: give a work folder or set SIGNOFF_DIR" >&2
  exit 2
fi
work=$(realpath -m "$work")
case "$work/" in
  "$(realpath -m "$PDK_ROOT")/"* | "$(realpath -m "$flow_home")/"*)
    echo "run.sh: $work is inside the kit or the flow" >&2; exit 2 ;;
  "$root/build/"*) ;;
  "$root/"*) echo "run.sh: inside the source tree only build/ takes flow runs" >&2; exit 2 ;;
esac
mkdir -p "$work"
results=$work/results/sky130hd/skifuse_logic/base
logs=$work/logs/sky130hd/skifuse_logic/base

orfs_make() {
  (cd "$work" && make -f "$flow_home/Makefile" DESIGN_CONFIG="$flow/config.mk" \
    FLOW_HOME="$flow_home" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-$(nproc)}" "$@")
}

orfs() {
  orfs_make "$@" > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
  }
}

orfs_variable() {
  local value
  value=$(orfs_make -s "print-$1" 2> /dev/null | sed -n "s/^$1: *\(.*[^ ]\) *$/\1/p")
  [ -f "$value" ] || { echo "run.sh: the flow has no file in $1" >&2; exit 1; }
  echo "$value"
}

# FLOW
# Each run starts from an empty design folder, because make does not see a
# changed configuration.
for folder in logs objects reports results; do
  rm -rf "${work:?}/$folder/sky130hd/skifuse_logic"
done
if [ "$stage" = synth ]; then
  orfs synth
  cp "$results/1_2_yosys.v" "$work/skifuse_logic_synth.v"
  exit 0
fi
orfs

# TIMING, AREA AND POWER
# One library a session, because a generated clock mixes the corners' latencies
# when several are loaded. The derates are set again so that the figures do
# not depend on the SDC keeping them.
cat > "$work/corner.tcl" <<'EOF'
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set report $::env(CORNER_REPORT)
report_checks -path_delay max -group_path_count 1 -format end -digits 4 > $report
report_checks -path_delay min -group_path_count 1 -format end -digits 4 >> $report
tee -file $report -append -quiet report_design_area

# Power assumes the clock running at 20 MHz and every input toggling once in
# ten cycles, which is OpenSTA's default made explicit.
set_power_activity -input -activity 0.1
report_power -digits 4 >> $report

report_checks -path_delay min_max -group_path_count 3 -fields {slew cap fanout} -digits 3
check_setup -verbose
EOF
slow=$(orfs_variable SLOW_LIB_FILES)
fast=$(orfs_variable FAST_LIB_FILES)
typical=$(orfs_variable LIB_FILES)
for corner in "slow:$slow" "fast:$fast" "typical:$typical"; do
  name=${corner%%:*}
  CORNER_LIBERTY=${corner#*:} RESULTS=$results \
    SDC=$flow/constraint.sdc CORNER_REPORT=$work/corner_$name.rpt \
    openroad -no_init -exit "$work/corner.tcl" > "$work/corner_$name.log" 2>&1 || {
    tail -n 20 "$work/corner_$name.log" >&2
    echo "run.sh: timing at the $name corner failed" >&2
    exit 1
  }
done

python3 "$flow/read_reports.py" --route "$logs/5_2_route.json" \
  --slow "$work/corner_slow.rpt" --fast "$work/corner_fast.rpt" --typical "$work/corner_typical.rpt"

# PORT CELLS
# The access, wake and boot benches drive the core through benches/port_drivers.sp, which
# must hold the cells that this run puts on the core outputs.
python3 "$flow/port_drivers.py" write "$results/6_final.v" "$work/port_drivers.sp"
python3 "$flow/port_drivers.py" compare "$results/6_final.v" "$root/benches/port_drivers.sp"
