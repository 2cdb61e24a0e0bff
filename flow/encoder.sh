#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"

fail() {
  echo "encoder_flow: $*" >&2
  exit 1
}

# KIT AND TOOLS
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2"
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  [[ -f $liberty/sg13g2_stdcell_$corner.lib ]] || fail "no $liberty/sg13g2_stdcell_$corner.lib"
done
[[ -n ${FLOW_HOME:-} ]] || fail "FLOW_HOME is not set; point it at the flow folder of OpenROAD-flow-scripts"
[[ -f $FLOW_HOME/Makefile && -d $FLOW_HOME/platforms/ihp-sg13g2 ]] \
  || fail "FLOW_HOME ($FLOW_HOME) holds no Makefile with the ihp-sg13g2 platform"
for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done

# WORK FOLDER
# A stale run would let make skip steps whose settings changed, so every run starts empty.
out=${SIGNOFF_DIR:-build/encoder_flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
work=$out/orfs
rm -rf "$work"
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
logs=$work/logs/ihp-sg13g2/lofaz_encoder/base

# PLACE AND ROUTE
# Yosys and abc hang with a long TMPDIR.
echo "encoder_flow: running the flow to detailed route, log in $out/flow.log"
TMPDIR=/tmp "${orfs[@]}" route >"$out/flow.log" 2>&1 \
  || fail "the flow stopped, see the end of $out/flow.log and the logs in $logs"

# TIMING AFTER ROUTE
# One session times both corners on the routed design, with OpenRCX parasitics.
"${orfs[@]}" run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=6_timing \
    >"$out/timing.log" 2>&1 \
  || fail "the timing session failed, see $out/timing.log"
# The run target pipes OpenROAD through tee, so its errors are looked for in the log.
grep -E '^(\[ERROR|Error)' "$out/timing.log" >&2 && fail "the timing session reported errors, see $out/timing.log"

# FIGURES
python3 flow/figures.py "$out/timing.log" "$logs/5_2_route.json"
