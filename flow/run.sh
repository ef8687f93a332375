#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# FLOW_HOME names either the flow folder itself or the checkout that holds it
[ -f "$FLOW_HOME/Makefile" ] || FLOW_HOME=$FLOW_HOME/flow
export FLOW_HOME

work=$root/build/flow
design=ihp-sg13g2/trim_search/base
flow=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk")

# a stale result must never stand in for this run's
rm -rf "$work"
mkdir -p "$work"

# synthesis to the routed design
if ! /usr/bin/time -v -o "$work/time.log" "${flow[@]}" > "$work/make.log" 2>&1; then
  tail -n 30 "$work/make.log" >&2
  echo "run.sh: the flow failed, see $work/make.log" >&2
  exit 1
fi

# each corner timed alone
for corner in slow fast; do
  name=${corner^^}_LIB_FILES
  liberty=$("${flow[@]}" -s "print-$name" | sed -n "s/^$name: //p")
  [ -n "$liberty" ] || { echo "run.sh: the flow gives no $name" >&2; exit 1; }
  report=$work/reports/$design/6_corner_$corner.rpt
  if ! CORNER=$corner LIBERTY=$liberty RESULTS=$work/results/$design SDC=$root/flow/constraint.sdc \
      openroad -exit -no_init -no_splash -threads 1 "$root/flow/corner.tcl" > "$report" 2>&1; then
    tail -n 20 "$report" >&2
    echo "run.sh: timing at the $corner corner failed, see $report" >&2
    exit 1
  fi
done
