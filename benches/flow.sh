#!/bin/bash
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
CORNERS=(slow fast)

fail() { echo "flow: $*" >&2; exit 1; }

NUMBER='^-?[0-9]+([.][0-9]+)?$'

# FIGURES OF A FINISHED RUN
# Reads DIR/timing_slow.txt, DIR/timing_fast.txt, DIR/route_drc.rpt and DIR/time.txt.

# The value of "name = value" in a report, which must hold only such lines: file name
report_value() {
    local file=$1 name=$2 value
    [[ -f $file ]] || fail "$file is missing"
    awk -v file="$file" -v number="$NUMBER" '
        NF != 3 || $1 !~ /^[a-z_0-9]+$/ || $2 != "=" || $3 !~ number {
            print "flow: " file " line " NR " is garbled: " $0 > "/dev/stderr"; bad = 1; exit
        }
        END { exit bad }' "$file" || exit 1
    value=$(awk -v name="$name" '$1 == name { print $3 }' "$file")
    [[ -n $value ]] || fail "$file gives no $name"
    [[ $(wc -l <<< "$value") == 1 ]] || fail "$file gives $name more than once"
    echo "$value"
}

# Violations in the detailed router's report, a block of three lines each
route_violations() {
    local file=$1
    [[ -f $file ]] || fail "$file is missing"
    awk -v file="$file" '
        /^violation type: [^ ]/ && line == 0 { count++; line = 1; next }
        /^\tsrcs: / && line == 1 { line = 2; next }
        /^\tbbox = \(.*\) - \(.*\) on Layer [^ ]+$/ && line == 2 { line = 0; next }
        { print "flow: " file " line " NR " is garbled: " $0 > "/dev/stderr"; bad = 1; exit }
        END {
            if (bad) exit 1
            if (line) { print "flow: " file " ends inside a violation" > "/dev/stderr"; exit 1 }
            print count + 0
        }' "$file"
}

ps_to_ns() { awk -v ps="$1" 'BEGIN { printf "%.6f\n", ps / 1000 }'; }
lower() { awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'; }

figures() {
    local dir=$1 corner setup hold violations seconds
    declare -A setup_ns hold_ns
    [[ -d $dir ]] || fail "no run folder $dir"

    for corner in "${CORNERS[@]}"; do
        setup=$(report_value "$dir/timing_$corner.txt" setup_slack_ps)
        hold=$(report_value "$dir/timing_$corner.txt" hold_slack_ps)
        setup_ns[$corner]=$(ps_to_ns "$setup")
        hold_ns[$corner]=$(ps_to_ns "$hold")
    done
    cells=$(report_value "$dir/timing_slow.txt" cells)
    area=$(report_value "$dir/timing_slow.txt" area_um2)
    [[ $cells =~ ^[0-9]+$ ]] || fail "cells is '$cells', not a count"
    violations=$(route_violations "$dir/route_drc.rpt")
    seconds=$(report_value "$dir/time.txt" flow_seconds)

    echo "violations = $violations"
    echo "setup_slack_ns = $(lower "${setup_ns[slow]}" "${setup_ns[fast]}")"
    echo "hold_slack_ns = $(lower "${hold_ns[slow]}" "${hold_ns[fast]}")"
    for corner in "${CORNERS[@]}"; do
        echo "setup_slack_${corner}_ns = ${setup_ns[$corner]}"
    done
    for corner in "${CORNERS[@]}"; do
        echo "hold_slack_${corner}_ns = ${hold_ns[$corner]}"
    done
    echo "cells = $cells"
    echo "area_um2 = $area"
    echo "flow_seconds = $seconds"
}

if [[ ${1:-} == --figures ]]; then
    [[ $# == 2 ]] || fail "usage: flow.sh --figures DIR"
    figures "$2"
    exit
fi

# SETUP
RUN=${SIGNOFF_DIR:-$ROOT/build/flow/run}
WORK=$RUN/work
for tool in make openroad yosys; do
    command -v "$tool" > /dev/null || fail "$tool is not on the path"
done
[[ -f $FLOW_HOME/Makefile ]] || fail "no ORFS Makefile in $FLOW_HOME"
rm -rf "$WORK"
rm -f "$RUN"/timing_*.txt "$RUN"/route_drc.rpt "$RUN"/time.txt
mkdir -p "$WORK"
cd "$RUN"

# The flow runs beside the lane simulations in CI, so it takes two cores.
ORFS=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" FLOW_HOME="$FLOW_HOME"
      WORK_HOME="$WORK" NUM_CORES=2)

# STOCK FLOW
start=$(date +%s)
status=0
"${ORFS[@]}" > "$RUN/flow.log" 2>&1 || status=$?
if (( status != 0 )); then
    grep -v 'STA-1111' "$RUN/flow.log" | tail -20 >&2
    fail "make stopped with status $status, see $RUN/flow.log"
fi
echo "flow_seconds = $(( $(date +%s) - start ))" > "$RUN/time.txt"

RESULTS=$WORK/results/asap7/girta_logic/base
REPORTS=$WORK/reports/asap7/girta_logic/base
for file in "$RESULTS/6_final.odb" "$RESULTS/6_final.spef"; do
    [[ -s $file ]] || fail "the flow wrote no $file"
done

# The router writes its report empty when no violation is left.
[[ -f $REPORTS/5_route_drc.rpt ]] || fail "the flow wrote no $REPORTS/5_route_drc.rpt"
cp "$REPORTS/5_route_drc.rpt" "$RUN/route_drc.rpt"

# TIMING AT EACH CORNER
for corner in "${CORNERS[@]}"; do
    variable=${corner^^}_LIB_FILES
    libraries=$("${ORFS[@]}" "print-$variable" 2> /dev/null | sed -n "s/^$variable: //p")
    [[ -n $libraries ]] || fail "the flow names no $variable"
    status=0
    GIRTA_LIBERTY=$libraries GIRTA_ODB=$RESULTS/6_final.odb GIRTA_SPEF=$RESULTS/6_final.spef \
        GIRTA_SDC=$ROOT/flow/constraint.sdc GIRTA_REPORT=$RUN/timing_$corner.txt \
        openroad -exit -no_init -threads 2 "$ROOT/flow/timing.tcl" > "$RUN/timing_$corner.log" 2>&1 || status=$?
    if (( status != 0 )) || [[ ! -s $RUN/timing_$corner.txt ]]; then
        grep -v 'STA-1111' "$RUN/timing_$corner.log" | tail -20 >&2
        fail "timing at the $corner corner failed, see $RUN/timing_$corner.log"
    fi
done

figures "$RUN"
