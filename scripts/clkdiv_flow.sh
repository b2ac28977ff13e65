#!/usr/bin/env bash
# sbq_clkdiv through the stock flow

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="${1:-$root/build/clkdiv}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

# cap the cores at CI's two
cores="$(nproc)"
if [ "$cores" -gt 2 ]; then
    cores=2
fi

: "${FLOW_HOME:?FLOW_HOME must point at the stock OpenROAD flow}"

# start clean, because make would keep steps of an older run
for part in logs objects reports results; do
    rm -rf "${work:?}/$part/sky130hd/sbq_clkdiv"
done

echo "clkdiv_flow: running the stock flow into $work on $cores cores"
TMPDIR=/tmp make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="$cores"
echo "clkdiv_flow: done"
