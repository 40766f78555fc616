#!/bin/bash
set -u

out=${1:?usage: flow/run.sh RUN_FOLDER}
root=$(cd "$(dirname "$0")/.." && pwd)
cores=${FLOW_CORES:-3}

fail() {
    echo "flow: $*" >&2
    exit 1
}

# TOOLS
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD flow scripts under FLOW_HOME"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || fail "no sky130_fd_sc_hd under PDK_ROOT"
[ -f /opt/signoff/sdc.tcl ] || fail "no /opt/signoff/sdc.tcl, which the SDC sources"
for tool in make openroad yosys klayout; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done

# RUN
# Every run starts from nothing, since the stock Makefile would reuse an older stage.
# Yosys's ABC can hang with a long TMPDIR and no terminal, so it gets /tmp.
mkdir -p "$out" || fail "cannot make $out"
cd "$out" || fail "cannot enter $out"
rm -rf logs objects reports results
TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="$cores" \
    > flow.log 2>&1 || { tail -30 flow.log >&2; fail "the flow stopped, see $out/flow.log"; }
