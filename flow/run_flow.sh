#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh  Stock OpenROAD flow and timing readout for control
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
config=$root/flow/control/config.mk
run=${SIGNOFF_DIR:-$root/build}/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
for tool in make yosys openroad; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

rm -rf "$run"
mkdir -p "$run"
cd "$run"

# ------------------------------------------------------------------------------
# Flow on one thread
# ------------------------------------------------------------------------------

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$run" NUM_CORES=1 \
        > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    echo "stock flow failed, log in $run/flow.log" >&2
    exit 1
fi

results=$run/results/ihp-sg13g2/control/base
reports=$run/reports/ihp-sg13g2/control/base
for file in "$results/6_final.odb" "$results/6_final.spef"; do
    [ -s "$file" ] || { echo "missing flow output: $file" >&2; exit 1; }
done

# The router writes its report empty when it leaves no violation.
[ -f "$reports/5_route_drc.rpt" ] || { echo "missing router report" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Readout on the routed block
# ------------------------------------------------------------------------------

# The SDC is read afresh so that both corners carry its derates.
platform=$FLOW_HOME/platforms/ihp-sg13g2/lib
cat > readout.tcl <<TCL
define_corners slow fast
read_liberty -corner slow $platform/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $root/flow/control/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# The fanout count crashes unless a check report has run first.
report_check_types -max_slew -max_capacitance -max_fanout -violators
set antenna    [check_antennas]
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]
                      + [sta::max_fanout_violation_count]}]
set output [open readout.txt w]
puts \$output "antenna \$antenna"
puts \$output "electrical \$electrical"
puts \$output "setup [sta::worst_slack -corner slow -max]"
puts \$output "hold [sta::worst_slack -corner fast -min]"
close \$output
TCL
if ! openroad -no_init -no_splash -threads 1 -exit readout.tcl > readout.log 2>&1; then
    tail -n 20 readout.log >&2
    echo "timing readout failed" >&2
    exit 1
fi

figure() {
    local value
    value=$(awk -v key="$1" '$1 == key { print $2 }' readout.txt)
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || { echo "no $1 figure in readout" >&2; exit 1; }
    echo "$value"
}

antenna=$(figure antenna)
electrical=$(figure electrical)
setup=$(figure setup)
hold=$(figure hold)
routing=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)

echo "violations = $((routing + antenna + electrical))"
printf "setup_slack_ns = %.4f\n" "$setup"
printf "hold_slack_ns = %.4f\n" "$hold"
