#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
results=$run/results/ihp-sg13g2/decimator/base
platform=$FLOW_HOME/platforms/ihp-sg13g2

# Yosys's abc hangs when TERM is unset and TMPDIR is long, as it can be under a bench runner.
export TMPDIR=/tmp

fail() {
    echo "decimator flow: $1" >&2
    [ -f "$2" ] && tail -n 30 "$2" >&2
    exit 1
}

# FLOW
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results" "$run"/timing_*
cd "$run"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" NUM_CORES=2 \
    finish > "$run/flow.log" 2>&1 || fail "the flow failed" "$run/flow.log"

# TIMING, ONE CORNER A SESSION
declare -A libs=(
    [slow]=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
declare -A scales=([slow]=1.12 [fast]=0.88)
for corner in slow fast; do
    TIMING_LIBS=${libs[$corner]} TIMING_CAP_SCALE=${scales[$corner]} \
    TIMING_ODB=$results/6_final.odb TIMING_SPEF=$results/6_final.spef \
    TIMING_SDC=$root/flow/decimator.sdc TIMING_REPORT=$run/timing_$corner.rpt \
        openroad -exit -no_init -threads 2 "$root/flow/slack.tcl" > "$run/timing_$corner.log" 2>&1 ||
        fail "timing at the $corner corner failed" "$run/timing_$corner.log"
done

# FIGURES
python3 "$root/scripts/flow_figures.py" "$run"

times > "$run/cpu.txt"
echo "decimator flow: $(tail -n 1 "$run/cpu.txt") of user and system CPU" >&2
