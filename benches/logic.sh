#!/usr/bin/env bash
set -euo pipefail

run=${SIGNOFF_DIR:?logic.sh: set SIGNOFF_DIR to the run folder}
cells=${PDK_ROOT:?logic.sh: set PDK_ROOT to the folder that holds sky130A}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$run"

fail() {
  echo "logic.sh: $*" >&2
  exit 1
}

# Runs one command with its output in a log, and shows the end of the log when it fails.
step() {
  local log=$1
  shift
  "$@" > "$log" 2>&1 || {
    tail -n 20 "$log" >&2
    fail "$(basename "$log" .log) failed, see $log"
  }
}

# Lines of a log for the reader; figures are printed by this script alone.
show() {
  grep -v -E '^[A-Za-z_][A-Za-z0-9_.]* = |\$finish called' "$1" || true
}

# SELF-CHECKING BENCH
step "$run/logic_tb_compile.log" iverilog -g2012 -Wall -o "$run/logic_tb.vvp" \
  benches/logic_tb.sv model/skifuse_model.sv model/skifuse_core_model.sv rtl/skifuse_logic.sv
step "$run/logic_tb.log" timeout 120 vvp -n "$run/logic_tb.vvp"

[ "$(grep -c -E '^failures = [0-9]+$' "$run/logic_tb.log")" = 1 ] \
  || fail "the bench printed no single failures line, see $run/logic_tb.log"
failures=$(sed -n -E 's/^failures = ([0-9]+)$/\1/p' "$run/logic_tb.log")
show "$run/logic_tb.log"

# SYNTHESIS
step "$run/synth.log" env NUM_CORES=1 bash flow/run.sh synth "$run/synth"
netlist=$run/synth/skifuse_logic_synth.v
[ -s "$netlist" ] || fail "synthesis left no netlist at $netlist"

# RESET TEST
unknown=0

reset_test() {
  local name=$1 label=$2 count
  shift 2
  step "$run/reset_${name}_compile.log" iverilog -g2012 -Wall -o "$run/reset_$name.vvp" "$@"
  step "$run/reset_$name.log" timeout 120 vvp -n "$run/reset_$name.vvp"
  count=$(sed -n -E 's/^Unknown output bits after reset: ([0-9]+) of .*/\1/p' "$run/reset_$name.log")
  [ -n "$count" ] || fail "the reset test of the $label printed no count, see $run/reset_$name.log"
  show "$run/reset_$name.log" | sed "s/^/Reset test, $label: /"
  unknown=$((unknown + count))
}

reset_test rtl RTL benches/logic_reset_tb.sv rtl/skifuse_logic.sv
reset_test netlist netlist -DFUNCTIONAL -DUNIT_DELAY=#1 benches/logic_reset_tb.sv "$netlist" \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"

# FIGURES
echo "failures = $failures"
echo "reset_unknown_outputs = $unknown"
