#!/bin/sh
# ==============================================================================
# run.sh : controller through the stock flow, routed slack and violations
# ==============================================================================

set -eu
cd "$(dirname "$0")/.."

: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT

# Yosys's abc hangs under a long TMPDIR, such as a sign-off run folder.
export TMPDIR=/tmp

work=build/flow
results=$work/results/sky130hd/testmode/base
logs=$work/logs/sky130hd/testmode/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
    echo "run.sh: $1" >&2
    exit 1
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

test -f "$FLOW_HOME/Makefile" || fail "no stock flow under $FLOW_HOME"

# Every run starts bare, so that no figure comes from an earlier one.
rm -rf $work
mkdir -p $work

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk > $work/flow.log 2>&1; then
    tail -20 $work/flow.log >&2
    fail "the flow stopped, see $work/flow.log"
fi

# ------------------------------------------------------------------------------
# Routed design at slow and fast
# ------------------------------------------------------------------------------

cat > $work/routed.tcl <<EOF
define_corners slow fast
read_liberty -corner slow $lib/sky130_fd_sc_hd__ss_n40C_1v28.lib
read_liberty -corner fast $lib/sky130_fd_sc_hd__ff_n40C_1v56.lib
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

set setup [expr min([sta::worst_slack -max -corner slow], [sta::worst_slack -max -corner fast])]
set hold  [expr min([sta::worst_slack -min -corner slow], [sta::worst_slack -min -corner fast])]
puts [format "routed_setup = %.3f" \$setup]
puts [format "routed_hold = %.3f" \$hold]
puts "routed_antenna = [check_antennas]"

report_checks -path_delay max -corner slow -group_path_count 4 -format full_clock_expanded
EOF

if ! openroad -no_init -no_splash -exit -threads 2 $work/routed.tcl > $work/routed.log 2>&1; then
    tail -20 $work/routed.log >&2
    fail "OpenROAD could not time the routed design, see $work/routed.log"
fi

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

figure() {
    value=$(sed -n "s/^$1 = //p" $work/routed.log)
    echo "$value" | grep -Eq '^-?[0-9]+(\.[0-9]+)?$' || fail "no $1 in $work/routed.log"
    echo "$value"
}

setup=$(figure routed_setup)
hold=$(figure routed_hold)
antenna=$(figure routed_antenna)

# An unconstrained design reports an infinite slack.
for slack in $setup $hold; do
    awk -v s="$slack" 'BEGIN { exit !(s < 1e6) }' || fail "slack $slack ns means nothing is timed"
done

drc=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    $logs/5_2_route.json) || fail "no detailed-route DRC count in $logs/5_2_route.json"
echo "$drc" | grep -Eq '^[0-9]+$' || fail "detailed-route DRC count '$drc' is not a number"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((drc + antenna))"
