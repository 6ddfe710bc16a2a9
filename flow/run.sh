#!/usr/bin/env bash
# span_ctrl through the stock ORFS flow: span_lane_unit as a block, then the top with 16 of them
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
# signoff gives every bench NUM_CORES=1 and OMP_NUM_THREADS=1, and nproc follows
# the latter, so the machine's count is read without it; the flow takes at most 4
cores=${FLOW_CORES:-$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)}
if [ "$cores" -gt 4 ]; then cores=4; fi
: "${FLOW_HOME:?FLOW_HOME is not set}"

orfs() {
    OMP_NUM_THREADS="$cores" make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="$cores" "$@"
}

# block
orfs build_macros

# The abstract's pins carry no antenna values, so the top's antenna repair
# would not see the gates behind them. Each input gets the gate area that it
# drives in the block's own netlist (6_final.v) and the diffusion of the diode
# that flow/input_diodes.tcl put on its net (6_final.def, which keeps the
# diodes that the netlist leaves out).
for lef in "$work"/results/sky130hd/span_ctrl_*/base/*.lef; do
    python3 "$root/flow/pin_antenna.py" "$lef" "$(dirname "$lef")/6_final.v" \
        "$FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef" "$(dirname "$lef")/6_final.def"
done

# top
orfs finish
