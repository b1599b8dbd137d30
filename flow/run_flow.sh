#!/usr/bin/env bash
# Usage: flow/run_flow.sh OUT_DIR
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:?usage: run_flow.sh OUT_DIR}
mkdir -p "$out"
out=$(cd "$out" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/ihp-sg13g2

# STOCK FLOW
# ORFS keeps any result that is newer than its inputs, so every run starts
# empty, and a calling make's flags and variables are kept away from it.
rm -rf "$out/orfs"
unset MAKEFLAGS MFLAGS MAKELEVEL
make -C "$flow_home" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out/orfs" NUM_CORES=2 \
  > "$out/flow.log" 2>&1 || { tail -30 "$out/flow.log" >&2; exit 1; }

# TIMING AND POWER
export FLOW_RESULTS=$out/orfs/results/ihp-sg13g2/test_logic/base
export FLOW_SDC=$root/flow/constraint.sdc
run_sta() {
  FLOW_LIB=$platform/lib/$2 openroad -no_init -threads 1 -exit "$root/flow/$1.tcl" > "$out/$3" 2>&1 \
    || { tail -20 "$out/$3" >&2; exit 1; }
}
run_sta timing sg13g2_stdcell_slow_1p08V_125C.lib timing_slow.rpt
run_sta timing sg13g2_stdcell_fast_1p32V_m40C.lib timing_fast.rpt
run_sta power sg13g2_stdcell_typ_1p20V_25C.lib power_typ.rpt
run_sta normal_power sg13g2_stdcell_typ_1p20V_25C.lib power_normal_typ.rpt

# FIGURES
cd "$root"
python3 -m dash_thermo.flow_report "$out"
