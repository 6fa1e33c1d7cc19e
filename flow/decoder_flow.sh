#!/usr/bin/env bash
# ============================================================================
# decoder_flow.sh   Stock ORFS flow and routed timing of seg_decoder
# ============================================================================

set -euo pipefail

fail() {
    echo "decoder_flow: $*" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set, so the flow can't run"
[ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME=$FLOW_HOME holds no ORFS Makefile"
command -v sta > /dev/null || fail "OpenSTA (sta) is not on the PATH"

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/decoder_flow
results=$work/results/ihp-sg13g2/seg_decoder/base
platform=$FLOW_HOME/platforms/ihp-sg13g2

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------

# A fresh folder every run, so that no stale result is read. ORFS runs from
# it, because extraction writes into the current folder.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
        DESIGN_CONFIG="$root/flow/config.mk" finish > flow.log 2>&1; then
    tail -n 20 flow.log >&2
    fail "the stock flow stopped, see $work/flow.log"
fi
echo "decoder_flow: stock flow took $(( $(date +%s) - start )) s"

# ----------------------------------------------------------------------------
# Routed timing, one Liberty corner a session
# ----------------------------------------------------------------------------

for corner in slow fast; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    DECODER_LIBERTY=$liberty DECODER_RESULTS=$results DECODER_SDC=$root/flow/constraint.sdc \
        sta -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl" > "sta_$corner.rpt" 2>&1 \
        || fail "OpenSTA stopped at the $corner corner, see $work/sta_$corner.rpt"
done

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# power_mw is the flow's total at the fast Liberty corner (1.32 V, -40 C),
# vectorless, with OpenSTA's default activity of 0.1 transitions per
# clk_code period at the inputs
cd "$root"
python3 -m boxtone.flow_report --slow "$work/sta_slow.rpt" --fast "$work/sta_fast.rpt" \
    --route-log "$work/logs/ihp-sg13g2/seg_decoder/base/5_2_route.log" \
    --final-report "$work/reports/ihp-sg13g2/seg_decoder/base/6_finish.rpt" \
    || fail "a report of the flow could not be read"
