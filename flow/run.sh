#!/bin/sh
# Logic through the stock OpenROAD flow

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

# Start from an empty run, so that no result of an earlier configuration is reused
for folder in logs objects reports results; do
    rm -rf "$work/$folder/ihp-sg13g2/nowel_tally_logic"
done

echo "flow: ORFS in $work"
exec make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish
