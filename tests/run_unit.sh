#!/usr/bin/env bash
# Runs every unit test program and shell test, and prints one closing line.
set -u
cd "$(dirname "$0")/.."

misses=tests/known_misses
passed=0
failed=0
listed=0
log=build/unit.log
mkdir -p build/tests
: > "$log"

run_one() {
    local name=$1; shift
    local out status
    out=$("$@" 2>&1)
    status=$?
    printf '%s\n' "$out" >> "$log"
    local p f
    p=$(grep -c '^PASS ' <<< "$out")
    f=$(grep '^FAIL ' <<< "$out" | awk '{print $2}')
    passed=$((passed + p))
    if [ "$status" -ne 0 ] && [ -z "$f" ]; then
        f="$name"
    fi
    if [ "$p" -eq 0 ] && [ -z "$f" ]; then
        f="$name:no-checks"
    fi
    for case_name in $f; do
        if [ -f "$misses" ] && grep -q "^$case_name " "$misses"; then
            listed=$((listed + 1))
            echo "listed miss: $case_name ($(grep "^$case_name " "$misses" | cut -d' ' -f2-))"
        else
            failed=$((failed + 1))
            echo "FAIL $case_name"
        fi
    done
}

for program in "$@"; do
    [ -x "$program" ] || { echo "FAIL $program (not built)"; failed=$((failed + 1)); continue; }
    run_one "$(basename "$program")" "$program"
done
for script in tests/*_check.sh; do
    [ -e "$script" ] || continue
    run_one "$(basename "$script" .sh)" bash "$script"
done

echo "listed misses: $listed"
echo "unit: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
