#!/usr/bin/env bash
# relay_block place and route
set -euo pipefail
cd "$(dirname "$0")/../.."

: "${FLOW_HOME:?FLOW_HOME is not set}"
block=build/block
results=$block/results/ihp-sg13g2/relay_block/base

# Check the views the flow reads
for view in "${RELAY_TYP_LIB:-lib/relay_typ_1p20V_25C.lib}" "${RELAY_SLOW_LIB:-lib/relay_slow_1p08V_125C.lib}" \
    build/relay_fa_dom/relay_fa_dom.gds build/relay_fa_tg/relay_fa_tg.gds build/relay_swap2/relay_swap2.gds \
    build/relay_tap/relay_tap.gds; do
  [ -f "$view" ] || { echo "relay_block: missing $view"; exit 1; }
done

# Drop the last results, so that a failed run leaves nothing for signoff to judge
rm -f "$block/6_final.odb" "$block/6_final.gds"

# Drop the flow's objects too, because it writes the KLayout technology file that lists the
# LEF files once and keeps it, so that a cell added since would be merged as an empty box
rm -rf "$block/objects"

# Yosys's abc hangs under a long TMPDIR when TERM is unset or dumb, so give it a short one
export TMPDIR=/tmp

# Run the flow to the final GDS
echo "relay_block: flow from $FLOW_HOME into $block on ${NUM_CORES:-2} cores"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/block/config.mk" finish

# Gather the results that signoff reads
cp "$results/6_final.odb" "$results/6_final.gds" "$block/"
echo "relay_block: wrote $block/6_final.odb and $block/6_final.gds"
