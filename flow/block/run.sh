#!/usr/bin/env bash
# relay_block place and route
set -euo pipefail
cd "$(dirname "$0")/../.."

: "${FLOW_HOME:?FLOW_HOME is not set}"

# Pick the track set: the platform's make_tracks to the final GDS, or the kit tech LEF's
# tracks to detailed route, which is as far as pin access needs
tracks=${1:-platform}
case "$tracks" in
  platform)
    block=build/block
    target=finish
    script=$FLOW_HOME/platforms/ihp-sg13g2/make_tracks.tcl
    ;;
  kit)
    block=build/block_kit
    target=route
    script=$PWD/flow/block/kit_tracks.tcl
    export MAKE_TRACKS=$script
    ;;
  *)
    echo "relay_block: unknown track set '$tracks'; give platform or kit"
    exit 1
    ;;
esac
export WORK_HOME=$PWD/$block
results=$block/results/ihp-sg13g2/relay_block/base
logs=$block/logs/ihp-sg13g2/relay_block/base

# Check the views the flow reads
for view in "${RELAY_TYP_LIB:-lib/relay_typ_1p20V_25C.lib}" "${RELAY_SLOW_LIB:-lib/relay_slow_1p08V_125C.lib}"; do
  [ -f "$view" ] || { echo "relay_block: missing $view"; exit 1; }
done
for cell in relay_fa_dom relay_fa_tg relay_swap2 relay_arb relay_srbit relay_tap relay_end \
    relay_chain8_mix relay_arb_pair; do
  for view in "build/$cell/$cell.gds" "lef/$cell.lef"; do
    [ -f "$view" ] || { echo "relay_block: missing $view"; exit 1; }
  done
done

# Drop the last results, so that a failed run leaves nothing for signoff to judge
rm -f "$block/6_final.odb" "$block/6_final.gds"

# Drop the flow's objects too, because it writes the KLayout technology file that lists the
# LEF files once and keeps it, so that a cell added since would be merged as an empty box
rm -rf "$block/objects"

# Yosys's abc hangs under a long TMPDIR when TERM is unset or dumb, so give it a short one
export TMPDIR=/tmp

# Run the flow. Drop the job server of a make test that runs stages side by side, since the
# flow's own Makefile loses its floorplan SDC when it runs its steps in parallel
echo "relay_block: flow from $FLOW_HOME into $block on ${NUM_CORES:-2} cores, $tracks tracks, to $target"
started=$SECONDS
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/block/config.mk" "$target"
echo "relay_block: the flow took $((SECONDS - started)) s of wall time on ${NUM_CORES:-2} cores"

# Check that the floorplan made the tracks asked for, and that detailed route left no violation
python3 flow/block/route_check.py --floorplan "$logs/2_1_floorplan.log" --tracks "$script" --route "$logs/5_2_route.json"

# Gather the results that signoff reads
if [ "$tracks" = platform ]; then
  cp "$results/6_final.odb" "$results/6_final.gds" "$block/"
  echo "relay_block: wrote $block/6_final.odb and $block/6_final.gds"
fi
