#!/bin/bash
set -euo pipefail

ROOT=$PWD

source "$ROOT/benches/ngspice.sh"

BENCH=dcseeds
fail() { echo "$BENCH: $*" >&2; exit 1; }

# MEASUREMENTS

# Seed and signed value of the largest magnitude, the first on a tie: stdin rows "seed value"
worst_abs() {
    awk -v number="$NUMBER" '
        NF != 2 || $1 !~ /^[1-9][0-9]*$/ || $2 !~ number { print "dcseeds: garbled row " $0 > "/dev/stderr"; bad = 1; exit }
        { v = $2 < 0 ? -$2 : $2; if (!n++ || v > top) { top = v; seed = $1; signed = $2 } }
        END { if (bad || !n) exit 1; print seed, signed }'
}

# Seed and value of the lowest, the first on a tie: stdin rows "seed value"
lowest() {
    awk -v number="$NUMBER" '
        NF != 2 || $1 !~ /^[1-9][0-9]*$/ || $2 !~ number { print "dcseeds: garbled row " $0 > "/dev/stderr"; bad = 1; exit }
        { if (!n++ || $2 + 0 < low) { low = $2 + 0; seed = $1; kept = $2 } }
        END { if (bad || !n) exit 1; print seed, kept }'
}

# Mean and sample sigma, from two rows or more: stdin rows "seed value"
mean_sigma() {
    awk -v number="$NUMBER" '
        NF != 2 || $1 !~ /^[1-9][0-9]*$/ || $2 !~ number { print "dcseeds: garbled row " $0 > "/dev/stderr"; bad = 1; exit }
        { x[++n] = $2; sum += $2 }
        END {
            if (bad) exit 1
            if (n < 2) { print "dcseeds: " n + 0 " rows, too few for a sigma" > "/dev/stderr"; exit 1 }
            mean = sum / n
            for (k = 1; k <= n; k++) squares += (x[k] - mean) ^ 2
            printf "%.9e %.9e\n", mean, sqrt(squares / (n - 1)) }'
}

# A level in sigmas, signed: level sigma
in_sigma() {
    [[ $1 =~ $NUMBER && $2 =~ $NUMBER ]] || { echo "dcseeds: no margin from '$1' over '$2'" >&2; return 1; }
    awk -v level="$1" -v sigma="$2" 'BEGIN {
        if (sigma <= 0) { print "dcseeds: sigma " sigma " is not positive" > "/dev/stderr"; exit 1 }
        printf "%.2f\n", level / sigma }'
}

# Sink at 0 uA over the seeds, with the nominal die's against their sigma: nominal sink in A,
# stdin rows "seed sink" in A
sink_figures() {
    local nominal=$1 rows spread low margin nominal_margin
    rows=$(cat)
    spread=$(mean_sigma <<< "$rows") || return 1
    low=$(lowest <<< "$rows") || return 1
    margin=$(in_sigma "${spread% *}" "${spread#* }") || return 1
    nominal_margin=$(in_sigma "$nominal" "${spread#* }") || return 1
    awk '{ printf "seed_%s_sink_0ua_ua = %.3f\n", $1, $2 * 1e6 }' <<< "$rows"
    awk -v m="${spread% *}" -v s="${spread#* }" -v l="${low#* }" -v n="$nominal" 'BEGIN {
        printf "sink_0ua_mean_ua = %.3f\nsink_0ua_sigma_ua = %.3f\n", m * 1e6, s * 1e6
        printf "sink_0ua_lowest_ua = %.3f\nsink_0ua_nominal_ua = %.3f\n", l * 1e6, n * 1e6 }'
    echo "sink_0ua_lowest_seed = ${low% *}"
    awk '$2 < 1e-6 { n++ } END { print "sink_cutoff_seeds = " n + 0 }' <<< "$rows"
    echo "sink_0ua_margin_sigma = $margin"
    echo "sink_0ua_nominal_margin_sigma = $nominal_margin"
}

# Mid mode's balance less normal mode's over the seeds at one current: current, stdin rows
# "seed step" in mV
mid_less_normal_figures() {
    local current=$1 rows spread worst
    [[ $current == 100ua || $current == 1ma ]] || { echo "dcseeds: no current $current" >&2; return 1; }
    rows=$(cat)
    spread=$(mean_sigma <<< "$rows") || return 1
    worst=$(worst_abs <<< "$rows") || return 1
    awk -v m="${spread% *}" -v s="${spread#* }" -v w="${worst#* }" -v name="mid_less_normal_$current" 'BEGIN {
        printf "%s_mean_mv = %.3f\n%s_sigma_mv = %.3f\n", name, m, name, s
        printf "%s_worst_mv = %.3f\n%s_worst_signed_mv = %.3f\n", name, w < 0 ? -w : w, name, w }'
    echo "mid_less_normal_${current}_worst_seed = ${worst% *}"
}

# SELF-TEST
self_test() {
    local dir spread status=0
    dir=$(mktemp -d)
    trap 'rm -rf "$dir"' RETURN

    check worst_negative_last "$(same "$(printf '1 3.5\n2 -7.25\n3 1\n' | worst_abs)" "2 -7.25")"
    check worst_negative_first "$(same "$(printf '2 -7.25\n1 3.5\n3 1\n' | worst_abs)" "2 -7.25")"
    check worst_positive_last "$(same "$(printf '4 -4\n9 6.5\n' | worst_abs)" "9 6.5")"
    check worst_positive_first "$(same "$(printf '9 6.5\n4 -4\n' | worst_abs)" "9 6.5")"
    check worst_tie_first "$(same "$(printf '5 -2\n6 2\n' | worst_abs)" "5 -2")"
    check worst_garbled "$(fails worst_abs <<< $'1 3\n2 4.x')"
    check worst_no_seed "$(fails worst_abs <<< $'1 3\n4.5')"
    check worst_empty "$(fails worst_abs < /dev/null)"
    check lowest_last "$(same "$(printf '1 12.5e-6\n2 0.5e-6\n' | lowest)" "2 0.5e-6")"
    check lowest_first "$(same "$(printf '2 0.5e-6\n1 12.5e-6\n' | lowest)" "2 0.5e-6")"
    check lowest_negative "$(same "$(printf '1 -1e-9\n2 3e-6\n' | lowest)" "1 -1e-9")"
    check lowest_garbled "$(fails lowest <<< $'1 3e-6\n2 x')"

    # 6, 10 and 14: mean 10, sample sigma 4 (3.27 over n)
    spread=$(printf '1 6e-6\n2 10e-6\n3 14e-6\n' | mean_sigma)
    check spread_mean "$(near "${spread% *}" 10e-6 1e-12)"
    check spread_sigma "$(near "${spread#* }" 4e-6 1e-12)"
    spread=$(printf '3 -6\n1 -14\n2 -10\n' | mean_sigma)
    check spread_negative_mean "$(near "${spread% *}" -10 1e-9)"
    check spread_negative_sigma "$(near "${spread#* }" 4 1e-9)"
    check spread_garbled "$(fails mean_sigma <<< $'1 6\n2 1x0')"
    check spread_bad_seed "$(fails mean_sigma <<< $'1 6\n2.5 3')"
    check spread_one_row "$(fails mean_sigma <<< '1 6')"
    check spread_empty "$(fails mean_sigma < /dev/null)"

    check margin_known "$(same "$(in_sigma 10.8e-6 3.6e-6)" 3.00)"
    check margin_negative "$(same "$(in_sigma -6 2)" -3.00)"
    check margin_zero_sigma "$(fails in_sigma 5 0)"
    check margin_negative_sigma "$(fails in_sigma 5 -2)"
    check margin_garbled "$(fails in_sigma 5x 2)"
    check margin_no_sigma "$(fails in_sigma 5 '')"

    # 0.5, 4.5, 4.5 and 4.5 uA: mean 3.5, sigma 2 (1.73 over n), nominal 7 uA
    printf '1 0.5e-6\n2 4.5e-6\n3 4.5e-6\n4 4.5e-6\n' | sink_figures 7e-6 > "$dir/sink.txt"
    check sink_seed "$(same "$(value seed_1_sink_0ua_ua "$dir/sink.txt")" 0.500)"
    check sink_mean "$(same "$(value sink_0ua_mean_ua "$dir/sink.txt")" 3.500)"
    check sink_sigma "$(same "$(value sink_0ua_sigma_ua "$dir/sink.txt")" 2.000)"
    check sink_margin "$(same "$(value sink_0ua_margin_sigma "$dir/sink.txt")" 1.75)"
    check sink_nominal "$(same "$(value sink_0ua_nominal_ua "$dir/sink.txt")" 7.000)"
    check sink_nominal_margin "$(same "$(value sink_0ua_nominal_margin_sigma "$dir/sink.txt")" 3.50)"
    check sink_lowest_first "$(same "$(value sink_0ua_lowest_seed "$dir/sink.txt")" 1)"
    check sink_lowest_value "$(same "$(value sink_0ua_lowest_ua "$dir/sink.txt")" 0.500)"
    printf '1 4.5e-6\n2 4.5e-6\n3 4.5e-6\n4 0.5e-6\n' | sink_figures 7e-6 > "$dir/sink.txt"
    check sink_lowest_last "$(same "$(value sink_0ua_lowest_seed "$dir/sink.txt")" 4)"
    check sink_one_cutoff "$(same "$(value sink_cutoff_seeds "$dir/sink.txt")" 1)"
    printf '1 0.9e-6\n2 1.0e-6\n3 1.1e-6\n4 -0.2e-6\n' | sink_figures 7e-6 > "$dir/sink.txt"
    check sink_cutoff_edge "$(same "$(value sink_cutoff_seeds "$dir/sink.txt")" 2)"
    check sink_negative "$(same "$(value seed_4_sink_0ua_ua "$dir/sink.txt")" -0.200)"
    check sink_garbled_nominal "$(fails sink_figures 7e-x6 <<< $'1 1e-6\n2 2e-6')"
    check sink_no_nominal "$(fails sink_figures '' <<< $'1 1e-6\n2 2e-6')"
    check sink_garbled_row "$(fails sink_figures 7e-6 <<< $'1 1e-6\n2 2e-6 3')"
    check sink_one_seed "$(fails sink_figures 7e-6 <<< '1 1e-6')"

    # -3.5, 0.5, 0.5 and 0.5 mV: mean -0.5, sigma 2, worst -3.5 on seed 1; then negated and last
    printf '1 -3.5\n2 0.5\n3 0.5\n4 0.5\n' | mid_less_normal_figures 100ua > "$dir/mid.txt"
    check mid_mean "$(same "$(value mid_less_normal_100ua_mean_mv "$dir/mid.txt")" -0.500)"
    check mid_sigma "$(same "$(value mid_less_normal_100ua_sigma_mv "$dir/mid.txt")" 2.000)"
    check mid_worst "$(same "$(value mid_less_normal_100ua_worst_mv "$dir/mid.txt")" 3.500)"
    check mid_worst_signed "$(same "$(value mid_less_normal_100ua_worst_signed_mv "$dir/mid.txt")" -3.500)"
    check mid_worst_first "$(same "$(value mid_less_normal_100ua_worst_seed "$dir/mid.txt")" 1)"
    printf '1 -0.5\n2 -0.5\n3 -0.5\n4 3.5\n' | mid_less_normal_figures 1ma > "$dir/mid.txt"
    check mid_mean_positive "$(same "$(value mid_less_normal_1ma_mean_mv "$dir/mid.txt")" 0.500)"
    check mid_worst_positive "$(same "$(value mid_less_normal_1ma_worst_signed_mv "$dir/mid.txt")" 3.500)"
    check mid_worst_last "$(same "$(value mid_less_normal_1ma_worst_seed "$dir/mid.txt")" 4)"
    check mid_bad_current "$(fails mid_less_normal_figures 10ua <<< $'1 1\n2 2')"
    check mid_garbled "$(fails mid_less_normal_figures 1ma <<< $'1 1\n2 -')"
    check mid_empty "$(fails mid_less_normal_figures 1ma < /dev/null)"

    # out = 1 mV + 1 mV/ns from 0 to 10 ns, sink = 100 uA falling 1 uA/ns
    awk 'BEGIN { print " time out sink"; for (k = 0; k <= 100; k++) { t = k * 1e-10; printf " %.8e %.8e %.8e\n", t, 1e-3 + t * 1e6, 1e-4 - t * 1e3 } }' > "$dir/wave.txt"
    check sample_between "$(near "$(sample_at "$dir/wave.txt" 2 2.55e-9)" 3.55e-3 1e-12)"
    check sample_sink "$(near "$(sample_at "$dir/wave.txt" 3 7.05e-9)" 92.95e-6 1e-13)"
    check sample_first "$(near "$(sample_at "$dir/wave.txt" 2 0)" 1e-3 1e-12)"
    check sample_last "$(near "$(sample_at "$dir/wave.txt" 2 10e-9)" 11e-3 1e-12)"
    check sample_after_end "$(fails sample_at "$dir/wave.txt" 2 10.01e-9)"
    check sample_no_column "$(fails sample_at "$dir/wave.txt" 4 1e-9)"
    sed '20s/e-03/x-03/' "$dir/wave.txt" > "$dir/garbled.txt"
    check sample_garbled "$(fails sample_at "$dir/garbled.txt" 2 5e-9)"
    awk 'NR != 30' "$dir/wave.txt" | awk 'NR == 40 { print; print } NR != 40' > "$dir/repeat.txt"
    check sample_time_repeats "$(fails sample_at "$dir/repeat.txt" 2 5e-9)"
    tail -n +3 "$dir/wave.txt" > "$dir/late.txt"
    check sample_before_start "$(fails sample_at "$dir/late.txt" 2 0)"
    check sample_no_file "$(fails sample_at "$dir/none.txt" 2 0)"
    return $status
}

if [[ ${1:-} == --self-test ]]; then
    self_test
    exit
fi

# SETUP
OUT=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
bench_inputs
[[ -f $ROOT/benches/dcseeds_balance.sh && -f $ROOT/benches/dcseeds_front_end.inc ]] || fail "run from the project root"
run_folder "$OUT" || fail "no run folder in $OUT"
rm -rf "$OUT/balance"
START=$(date +%s)

# WAKE-UP TIMING
# Preset 41 ns, fast mode 160 ns and mid mode 1093.12 ns (MID_WORDS, 854 words) as the sequencer's
# defaults. Calibration mutes the s2d for 100 ns after mid mode, the CDR starts
# 50 ns after calibration, and the PRBS check 300 ns after the CDR. At the worst seed at tt a step
# limit of 100 ps moved every error by under 10 uV from 50 ps, at 60% of the time.
MID=${DCSEEDS_MID_S:-1093.12e-9}
MAX_STEP=${DCSEEDS_MAX_STEP_S:-100e-12}
[[ $MID =~ $NUMBER && $MAX_STEP =~ $NUMBER ]] || fail "DCSEEDS_MID_S and DCSEEDS_MAX_STEP_S must be numbers of seconds"
FAST_END=201e-9
MID_END=$(calc "$FAST_END + $MID")
CDR_STEP=$(calc "$MID_END + 150e-9")
PRBS_STEP=$(calc "$CDR_STEP + 300e-9")
STOP=$(calc "$PRBS_STEP + 5e-9")

# 1. BALANCE OF EACH MODE ON EVERY SEED
/usr/bin/time -f "%U %S" -o "$RUN/balance.cpu" bash "$ROOT/benches/dcseeds_balance.sh" "$OUT/balance" \
    > "$RUN/balance.log" 2>&1 || { cat "$RUN/balance.log" >&2; fail "the balance runs failed"; }
BALANCE=$OUT/balance/balance.txt
SEEDS=$(value seeds "$BALANCE") || fail "no seed count in $BALANCE"
[[ $SEEDS =~ ^[1-9][0-9]*$ ]] || fail "bad seed count $SEEDS in $BALANCE"

# Rows "seed value" of one figure over the seeds
column() {
    local figure=$1 seed number
    for ((seed = 1; seed <= SEEDS; seed++)); do
        number=$(value "seed_${seed}_$figure" "$BALANCE") || return 1
        echo "$seed $number"
    done
}

for figure in fast_100ua_a fast_100ua_mv mid_100ua_a mid_100ua_mv mid_less_normal_100ua_mv \
    fast_1ma_a fast_1ma_mv mid_1ma_a mid_1ma_mv mid_less_normal_1ma_mv; do
    column $figure > "$RUN/column.txt" || fail "a seed's $figure is missing from $BALANCE"
    awk -v name="$figure" '{ print "seed_" $1 "_" name " = " $2 }' "$RUN/column.txt"
done > "$OUT/steps.txt"

# 2. WORST SEEDS
# The worst seed of a current is the one with the largest fast-mode step at the postamp.
declare -A WORST
for current in 100ua 1ma; do
    for mode in fast mid; do
        worst=$(column ${mode}_${current}_mv | worst_abs) || fail "no worst $mode step at $current"
        echo "step_${mode}_${current}_mv = $(awk -v v="${worst#* }" 'BEGIN { printf "%.3f", v < 0 ? -v : v }')"
        echo "step_${mode}_${current}_signed_mv = $(awk -v v="${worst#* }" 'BEGIN { printf "%.3f", v }')"
        echo "step_${mode}_${current}_seed = ${worst% *}"
        if [[ $mode == fast ]]; then WORST[$current]=${worst% *}; fi
        worst=$(column ${mode}_${current}_a | worst_abs) || fail "no worst $mode sink step at $current"
        echo "step_${mode}_${current}_ua = $(awk -v v="${worst#* }" 'BEGIN { printf "%.3f", (v < 0 ? -v : v) * 1e6 }')"
    done
done > "$RUN/worst.txt"

# 3. MID LESS NORMAL
for current in 100ua 1ma; do
    column mid_less_normal_${current}_mv | mid_less_normal_figures $current || fail "no mid-mode spread at $current"
done >> "$RUN/worst.txt"

# 4. OFFSET AND SINK AT 0 UA
# A sink under 1 uA counts as cut off. In weak inversion its transconductance is then under a
# tenth of the nominal die's, whose sink carries about 11 uA at 0 uA.
offset=$(column normal_0ua_out_v | worst_abs) || fail "no worst offset at 0 uA"
nominal=$(value nominal_normal_0ua_sink_a "$BALANCE") || fail "no nominal sink at 0 uA in $BALANCE"
{
    awk -v v="${offset#* }" 'BEGIN { printf "offset_0ua_mv = %.3f\noffset_0ua_signed_mv = %.3f\n", (v < 0 ? -v : v) * 1e3, v * 1e3 }'
    echo "offset_0ua_seed = ${offset% *}"
    column normal_0ua_sink_a | sink_figures "$nominal" || fail "no sink spread at 0 uA"
} >> "$RUN/worst.txt"

# 5. WAKE-UP AT THE WORST SEED
# From the operating point with preset high, through preset, fast and mid mode into normal
# mode, at the average photocurrent alone, since the pattern's share comes from the model.
wake_deck() {
    local name=$1 seed=$2 current=$3
    cat <<DECK
GIRTA DC loop wake-up at seed $seed, $name
.include $HEADER
.include $OUT/balance/run/seed_$seed.cells
.include $ROOT/benches/dcseeds_front_end.inc
* rshunt as in the balance decks, whose operating points these transients are read against. Under
* trapezoidal integration seed 6's wake-up at ff and 100 uA stopped on a time step too small where
* preset ends; Gear runs through, as in the wakedata decks.
.options reltol=3e-4 rshunt=1e12 method=gear

Ipd 0 in dc $current
Vpreset preset 0 pwl(0 {vdd} 41n {vdd} 41.02n 0)
Vfast fast 0 pwl(0 0 41n 0 41.02n {vdd} $FAST_END {vdd} $(calc "$FAST_END + 20e-12") 0)
Vmid mid 0 pwl(0 0 $FAST_END 0 $(calc "$FAST_END + 20e-12") {vdd} $MID_END {vdd} $(calc "$MID_END + 20e-12") 0)
Vmute mute 0 pwl(0 0 $MID_END 0 $(calc "$MID_END + 20e-12") {vdd} $(calc "$MID_END + 100e-9") {vdd} $(calc "$MID_END + 100.02e-9") 0)

.control
set wr_singlescale
set wr_vecnames
save v(pop) v(pon) i(vsink)
tran 1p $STOP 0 $MAX_STEP
let out = v(pop) - v(pon)
let sink = i(vsink)
wrdata $name.txt out sink
echo "dcseeds_end $name"
.endc
.end
DECK
}

for current in 100ua 1ma; do
    [[ $current == 1ma ]] && amps=1e-3 || amps=1e-4
    wake_deck wake_$current "${WORST[$current]}" $amps > "$RUN/wake_$current.sp"
    ( spice_run "$RUN" wake_$current && grep -q "^dcseeds_end wake_$current" "$RUN/wake_$current.log" ) &
done
wait -n || fail "a wake-up transient failed, see $RUN"
wait -n || fail "a wake-up transient failed, see $RUN"

for current in 100ua 1ma; do
    seed=${WORST[$current]}
    out=$(value "seed_${seed}_normal_${current}_out_v" "$BALANCE") || fail "no normal-mode balance at seed $seed"
    sink=$(value "seed_${seed}_normal_${current}_sink_a" "$BALANCE") || fail "no normal-mode sink at seed $seed"
    echo "wake_${current}_seed = $seed"
    for instant in fast_end:$FAST_END mid_end:$MID_END cdr:$CDR_STEP prbs:$PRBS_STEP; do
        at=${instant#*:}
        name=${instant%:*}
        here=$(sample_at "$RUN/wake_$current.txt" 2 "$at") || fail "no output at $at s in wake_$current"
        error=$(calc "($here - $out) * 1e3")
        if [[ $name == cdr || $name == prbs ]]; then
            awk -v v="$error" -v n="${name}_error_$current" 'BEGIN { printf "%s_mv = %.3f\n%s_signed_mv = %.3f\n", n, v < 0 ? -v : v, n, v }'
        else
            awk -v v="$error" -v n="${name}_error_$current" 'BEGIN { printf "%s_mv = %.3f\n", n, v }'
        fi
        here=$(sample_at "$RUN/wake_$current.txt" 3 "$at") || fail "no sink current at $at s in wake_$current"
        awk -v v="$here" -v s="$sink" -v n="${name}_sink_error_$current" 'BEGIN { printf "%s_ua = %.3f\n", n, (v - s) * 1e6 }'
    done
done > "$RUN/wake.txt"

# SUMMARY
# worst_seed is the seed of the larger of the two currents' worst fast-mode steps.
cat "$OUT/steps.txt" "$RUN/worst.txt" "$RUN/wake.txt"
worst=$(printf '%s %s\n' "${WORST[100ua]}" "$(value step_fast_100ua_signed_mv "$RUN/worst.txt")" \
    "${WORST[1ma]}" "$(value step_fast_1ma_signed_mv "$RUN/worst.txt")" | worst_abs) || fail "no worst seed"
echo "worst_seed = ${worst% *}"
awk -v m="$MID" 'BEGIN { printf "mid_ns = %.1f\n", m * 1e9 }'
awk -v m="$MAX_STEP" 'BEGIN { printf "max_step_ps = %.0f\n", m * 1e12 }'
echo "seeds = $SEEDS"
cat "$RUN"/*.cpu | awk '{ s += $1 + $2 } END { printf "dcseeds_cpu_s = %.0f\n", s }'
echo "dcseeds_wall_s = $(( $(date +%s) - START ))"
