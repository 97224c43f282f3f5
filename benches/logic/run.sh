#!/usr/bin/env bash
# ==============================================================================
# run.sh  Reset test and channel-model bench of the control logic
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
bench=$root/benches/logic
run=${SIGNOFF_DIR:-$root/build}/logic
for tool in iverilog vvp openvaf ngspice; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# The model bench takes the kit's models and device libraries from signoff.
[ -n "${SIGNOFF_HEADER:-}" ] && [ -n "${SPICE_USERINIT_DIR:-}" ] \
    || { echo "run this bench through signoff sim" >&2; exit 1; }
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
[ -f "$cells" ] || { echo "missing standard cells: $cells" >&2; exit 1; }

rm -rf "$run"
mkdir -p "$run"
cd "$run"

# ------------------------------------------------------------------------------
# Reset test in Icarus
# ------------------------------------------------------------------------------

iverilog -g2012 -Wall -o reset.vvp "$root/rtl/control.sv" "$bench/control_reset_tb.sv" > reset.build.log 2>&1 \
    || { cat reset.build.log >&2; exit 1; }
vvp -n reset.vvp > reset.log
unknowns=$(grep -E '^reset_unknowns = [0-9]+$' reset.log) \
    || { echo "no reset_unknowns in reset.log" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Control logic around the channel model in ngspice
# ------------------------------------------------------------------------------

openvaf "$root/models/channel_model.va" -o channel_model.osdi > openvaf.log 2>&1 \
    || { cat openvaf.log >&2; exit 1; }
iverilog -g2012 -Wall -o control_cosim "$root/rtl/control.sv" "$bench/control_cosim.sv" > cosim.build.log 2>&1 \
    || { cat cosim.build.log >&2; exit 1; }
ln -s "$SIGNOFF_HEADER" header.spice
ln -s "$cells" stdcell.spice
cp "$bench/logic.sp" .

ngspice -b logic.sp > logic.log 2>&1 || { tail -n 20 logic.log >&2; echo "ngspice failed" >&2; exit 1; }
checks=$(grep -E '^checks = [0-9]+$' logic.log) || { echo "no checks in logic.log" >&2; exit 1; }
failures=$(grep -E '^failures = [0-9]+$' logic.log) || { echo "no failures in logic.log" >&2; exit 1; }
grep '^failed: ' logic.log >&2 || true

echo "$unknowns"
echo "$checks"
echo "$failures"
