#!/bin/sh
# -----------------------------------------------------------------------------
# run.sh   Gate-level lock-window runs at the slow and fast corners
# -----------------------------------------------------------------------------
set -e
if [ $# -lt 2 ]; then
    echo "usage: tests/gate/run.sh FLOW_WORK OUT [WINDOWS]" >&2
    exit 2
fi
work=$(cd "$1" && pwd)
out=$(mkdir -p "$2" && cd "$2" && pwd)
windows=${3:-10000}
# GATE_CORNERS runs one corner alone, so that two runs can share the work
corners=${GATE_CORNERS:-slow fast}
here=$(cd "$(dirname "$0")" && pwd)
results="$work/results/sky130hd/pll_ctrl/base"
models="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"

for file in "$results/6_final.v" "$results/6_final_slow.sdf" "$results/6_final_fast.sdf" \
            "$models/primitives.v" "$models/sky130_fd_sc_hd.v"; do
    [ -f "$file" ] || { echo "error: missing $file" >&2; exit 1; }
done

status=0
for corner in $corners; do
    folder="$out/$corner"
    mkdir -p "$folder"
    python3 "$here/../../pllsim/plain_names.py" "$results/6_final.v" "$results/6_final_$corner.sdf" \
        "$folder/netlist.v" "$folder/delays.sdf"

    # max picks the SDF's one value; the models' own specify delays are
    # replaced by it
    iverilog -g2012 -gspecify -ginterconnect -Tmax -s lock_window_tb -o "$folder/tb.vvp" \
        "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$folder/netlist.v" \
        "$here/lock_window_tb.sv" >"$folder/build.log" 2>&1 \
        || { tail -5 "$folder/build.log"; exit 1; }

    began=$(date +%s)
    (cd "$folder" && vvp -n tb.vvp +sdf=delays.sdf +windows="$windows") >"$folder/run.log" 2>&1 || true
    grep -v "TIMINGCHECK not supported\|Choosing typ" "$folder/run.log" | grep -i "error" | head -5
    echo "== $corner ($(( $(date +%s) - began )) s)"
    grep "^GATE" "$folder/run.log" || true

    grep -q "^GATE windows = $windows$" "$folder/run.log" \
        && grep -q "^GATE losses = 0$" "$folder/run.log" \
        && grep -q "^GATE unknown_lock_cycles = 0$" "$folder/run.log" \
        && ! grep -v "TIMINGCHECK not supported" "$folder/run.log" | grep -q "SDF ERROR" \
        || { echo "error: $corner corner failed, see $folder/run.log" >&2; status=1; }
done
exit $status
