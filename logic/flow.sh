#!/bin/bash
# trim_sar through the stock OpenROAD flow
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is unset}"

# a fresh run: the flow remakes a stage only from file dates, not from config.mk or the SDC
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
status=0
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/logic/flow/config.mk" WORK_HOME="$work" \
    RESET_CODE="${RESET_CODE:-12}" NUM_CORES=2 finish >"$work/flow.log" 2>&1 || status=$?
echo "flow: $(( $(date +%s) - start )) s, exit $status" | tee "$work/elapsed" >&2
if [ $status -ne 0 ]; then
    echo "flow.sh: the flow failed: tail of $work/flow.log" >&2
    tail -n 20 "$work/flow.log" >&2
    exit $status
fi
