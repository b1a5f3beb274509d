#!/usr/bin/env bash
# OpenROAD flow of cal_sar
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
work=$run/orfs
log=$run/flow.log
design=$root/rtl/flow
results=$work/results/ihp-sg13g2/cal_sar/base
metrics=$work/logs/ihp-sg13g2/cal_sar/base
drc_deck=${PDK_ROOT:-}/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Check the tools
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME must name the flow folder of OpenROAD-flow-scripts"
[ -f "$drc_deck" ] || fail "PDK_ROOT must name the folder of the kit ihp-sg13g2"
for tool in make yosys openroad klayout python3 "${PYTHON_EXE:-}"; do
    command -v "$tool" >/dev/null 2>&1 || fail "${tool:-PYTHON_EXE} is missing"
done

# Keep TMPDIR short, because Yosys's abc can hang under a long one when no terminal is set
export TMPDIR=/tmp

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
: >"$log"
echo "flow: working in $work, log in $log"

# Run ORFS on two cores, writing only under the work folder
orfs() {
    make -C "$work" -f "$FLOW_HOME/Makefile" --no-print-directory \
        DESIGN_CONFIG="$design/config.mk" PROJECT_ROOT="$root" WORK_HOME="$work" NUM_CORES=2 "$@"
}

# Build the block stage by stage
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    if ! orfs "$stage" >>"$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "stage $stage failed"
    fi
done

# Check the GDS with the kit's full KLayout rules
# Density is left out because its rules judge the whole chip or 800 um windows of it, which the
# chip's fill step meets and a block this small can't meet alone. One part (--mp=1) takes a third of
# the CPU time of two. The deck exits 1 on violations too, which are then counted from its report.
echo "flow: kit DRC without density"
mkdir -p "$work/drc"
drc_status=0
"$PYTHON_EXE" "$drc_deck" --path="$results/6_final.gds" --topcell=cal_sar --run_dir="$work/drc" \
    --mp=1 --no_density >"$run/drc.log" 2>&1 || drc_status=$?
cat "$run/drc.log" >>"$log"
if [ "$drc_status" -ne 0 ] && ! grep -q "Violations were detected" "$run/drc.log"; then
    tail -n 20 "$run/drc.log" >&2
    fail "the kit's DRC failed"
fi

# Time the routed block at each corner in a session of its own
for corner in slow fast; do
    name=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    liberty=$(orfs "print-$name" | sed -n "s/^$name: *//p")
    [ -f "$liberty" ] || fail "no Liberty for the $corner corner ('$liberty')"
    echo "flow: timing at the $corner corner, $(basename "$liberty")"
    if ! FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef FLOW_SDC=$design/cal_sar.sdc \
        FLOW_LIBERTY=$liberty openroad -exit -no_init -threads 1 "$design/timing.tcl" \
        >"$run/timing_$corner.log" 2>&1; then
        tail -n 20 "$run/timing_$corner.log" >&2
        fail "timing at the $corner corner failed"
    fi
done

# Report the size
python3 - "$metrics/6_report.json" <<'PYTHON' || fail "no size in the final report"
import json, sys
report = json.load(open(sys.argv[1]))
cells = report["finish__design__instance__count__stdcell"]
fill = report.get("finish__design__instance__count__class:fill_cell", 0)
print(f"flow: {cells} cells and {fill} fill cells, die {report['finish__design__die__area']:.0f} um2,"
      f" core {report['finish__design__core__area']:.0f} um2")
PYTHON

# Report the time
times >"$run/times.txt"
cpu=($(<"$run/times.txt"))
echo "flow: CPU time of the tools ${cpu[2]} user, ${cpu[3]} system"

# Read the figures
python3 "$root/benches/flow_figures.py" \
    --route "$metrics/5_2_route.json" \
    --drc "$work/drc/6_final_cal_sar_full.lyrdb" \
    --timing "slow=$run/timing_slow.log" "fast=$run/timing_fast.log"
