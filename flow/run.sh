#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    Decoder through the stock flow, with figures
# ----------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${SIGNOFF_DIR:-build/flow}" && cd "${SIGNOFF_DIR:-build/flow}" && pwd)/orfs
cores=${FLOW_CORES:-2}

for tool in make openroad yosys python3; do
    command -v "$tool" > /dev/null || { echo "run.sh: $tool is not on PATH" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "run.sh: FLOW_HOME has no Makefile" >&2; exit 1; }

# fresh work folder
# Results of an earlier run must never be read as this run's.
rm -rf "$work"
mkdir -p "$work"

# The flow must not join a calling make's job server: under make -j its
# floorplan rules raced and stopped.
unset MAKEFLAGS MFLAGS MAKELEVEL

# place and route
# abc hangs under a long TMPDIR, so the flow gets /tmp.
(cd "$work" && TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" \
    > "$work/flow.log" 2>&1) || { echo "run.sh: flow failed, see $work/flow.log" >&2; tail -20 "$work/flow.log" >&2; exit 1; }

results=$work/results/sky130hd/decoder/base
reports=$work/reports/sky130hd/decoder/base

# sign-off timing and checks
# Each corner is timed in a session of its own, with the Liberty that the
# flow used for it.
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    liberty=$(cd "$work" && make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" "print-$variable" | sed -n "s/^$variable: *//p")
    [ -f "$liberty" ] || { echo "run.sh: no Liberty file for the $corner corner" >&2; exit 1; }

    FLOW_RESULTS=$results FLOW_REPORTS=$reports FLOW_CORNER=$corner FLOW_LIBERTY=$liberty \
        FLOW_SDC=$root/flow/decoder.sdc FLOW_FIGURES=$work/checks_$corner.txt \
        openroad -exit -no_init -no_splash "$root/flow/checks.tcl" > "$work/checks_$corner.log" 2>&1 \
        || { echo "run.sh: $corner checks failed, see $work/checks_$corner.log" >&2; tail -20 "$work/checks_$corner.log" >&2; exit 1; }
done

python3 "$root/tools/flow_report.py" --checks "$work/checks_slow.txt" --checks "$work/checks_fast.txt" \
    --drc "$reports/final_drc.rpt"
