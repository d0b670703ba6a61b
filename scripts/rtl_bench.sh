#!/bin/sh
# usage: scripts/rtl_bench.sh [run folder]
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
run_dir=${1:-${SIGNOFF_DIR:-$(mktemp -d /tmp/rtl_bench.XXXXXX)}}
mkdir -p "$run_dir"

iverilog -g2012 -o "$run_dir/tally_fsm_tb.vvp" -s tally_fsm_tb \
    "$root/rtl/tally_fsm.sv" "$root/tests/rtl/tally_fsm_tb.sv"

set +e
vvp -n "$run_dir/tally_fsm_tb.vvp" > "$run_dir/rtl_bench.log" 2>&1
status=$?
set -e
grep -v '^\$finish\|\$finish called' "$run_dir/rtl_bench.log" || true

# A run that ends without its count of failures has not finished.
if [ $status -ne 0 ] || ! tail -n 2 "$run_dir/rtl_bench.log" | grep -q '^failures = [0-9]*$'; then
    echo "rtl_bench: simulation failed (exit $status)" >&2
    exit 1
fi
