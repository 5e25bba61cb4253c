#!/usr/bin/env bash
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
work="$project/build/flow"

if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
  echo "flow/run.sh: FLOW_HOME is unset or holds no ORFS Makefile (FLOW_HOME='${FLOW_HOME:-}')" >&2
  exit 1
fi
if [[ ! -f "$FLOW_HOME/platforms/ihp-sg13g2/config.mk" ]]; then
  echo "flow/run.sh: platform ihp-sg13g2 not found under $FLOW_HOME/platforms" >&2
  exit 1
fi

# A fresh run every time. Four threads, because detailed routing on one thread took 16 of the flow's
# 27 minutes and set CI's length; the lane runs hold the other cores for most of that time.
rm -rf "$work"
mkdir -p "$work"
/usr/bin/time -f 'flow time: wall %e s, user %U s, system %S s' -o "$work/time.txt" \
  make -C "$FLOW_HOME" DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work" NUM_CORES=4 \
  synth floorplan place cts route finish >"$work/make.log" 2>&1 \
  || { tail -n 40 "$work/make.log" >&2; echo "flow/run.sh: the flow failed, see $work/make.log" >&2; exit 1; }
cat "$work/time.txt" >&2

python3 "$project/tools/flow_report.py" "$work"
