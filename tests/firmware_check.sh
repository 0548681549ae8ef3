#!/usr/bin/env bash
# Checks of benches/firmware.sh: the slower of two cold starts, its figures on the synthetic tables, and a start aligned with a model wake.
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
pass firmware_tie_longer_second "$([[ $(slower tie_short tie_long) == "$CASES/tie_long.txt" ]] && echo yes)"
pass firmware_tie_longer_first "$([[ $(slower tie_long tie_short) == "$CASES/tie_long.txt" ]] && echo yes)"
pass firmware_tie_without_sequencer_fails "$(slower tie_long slow > /dev/null || echo yes)"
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

# START ALIGNED WITH A MODEL WAKE
# On each DC-loop seed and ppm the firmware's sequencer, aligned at the model wake's start write,
# counts exactly the model's own wake words. Unaligned it differs on at least one of them.
MODEL=build/bin/girta_model
FIRMWARE=build/bin/girta_firmware
SETTINGS=(--char tests/cases/model_synthetic --mean 100e-6 --shift 40e-12 --prbs-phase 805306362)
if [[ -x $MODEL && -x $FIRMWARE ]]; then
    aligned=yes
    differs=no
    for seed in 1 2; do
        for ppm in -200 200; do
            name=$OUT/wake_${seed}_$ppm
            "$MODEL" wake "${SETTINGS[@]}" --pattern prbs31 --pp 100e-6 --ppm $ppm --dc-seed $seed > "$name.model" 2> /dev/null
            start=$(value start_cycles "$name.model")
            "$FIRMWARE" "${SETTINGS[@]}" --ppm $ppm --dc-seed $seed --align-start-cycles "$start" > "$name.aligned" 2> /dev/null
            "$FIRMWARE" "${SETTINGS[@]}" --ppm $ppm --dc-seed $seed > "$name.plain" 2> /dev/null
            words=$(value wake_words "$name.model")
            [[ -n $start && -n $words && $(value sequencer_words "$name.aligned") == "$words" ]] || aligned=no
            [[ $(value sequencer_words "$name.plain") != "$words" ]] && differs=yes
        done
    done
    pass firmware_aligned_model_words "$aligned"
    pass firmware_unaligned_differs "$differs"
    pass firmware_aligned_start_moves "$([[ $(value start_cycles "$OUT/wake_1_200.model") == 25 &&
        $(value start_cycles "$OUT/wake_1_200.aligned") == 73 && $(value aligned_bits "$OUT/wake_1_200.aligned") == 384 &&
        $(value aligned_prbs_phase "$OUT/wake_1_200.aligned") == 805305978 ]] && echo yes)"
    refused() { "$FIRMWARE" "${SETTINGS[@]}" --align-start-cycles "$1" > /dev/null 2>&1 || echo yes; }
    pass firmware_align_negative_fails "$(refused -1)"
    pass firmware_align_garbled_fails "$(refused 2x)"
    pass firmware_align_after_own_start_fails "$(refused 100000)"
else
    echo "FAIL firmware_aligned_run"
fi

# A MISSING TABLE FOLDER FAILS
pass firmware_no_tables_fails "$(bash benches/firmware.sh "$OUT/none" "$OUT/run2" > /dev/null 2>&1 || echo yes)"
