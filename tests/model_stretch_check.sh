#!/usr/bin/env bash
# Checks of the worst-of and spread figures of girta_model ber and jtol on the synthetic tables.
cd "$(dirname "$0")/.." || exit 1
MODEL=build/bin/girta_model
TABLES=tests/cases/model_synthetic
[[ -x $MODEL ]] || { echo "FAIL model_stretch_built"; exit 1; }
OUT=$(mktemp -d)
trap 'rm -rf "$OUT"' EXIT

pass() { if [[ $2 == yes ]]; then echo "PASS $1"; else echo "FAIL $1"; fi; }
value() { awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$2"; }
same() { awk -v a="$1" -v b="$2" 'BEGIN { print (a != "" && b != "" && a - b < 1e-3 && b - a < 1e-3) ? "yes" : "no" }'; }

# BER SPREAD IN BOTH ORDERS
# Seeds 1, 4 and 7 gave three unequal estimates on these tables (codes 10, 9 and 8) until the lock
# detector judged each window a word after its end. They now give codes 9, 10 and 9, so 1 and 7
# tie and model_ber_either_order is a listed miss. Seeds 5, 1 and 4 below give 8, 9 and 10.
$MODEL ber --char $TABLES --seeds 1,4,7 > "$OUT/forward.txt" 2> "$OUT/forward.log"
$MODEL ber --char $TABLES --seeds 7,4,1 > "$OUT/backward.txt" 2> "$OUT/backward.log"
read -r highest highest_seed lowest lowest_seed < <(awk '/ log10 / {
    seed = $4; sub(",", "", seed)
    if (n == 0 || $NF > high) { high = $NF; high_seed = seed }
    if (n == 0 || $NF < low) { low = $NF; low_seed = seed }
    ++n } END { if (n == 3) print high, high_seed, low, low_seed }' "$OUT/forward.log")
pass model_ber_worst_of_seeds "$(same "$(value ber_log10 "$OUT/forward.txt")" "$highest")"
pass model_ber_worst_seed "$([[ -n $highest_seed && $(value worst_seed "$OUT/forward.txt") == "$highest_seed" ]] && echo yes)"
pass model_ber_best_of_seeds "$(same "$(value best_log10 "$OUT/forward.txt")" "$lowest")"
pass model_ber_best_seed "$([[ -n $lowest_seed && $(value best_seed "$OUT/forward.txt") == "$lowest_seed" ]] && echo yes)"
pass model_ber_spread_unequal "$([[ -n $highest && $(same "$highest" "$lowest") == no ]] && echo yes)"
pass model_ber_either_order "$(cmp -s "$OUT/forward.txt" "$OUT/backward.txt" && echo yes)"
# Three seeds in one order and the other: name forward backward "codes " worst best
three_seeds() {
    local name=$1 forward=$2 backward=$3 expected=$4 worst=$5 best=$6 codes
    $MODEL ber --char $TABLES --seeds "$forward" > "$OUT/${name}_forward.txt" 2> "$OUT/${name}_forward.log"
    $MODEL ber --char $TABLES --seeds "$backward" > "$OUT/${name}_backward.txt" 2> /dev/null
    codes=$(awk '/ log10 / { code = $6; sub(",", "", code); printf "%s ", code }' "$OUT/${name}_forward.log")
    pass model_ber_${name}_codes "$([[ $codes == "$expected" ]] && echo yes)"
    pass model_ber_${name}_worst_seed "$([[ $(value worst_seed "$OUT/${name}_forward.txt") == "$worst" ]] && echo yes)"
    pass model_ber_${name}_best_seed "$([[ $(value best_seed "$OUT/${name}_forward.txt") == "$best" ]] && echo yes)"
    pass model_ber_${name}_either_order "$([[ -s $OUT/${name}_forward.txt ]] &&
        cmp -s "$OUT/${name}_forward.txt" "$OUT/${name}_backward.txt" && echo yes)"
}
# Seeds 1 and 2 tie at code 9, so three checks of this case are listed misses.
three_seeds unequal 1,4,2 2,4,1 "8 9 10 " 1 2
three_seeds spread 5,1,4 4,1,5 "8 9 10 " 5 4
pass model_ber_left_out_named "$(grep -q '^# left out: code dither.*DC error at READY.*data shift.*clock.*slicers' "$OUT/forward.txt" && echo yes)"

# JTOL WORST OF THE PPM
$MODEL jtol --char $TABLES --ppm 0,200,-200 --bits 20000 --halvings 3 > "$OUT/jtol.txt" 2> /dev/null
lowest=$(awk '$1 ~ /^uipp_.*ppm$/ { if (n == 0 || $3 < low) low = $3; ++n } END { if (n == 3) print low }' "$OUT/jtol.txt")
pass model_jtol_worst_of_ppm "$(same "$(value jtol_uipp "$OUT/jtol.txt")" "$lowest")"
pass model_jtol_each_ppm "$([[ -n $(value uipp_0ppm "$OUT/jtol.txt") && -n $(value uipp_plus200ppm "$OUT/jtol.txt") &&
    -n $(value uipp_minus200ppm "$OUT/jtol.txt") ]] && echo yes)"
pass model_jtol_clock_named "$(grep -q '^# receiver clock ideal' "$OUT/jtol.txt" && echo yes)"

# A LANE THAT NEVER REACHES READY
# LOCK_TIMEOUT of one word stops every wake at LOCK: no SJ is tolerated and each bit is a coin toss.
$MODEL jtol --char $TABLES --ppm 0,200 --bits 1000 --write 0x05=1 > "$OUT/jtol_dead.txt" 2> /dev/null
status=$?
pass model_jtol_not_ready_runs "$([[ $status -eq 0 ]] && echo yes)"
pass model_jtol_not_ready_zero "$([[ $(value jtol_uipp "$OUT/jtol_dead.txt") == 0 && $(value uipp_0ppm "$OUT/jtol_dead.txt") == 0 &&
    $(value uipp_plus200ppm "$OUT/jtol_dead.txt") == 0 ]] && echo yes)"
pass model_jtol_not_ready_no_search "$([[ $(value trials "$OUT/jtol_dead.txt") == 2 ]] && echo yes)"
pass model_jtol_not_ready_named "$([[ $(grep -c '^# the logic never reached READY before SJ at' "$OUT/jtol_dead.txt") == 2 ]] && echo yes)"
$MODEL ber --char $TABLES --seeds 1,4 --write 0x05=1 > "$OUT/ber_dead.txt" 2> /dev/null
status=$?
pass model_ber_not_ready_half "$([[ $status -eq 0 && $(same "$(value ber_log10 "$OUT/ber_dead.txt")" -0.30103) == yes &&
    $(same "$(value best_log10 "$OUT/ber_dead.txt")" -0.30103) == yes ]] && echo yes)"
pass model_ber_not_ready_named "$(grep -q '^# the logic never reached READY with seed 4 (fail lock time-out)' "$OUT/ber_dead.txt" && echo yes)"

# GARBLED OPTIONS FAIL WITHOUT A FIGURE
for case in "ber --seeds 1,x" "ber --seeds 0" "ber --seeds 2,2" "ber --seed 3" "ber --dc-seed 9" "jtol --ppm 0,abc" \
    "jtol --ppm 0,0" "jtol --ppm 12.5" "jtol --bits 1e2" "ber --char $OUT/missing"; do
    read -r mode option argument <<< "$case"
    if [[ $option == --char ]]; then
        $MODEL "$mode" "$option" "$argument" > "$OUT/garbled.txt" 2> /dev/null
    else
        $MODEL "$mode" --char $TABLES "$option" "$argument" > "$OUT/garbled.txt" 2> /dev/null
    fi
    status=$?
    pass "model_${mode}_rejects_${option#--}_${argument##*/}" "$([[ $status -ne 0 && ! -s $OUT/garbled.txt ]] && echo yes)"
done
