#!/bin/sh
# usage: scripts/rtl_test.sh tally_fsm_tb|tally_fsm_reset_tb [run folder]
set -e

bench=$1
case $bench in
    tally_fsm_tb)       figure=failures ;;
    tally_fsm_reset_tb) figure=unknown_outputs ;;
    *) echo "unknown bench: $bench" >&2; exit 2 ;;
esac

root=$(cd "$(dirname "$0")/.." && pwd)
run_dir=${2:-${SIGNOFF_DIR:-$(mktemp -d /tmp/$bench.XXXXXX)}}
mkdir -p "$run_dir"

iverilog -g2012 -o "$run_dir/$bench.vvp" -s "$bench" "$root/rtl/tally_fsm.sv" "$root/tests/rtl/$bench.sv"

set +e
vvp -n "$run_dir/$bench.vvp" > "$run_dir/$bench.log" 2>&1
status=$?
set -e
grep -v '\$finish called' "$run_dir/$bench.log" || true

# A run that ends without its figure has not finished.
if [ $status -ne 0 ] || ! tail -n 2 "$run_dir/$bench.log" | grep -q "^$figure = [0-9]*\$"; then
    echo "$bench: simulation failed (exit $status)" >&2
    exit 1
fi
