#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"

work=${SIGNOFF_DIR:-build/encoder_check}
netlist=build/encoder/lofaz_encoder.v
bench=tests/encoder_tb.sv
rtl=rtl/lofaz_encoder.sv
limit=600

fail() {
  echo "encoder_check: $*" >&2
  exit 1
}

# KIT
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2"
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
[[ -f $cells/sg13g2_stdcell.v ]] || fail "PDK_ROOT ($PDK_ROOT) does not hold ihp-sg13g2: $cells/sg13g2_stdcell.v not found"

# TOOLS AND INPUTS
for tool in iverilog vvp timeout; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done
for file in "$bench" "$rtl"; do
  [[ -f $file ]] || fail "$file not found"
done
[[ -f $netlist ]] || fail "$netlist not found; synthesise it with 'make encoder' first"
[[ $rtl -nt $netlist ]] && fail "$netlist is older than $rtl; synthesise it again"
mkdir -p "$work"

total_failures=0
total_unknown=0
least_vectors=
runs=()

figure() {
  local name=$1 log=$2 line
  line=$(grep -E "^$name = [0-9]+$" "$log" | tail -n 1) || fail "no '$name' line in $log"
  echo "${line##* = }"
}

# Runs the bench on one design and adds its figures to the totals.
run() {
  local label=$1
  shift
  iverilog -g2012 -o "$work/$label.vvp" "$bench" "$@" >"$work/$label.compile.log" 2>&1 \
    || fail "iverilog failed on the $label design, see $work/$label.compile.log"
  timeout "$limit" vvp -n "$work/$label.vvp" >"$work/$label.log" 2>&1 \
    || fail "vvp failed or timed out on the $label design, see $work/$label.log"

  local failures unknown vectors
  failures=$(figure failures "$work/$label.log")
  unknown=$(figure unknown_outputs "$work/$label.log")
  vectors=$(figure vectors "$work/$label.log")
  echo "run $label: $failures failures, $unknown unknown outputs, $vectors vectors"

  total_failures=$((total_failures + failures))
  total_unknown=$((total_unknown + unknown))
  if [[ -z $least_vectors || $vectors -lt $least_vectors ]]; then
    least_vectors=$vectors
  fi
  runs+=("$label")
}

# RTL
run rtl "$rtl"

# GATE LEVEL
# The kit's cell models are compiled without -gspecify, so this run is zero-delay and
# checks function and reset only. Timing belongs to the flow.
iverilog -g2012 -o "$work/cells.vvp" "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" \
    >"$work/cells.compile.log" 2>&1 \
  || fail "Icarus cannot read the kit's cell Verilog ($cells/sg13g2_stdcell.v), see $work/cells.compile.log"
run gate "$netlist" "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v"

# FIGURES
# Vectors is the smallest count of any run, because every run must check them all.
echo "ran: ${runs[*]}"
echo "failures = $total_failures"
echo "unknown_outputs = $total_unknown"
echo "vectors = $least_vectors"
