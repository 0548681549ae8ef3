#!/usr/bin/env bash
# Tests of benches/worst.awk: the larger of two wake-up times in both orders, and missing or
# garbled figures, which must fail.
set -u
cd "$(dirname "$0")/.."
dir=$(mktemp -d)
trap 'rm -rf "$dir"' EXIT
printf 'step_lock_ns = 300\nwakeup_ns = 436.48\n' > "$dir/plus"
printf 'wakeup_ns = 1477.4\ncode = 2\n' > "$dir/minus"
printf 'code = 2\n' > "$dir/none"
printf 'wakeup_ns = 4x7\n' > "$dir/garbled"
printf 'wakeup_ns = 10\nwakeup_ns = 20\n' > "$dir/twice"

check() { if [ "$2" = "$3" ]; then echo "PASS $1"; else echo "FAIL $1 (got '$2', want '$3')"; fi; }
worst() { awk -v name=wakeup_ns -f benches/worst.awk "$@" 2>/dev/null; echo "status $?"; }

check worst_plus_first "$(worst "$dir/plus" "$dir/minus")" $'wakeup_ns = 1477.4\nstatus 0'
check worst_minus_first "$(worst "$dir/minus" "$dir/plus")" $'wakeup_ns = 1477.4\nstatus 0'
check worst_negative "$(printf 'wakeup_ns = -3\n' > "$dir/neg"; printf 'wakeup_ns = -7\n' > "$dir/neg2"; worst "$dir/neg2" "$dir/neg")" $'wakeup_ns = -3\nstatus 0'
check worst_missing_fails "$(worst "$dir/plus" "$dir/none" | tail -n 1)" "status 1"
check worst_garbled_fails "$(worst "$dir/plus" "$dir/garbled" | tail -n 1)" "status 1"
check worst_twice_fails "$(worst "$dir/twice" | tail -n 1)" "status 1"
check worst_no_file_fails "$(worst "$dir/absent" 2>/dev/null | tail -n 1)" "status 2"
