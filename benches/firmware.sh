#!/bin/bash
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
FIRMWARE=$ROOT/build/bin/girta_firmware
MISSES=$ROOT/tests/known_misses

fail() { echo "firmware: $*" >&2; exit 1; }

figure() {
    local found
    [[ -f $2 ]] || fail "no $2"
    found=$(awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$2")
    [[ $found =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "no single $1 in $2"
    echo "$found"
}

# The slower of two cold starts' outputs; a start without a pass (pass_ns -1) is the slower. On
# equal pass times the poll hides the sequencer's own, so the longer sequencer run is the slower.
slower() {
    local first second
    first=$(figure pass_ns "$1")
    second=$(figure pass_ns "$2")
    if awk -v a="$first" -v b="$second" 'BEGIN { exit !(a >= 0 && a == b) }'; then
        first=$(figure sequencer_ns "$1")
        second=$(figure sequencer_ns "$2")
    fi
    awk -v a="$first" -v b="$second" -v fa="$1" -v fb="$2" \
        'BEGIN { print (a < 0 || (b >= 0 && a >= b)) ? fa : fb }'
}

if [[ ${1:-} == --slower ]]; then
    (( $# == 3 )) || fail "--slower takes two files"
    slower "$2" "$3"
    exit 0
fi

(( $# >= 2 )) || fail "usage: firmware.sh CHAR RUN [girta_firmware options of every case]"
CHAR=$1
RUN=$2
shift 2
common=("$@")
[[ -x $FIRMWARE ]] || fail "$FIRMWARE is missing, run make first"
[[ -d $CHAR ]] || fail "no tables in $CHAR"
mkdir -p "$RUN"

# CASES
# Cold starts at +200 and -200 ppm, a d0 offset half again beyond the trim's reach, and a 500 ns
# loss of light 200 ns into READY. A case named in tests/known_misses that misses counts apart.
reach=$(awk '!/^#/ && NF == 2 { shift = $2 < 0 ? -$2 : $2; if (shift > widest) widest = shift }
    END { if (widest > 0) printf "%.6g\n", 1.5 * widest }' "$CHAR/trim.txt")
[[ -n $reach ]] || fail "no trim range in $CHAR/trim.txt"
cases=0
failures=0
listed=0
run_case() {
    local name=$1 expected=$2 got verdict=PASS check figure want
    shift 2
    "$FIRMWARE" --char "$CHAR" "${common[@]}" "$@" --log "$RUN/$name.log" > "$RUN/$name.txt" 2> "$RUN/$name.err" ||
        { cat "$RUN/$name.err" >&2; fail "case $name: girta_firmware failed"; }
    cases=$((cases + 1))
    for check in $expected; do
        figure=${check%%=*}
        want=${check#*=}
        got=$(figure "$figure" "$RUN/$name.txt")
        [[ $got == "$want" ]] || verdict=MISS
    done
    if [[ $verdict == MISS ]] && [[ -f $MISSES ]] && grep -q "^firmware_$name " "$MISSES"; then
        verdict="MISS, listed"
        listed=$((listed + 1))
    elif [[ $verdict == MISS ]]; then
        failures=$((failures + 1))
    fi
    echo "case $name: expected $expected; $verdict" >&2
}
run_case cold_plus_200ppm "ready=1 starts=1" --ppm 200
run_case cold_minus_200ppm "ready=1 starts=1" --ppm -200
run_case trim_beyond_reach "ready=0 stop=1 slicers_at_end=1" --ppm 200 --offset-d0 "$reach"
run_case lock_lost_in_ready "ready=1 lock_losses=1 starts=2" --ppm -200 --drop-ns 500 --drop-after-ns 200

# FIGURES
# The slower cold start from power-up, beside the sequencer's own wake-up of the same start. One
# that never passes counts as 10^6 ns.
slow=$(slower "$RUN/cold_plus_200ppm.txt" "$RUN/cold_minus_200ppm.txt")
pass=$(figure pass_ns "$slow")
echo "firmware_cases = $cases"
echo "firmware_failures = $failures"
echo "firmware_listed_misses = $listed"
echo "firmware_wakeup_ns = $(awk -v t="$pass" 'BEGIN { print t < 0 ? 1e6 : t }')"
echo "firmware_start_ns = $(figure pass_start_ns "$slow")"
echo "firmware_sequencer_ns = $(figure sequencer_ns "$slow")"
echo "firmware_offset_mv = $(awk -v v="$reach" 'BEGIN { print v * 1e3 }')"
restart=$(figure last_start_ns "$RUN/lock_lost_in_ready.txt")
again=$(figure last_pass_ns "$RUN/lock_lost_in_ready.txt")
echo "firmware_restart_pass_ns = $(awk -v a="$again" -v r="$restart" 'BEGIN { print a < 0 ? 1e6 : a - r }')"
