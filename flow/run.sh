#!/bin/sh
# Builds a trim search in the stock OpenROAD flow from scratch and prints its
# figures: the single channel into build/flow, or with "lipcom8" the array's
# search into build/flow_lipcom8. The flow's own "make lvs" fails as installed
# and is left out. signoff's LVS of the drawn core is the one that counts.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
case "${1:-lipcom}" in
  lipcom)
    design=lipcom_trim
    config="$root/flow/config.mk"
    work="$root/build/flow"
    ;;
  lipcom8)
    design=lipcom8_trim
    config="$root/flow/lipcom8_config.mk"
    work="$root/build/flow_lipcom8"
    ;;
  *)
    echo "usage: run.sh [lipcom|lipcom8]" >&2
    exit 2
    ;;
esac
rm -rf "$work"
mkdir -p "$work"

# Tracks on the cell grid
cat >"$work/make_tracks.tcl" <<'TCL'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
TCL

# Global routing capacity
cat >"$work/fastroute.tcl" <<'TCL'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL

# Worst slack of each corner
cat >"$work/corner_slack.tcl" <<'TCL'
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts $report [format "%s hold %.4f" $corner [sta::worst_slack -min -corner $corner]]
}
close $report
TCL

make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" finish drc >"$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log" >&2
  exit 1
}

python3 "$root/scripts/flow_figures.py" "$work" "$design"
