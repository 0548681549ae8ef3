#!/usr/bin/env bash
# Checks of benches/firmware.sh: the slower of two cold starts, and its figures on the synthetic tables.
cd "$(dirname "$0")/.." || exit 1
CASES=tests/cases/firmware
OUT=$(mktemp -d)
trap 'rm -rf "$OUT"' EXIT

pass() { if [[ $2 == yes ]]; then echo "PASS $1"; else echo "FAIL $1"; fi; }
value() { awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$2"; }
slower() { bash benches/firmware.sh --slower "$CASES/$1.txt" "$CASES/$2.txt" 2> /dev/null; }

# SLOWER START IN BOTH ORDERS
pass firmware_slower_second "$([[ $(slower fast slow) == "$CASES/slow.txt" ]] && echo yes)"
pass firmware_slower_first "$([[ $(slower slow fast) == "$CASES/slow.txt" ]] && echo yes)"
pass firmware_never_second "$([[ $(slower fast never) == "$CASES/never.txt" ]] && echo yes)"
pass firmware_never_first "$([[ $(slower never fast) == "$CASES/never.txt" ]] && echo yes)"
pass firmware_garbled_fails "$(slower fast garbled > /dev/null || echo yes)"
pass firmware_no_pass_line_fails "$(slower no_pass fast > /dev/null || echo yes)"
pass firmware_missing_file_fails "$(slower fast absent > /dev/null || echo yes)"

# CASES ON THE SYNTHETIC TABLES
# The trim table reaches 46.5 mV, so the offset is 69.75 mV, and the start write follows 4 words
# of reset release, 13 writes, 13 read-backs and two CONTROL writes (32 words).
if [[ -x build/bin/girta_firmware ]] &&
    bash benches/firmware.sh tests/cases/model_synthetic "$OUT/run" --mean 100e-6 > "$OUT/figures.txt" 2> "$OUT/log"; then
    plus=$(value pass_ns "$OUT/run/cold_plus_200ppm.txt")
    minus=$(value pass_ns "$OUT/run/cold_minus_200ppm.txt")
    worse=$(awk -v a="$plus" -v b="$minus" 'BEGIN { print (a > b) ? a : b }')
    pass firmware_wakeup_is_slower "$([[ -n $plus && -n $minus && $(value firmware_wakeup_ns "$OUT/figures.txt") == "$worse" ]] && echo yes)"
    pass firmware_offset_known "$([[ $(value firmware_offset_mv "$OUT/figures.txt") == 69.75 ]] && echo yes)"
    pass firmware_start_known "$([[ $(value firmware_start_ns "$OUT/figures.txt") == 40.96 ]] && echo yes)"
    pass firmware_cases_counted "$([[ $(value firmware_cases "$OUT/figures.txt") == 4 ]] && echo yes)"
    pass firmware_reach_named "$(grep -q 'd0 at -31' "$OUT/run/trim_beyond_reach.log" && echo yes)"
else
    echo "FAIL firmware_synthetic_run"
fi

# A MISSING TABLE FOLDER FAILS
pass firmware_no_tables_fails "$(bash benches/firmware.sh "$OUT/none" "$OUT/run2" > /dev/null 2>&1 || echo yes)"
