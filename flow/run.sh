#!/usr/bin/env bash
# Stock OpenROAD flow on the control logic
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/flow
cores=${FLOW_CORES:-2}
mode=${1:-route}
case $mode in
  route|constraints) ;;
  *) echo "usage: run.sh [route|constraints]" >&2; exit 2 ;;
esac
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work/timing"
export TMPDIR=/tmp

# Take the sources from the RTL list of the project's Makefile
rtl=$(make -s --no-print-directory -C "$root" --eval 'flow-sources: ; @echo $(RTL)' flow-sources)
sources=""
for file in $rtl; do sources="$sources $root/$file"; done
echo "flow: sources$sources"

start=$(date +%s)
orfs=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" FLOW_RTL="${sources# }" FLOW_SDC="$root/flow/constraint.sdc"
      FLOW_DIR="$root/flow" NUM_CORES="$cores")
results=$work/results/asap7/ocafracmult_ctrl/base

# Read the library lists of the platform
libraries() {
  "${orfs[@]}" --eval "flow-libraries: ; @echo \$($1)" flow-libraries
}
slow=$(libraries WC_NLDM_LIB_FILES)
fast=$(libraries BC_NLDM_LIB_FILES)
typical=$(libraries TC_NLDM_LIB_FILES)

# Check the constraints on the synthesised logic alone, at both timing corners
if [ "$mode" = constraints ]; then
  echo "flow: synthesising in $work"
  "${orfs[@]}" synth > "$work/flow.log" 2>&1 || {
    tail -30 "$work/flow.log"
    echo "flow: synthesis failed, see $work/flow.log" >&2
    exit 1
  }
  for corner in slow fast; do
    echo "flow: constraint check at the $corner corner"
    FLOW_ODB=$results/1_synth.odb FLOW_SDC=$root/flow/constraint.sdc FLOW_LIBS=${!corner} \
      FLOW_REPORT=$work/timing/$corner.rpt \
      openroad -no_init -no_splash -threads 1 -exit "$root/flow/constraints.tcl" \
      > "$work/timing/$corner.log" 2>&1 || {
        tail -20 "$work/timing/$corner.log"
        echo "flow: constraint check at the $corner corner failed" >&2
        exit 1
      }
  done
  echo "flow: done in $(( $(date +%s) - start )) s"
  python3 "$root/flow/report.py" --constraints "$work"
  exit
fi

# Synthesise, place, build the tree and route
echo "flow: running the stock flow up to routing in $work"
"${orfs[@]}" route > "$work/flow.log" 2>&1 || {
  tail -30 "$work/flow.log"
  echo "flow: the stock flow failed, see $work/flow.log" >&2
  exit 1
}
echo "flow: routed in $(( $(date +%s) - start )) s"

rules=$("${orfs[@]}" --eval 'flow-rules: ; @echo $(RCX_RULES)' flow-rules)

# Time the routed design one corner at a time, then estimate its power at typical
for corner in slow fast typical; do
  echo "flow: timing at the $corner corner"
  FLOW_ODB=$results/5_route.odb FLOW_SDC=$root/flow/constraint.sdc FLOW_RULES=$rules \
    FLOW_CORNER=$corner FLOW_LIBS=${!corner} FLOW_REPORT=$work/timing/$corner.rpt \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" \
    > "$work/timing/$corner.log" 2>&1 || {
      tail -20 "$work/timing/$corner.log"
      echo "flow: timing at the $corner corner failed" >&2
      exit 1
    }
done
echo "flow: done in $(( $(date +%s) - start )) s"

# Print the figures
python3 "$root/flow/report.py" "$work"
