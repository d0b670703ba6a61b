#!/bin/sh
# usage: scripts/rtl_reset.sh [run folder]
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
run_dir=${1:-${SIGNOFF_DIR:-$(mktemp -d /tmp/rtl_reset.XXXXXX)}}
mkdir -p "$run_dir"

iverilog -g2012 -o "$run_dir/tally_fsm_reset_tb.vvp" -s tally_fsm_reset_tb \
    "$root/rtl/tally_fsm.sv" "$root/tests/rtl/tally_fsm_reset_tb.sv"

set +e
vvp -n "$run_dir/tally_fsm_reset_tb.vvp" > "$run_dir/rtl_reset.log" 2>&1
status=$?
set -e
grep -v '\$finish called' "$run_dir/rtl_reset.log" || true

if [ $status -ne 0 ] || ! tail -n 2 "$run_dir/rtl_reset.log" | grep -q '^unknown_outputs = [0-9]*$'; then
    echo "rtl_reset: simulation failed (exit $status)" >&2
    exit 1
fi
