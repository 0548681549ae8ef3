#!/bin/bash
set -euo pipefail

ROOT=$PWD

source "$ROOT/benches/ngspice.sh"

BENCH=dcseeds
fail() { echo "$BENCH: $*" >&2; exit 1; }

# MEASUREMENTS

# Postamp output and sink current at one point of a DC sweep: file current. The file holds the
# sweep, the output and the sink as wrdata writes them, and the point must be on the sweep once.
balance_at() {
    local file=$1 current=$2
    [[ -s $file ]] || fail "$file is missing or empty"
    [[ $current =~ $NUMBER ]] || fail "bad sweep point: $current"
    awk -v number="$NUMBER" -v at="$current" -v file="$file" '
        NR == 1 && $1 !~ number { next }
        NF != 3 { print "dcseeds: " file " line " NR ": " NF " columns, not 3" > "/dev/stderr"; bad = 1; exit }
        {
            for (k = 1; k <= 3; k++)
                if ($k !~ number) { print "dcseeds: " file " line " NR ": garbled number " $k > "/dev/stderr"; bad = 1; exit }
            d = $1 - at
            if (d < 0) d = -d
            if (d <= 1e-9) { out = $2; sink = $3; found++ }
        }
        END {
            if (bad) exit 1
            if (found != 1) { print "dcseeds: " file " holds " found + 0 " points at " at " A, not one" > "/dev/stderr"; exit 1 }
            printf "%.9e %.9e\n", out, sink
        }' "$file"
}

# Figures of one seed from its four sweeps: seed folder. Prints each balance, then each mode's
# step against normal mode at the same average current (sink in A, postamp output in mV). Mid
# mode's step in mV is printed twice, the second time as mid_less_normal.
seed_figures() {
    local seed=$1 folder=$2 mode current point normal here
    [[ $seed =~ ^[1-9][0-9]*$ ]] || fail "bad seed: $seed"
    normal=$(balance_at "$folder/seed_${seed}_zero.txt" 0) || return 1
    echo "seed_${seed}_normal_0ua_out_v = ${normal% *}"
    echo "seed_${seed}_normal_0ua_sink_a = ${normal#* }"
    for current in 100ua 1ma; do
        [[ $current == 1ma ]] && point=1e-3 || point=1e-4
        normal=$(balance_at "$folder/seed_${seed}_normal.txt" $point) || return 1
        echo "seed_${seed}_normal_${current}_out_v = ${normal% *}"
        echo "seed_${seed}_normal_${current}_sink_a = ${normal#* }"
        for mode in mid fast; do
            here=$(balance_at "$folder/seed_${seed}_$mode.txt" $point) || return 1
            echo "seed_${seed}_${mode}_${current}_out_v = ${here% *}"
            echo "seed_${seed}_${mode}_${current}_sink_a = ${here#* }"
            awk -v a="$here" -v b="$normal" -v name="seed_${seed}_${mode}_${current}" -v mode="$mode" \
                -v clear="seed_${seed}_mid_less_normal_${current}_mv" 'BEGIN {
                split(a, x, " "); split(b, y, " ")
                printf "%s_a = %.6e\n%s_mv = %.6f\n", name, x[2] - y[2], name, (x[1] - y[1]) * 1e3
                if (mode == "mid") printf "%s = %.6f\n", clear, (x[1] - y[1]) * 1e3 }'
        done
    done
}

# Postamp output and sink current of the nominal die at 0 uA: folder
nominal_figures() {
    local folder=$1 zero
    zero=$(balance_at "$folder/nominal_sweep_zero.txt" 0) || return 1
    echo "nominal_normal_0ua_out_v = ${zero% *}"
    echo "nominal_normal_0ua_sink_a = ${zero#* }"
}

# SELF-TEST
self_test() {
    local dir status=0
    dir=$(mktemp -d)
    trap 'rm -rf "$dir"' RETURN
    sweep() {
        awk -v o0="$1" -v s0="$2" -v o1="$3" -v s1="$4" 'BEGIN {
            print " i-sweep         out             sink"
            for (k = 0; k <= 10; k++) {
                i = k * 1e-4
                printf " %.8e %.8e %.8e\n", i, (k == 10 ? o1 : o0 + 1e-5 * k), (k == 10 ? s1 : s0 + i) }
        }'
    }

    sweep -1.0e-3 10e-6 -0.2e-3 1.010e-3 > "$dir/seed_3_normal.txt"
    sweep 4.0e-3 12e-6 2.5e-3 1.0125e-3 > "$dir/seed_3_fast.txt"
    sweep -2.3e-3 10e-6 0.2e-3 1.010e-3 > "$dir/seed_3_mid.txt"
    printf ' i-sweep out sink\n 1.0e-04 -0.99e-03 1.1e-04\n 0.0e+00 -1.5e-03 9e-06\n' > "$dir/seed_3_zero.txt"
    check balance_first "$(same "$(balance_at "$dir/seed_3_normal.txt" 0)" "-1.000000000e-03 1.000000000e-05")"
    check balance_point "$(same "$(balance_at "$dir/seed_3_fast.txt" 1e-4)" "4.010000000e-03 1.120000000e-04")"
    check balance_last "$(same "$(balance_at "$dir/seed_3_fast.txt" 1e-3)" "2.500000000e-03 1.012500000e-03")"
    check balance_off_sweep "$(fails balance_at "$dir/seed_3_fast.txt" 1.5e-4)"
    check balance_no_file "$(fails balance_at "$dir/none.txt" 0)"
    sed '3s/4.01/4.x1/' "$dir/seed_3_fast.txt" > "$dir/garbled.txt"
    check balance_garbled "$(fails balance_at "$dir/garbled.txt" 1e-3)"
    awk 'NR != 5' "$dir/seed_3_fast.txt" | sed '4s/ [^ ]*$//' > "$dir/short.txt"
    check balance_short_row "$(fails balance_at "$dir/short.txt" 1e-3)"
    cat "$dir/seed_3_fast.txt" <(tail -n 1 "$dir/seed_3_fast.txt") > "$dir/twice.txt"
    check balance_twice "$(fails balance_at "$dir/twice.txt" 1e-3)"

    # Fast mode holds 2 uA (100 uA) and 2.5 uA (1 mA) more sink and 5 and 2.7 mV more output
    seed_figures 3 "$dir" > "$dir/figures.txt"
    check step_fast_100ua_sink "$(same "$(value seed_3_fast_100ua_a "$dir/figures.txt")" 2.000000e-06)"
    check step_fast_100ua_out "$(same "$(value seed_3_fast_100ua_mv "$dir/figures.txt")" 5.000000)"
    check step_fast_1ma_sink "$(same "$(value seed_3_fast_1ma_a "$dir/figures.txt")" 2.500000e-06)"
    check step_fast_1ma_out "$(same "$(value seed_3_fast_1ma_mv "$dir/figures.txt")" 2.700000)"
    check step_mid_zero "$(same "$(value seed_3_mid_1ma_a "$dir/figures.txt")" 0.000000e+00)"
    check offset_0ua "$(same "$(value seed_3_normal_0ua_out_v "$dir/figures.txt")" -1.500000000e-03)"
    check sink_0ua "$(same "$(value seed_3_normal_0ua_sink_a "$dir/figures.txt")" 9.000000000e-06)"

    # Mid mode balances 1.3 mV under normal mode at 100 uA and 0.4 mV over it at 1 mA
    check mid_less_normal_100ua "$(same "$(value seed_3_mid_less_normal_100ua_mv "$dir/figures.txt")" -1.300000)"
    check mid_less_normal_1ma "$(same "$(value seed_3_mid_less_normal_1ma_mv "$dir/figures.txt")" 0.400000)"
    check mid_step_old_name "$(same "$(value seed_3_mid_100ua_mv "$dir/figures.txt")" -1.300000)"
    mkdir "$dir/mid_swapped"
    cp "$dir/seed_3_fast.txt" "$dir/seed_3_zero.txt" "$dir/mid_swapped"
    cp "$dir/seed_3_mid.txt" "$dir/mid_swapped/seed_3_normal.txt"
    cp "$dir/seed_3_normal.txt" "$dir/mid_swapped/seed_3_mid.txt"
    seed_figures 3 "$dir/mid_swapped" > "$dir/mid_swapped.txt"
    check mid_less_normal_swapped_100ua "$(same "$(value seed_3_mid_less_normal_100ua_mv "$dir/mid_swapped.txt")" 1.300000)"
    check mid_less_normal_swapped_1ma "$(same "$(value seed_3_mid_less_normal_1ma_mv "$dir/mid_swapped.txt")" -0.400000)"

    # Nominal die at 0 uA: 0.4 mV and 10.8 uA
    printf ' i-sweep out sink\n 1.0e-04 2.1e-03 1.1e-04\n 0.0e+00 0.4e-03 10.8e-06\n' > "$dir/nominal_sweep_zero.txt"
    nominal_figures "$dir" > "$dir/nominal.txt"
    check nominal_out "$(same "$(value nominal_normal_0ua_out_v "$dir/nominal.txt")" 4.000000000e-04)"
    check nominal_sink "$(same "$(value nominal_normal_0ua_sink_a "$dir/nominal.txt")" 1.080000000e-05)"
    check nominal_no_file "$(fails nominal_figures "$dir/mid_swapped")"
    sed -i '3s/10.8e-06/10.8e-0x/' "$dir/nominal_sweep_zero.txt"
    check nominal_garbled "$(fails nominal_figures "$dir")"
    printf ' i-sweep out sink\n 1.0e-04 2.1e-03 1.1e-04\n' > "$dir/nominal_sweep_zero.txt"
    check nominal_no_zero "$(fails nominal_figures "$dir")"

    # Normal and fast swapped, so every step changes sign
    mv "$dir/seed_3_normal.txt" "$dir/seed_3_keep.txt"
    cp "$dir/seed_3_fast.txt" "$dir/seed_3_normal.txt"
    cp "$dir/seed_3_keep.txt" "$dir/seed_3_fast.txt"
    seed_figures 3 "$dir" > "$dir/swapped.txt"
    check step_swapped_sink "$(same "$(value seed_3_fast_100ua_a "$dir/swapped.txt")" -2.000000e-06)"
    check step_swapped_out "$(same "$(value seed_3_fast_1ma_mv "$dir/swapped.txt")" -2.700000)"
    rm "$dir/seed_3_mid.txt"
    check figures_missing_mode "$(fails seed_figures 3 "$dir")"
    check figures_bad_seed "$(fails seed_figures x "$dir")"
    return $status
}

if [[ ${1:-} == --self-test ]]; then
    self_test
    exit
fi

# SETUP
# Usage: benches/dcseeds_balance.sh OUTDIR, with SIGNOFF_HEADER and SIGNOFF_NETLIST set. The
# netlist must carry no mismatch on dc_loop, tia_rgc or tia_replica, or build/bin/mismatch stops.
OUT=${1:?usage: benches/dcseeds_balance.sh OUTDIR}
bench_inputs
mismatch_tool
[[ -f $ROOT/benches/dcseeds_front_end.inc ]] || fail "run from the project root"
SEEDS=${DCSEEDS_SEEDS:-32}
[[ $SEEDS =~ ^[1-9][0-9]?$ ]] || fail "DCSEEDS_SEEDS must be 1 to 99, not $SEEDS"
SIGMA=0.015
CELLS="dc_loop tia_rgc tia_replica"
PARALLEL=2
run_folder "$OUT" || fail "no run folder in $OUT"
START=$(date +%s)

# DECK
# Decks run at reltol 3e-4, as in the slicer bench, where the default left the weak-inversion
# OTA up to 0.3 mV apart at the slicer from one deck to the next.
deck() {
    local name=$1 cells=$2 nodeset=${3:-} modes=${4:-normal mid fast zero} mode
    cat <<NET
GIRTA DC loop balance by mode, $name
.include $HEADER
.include $cells
.include $ROOT/benches/dcseeds_front_end.inc
* rshunt: seed 1's operating point at ff failed every stepping method without it, and it moves
* the balances by a few uV.
.options reltol=3e-4 rshunt=1e12

Ipd 0 in dc 100e-6
Vfast fast 0 0
Vmid mid 0 0
Vpreset preset 0 0
Vmute mute 0 0
NET
    if [[ -n $nodeset ]]; then echo ".include $nodeset"; fi
    echo
    echo ".control"
    if [[ -z $nodeset ]]; then
        echo "op"
        echo "print all > ${name}_op.txt"
    else
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        for mode in $modes; do
            case $mode in
            mid) printf 'alter vmid dc = %s\n' "$VDD" ;;
            fast) printf 'alter vmid dc = 0\nalter vfast dc = %s\n' "$VDD" ;;
            zero) printf 'alter vfast dc = 0\n' ;;
            esac
            [[ $mode == zero ]] && echo "dc Ipd 1e-4 0 -1e-4" || echo "dc Ipd 1e-4 1e-3 3e-4"
            echo "let out = v(pop) - v(pon)"
            echo "let sink = i(vsink)"
            echo "wrdata ${name}_$mode.txt out sink"
        done
    fi
    echo "echo \"dcseeds_end $name\""
    echo ".endc"
    echo ".end"
}

# NOMINAL OPERATING POINT
# A cold operating point of the loop takes gmin stepping, so the nominal one at 100 uA seeds
# every seed. Each mode is then swept from 100 uA to 1 mA in steps of 300 uA, and normal mode
# from 100 uA to 0. At ss a single step to 1 mA fell back on gmin stepping and cost three
# times as much.
deck nominal "$NETLIST" > "$RUN/nominal.sp"
simulate nominal
awk '$2 == "=" && $1 !~ /#/ && $3 ~ /^[-+0-9.eE]+$/ && $1 !~ /^(fast|mid|preset|mute)$/ {
        printf ".nodeset v(%s)=%s\n", $1, $3 }' "$RUN/nominal_op.txt" > "$RUN/nodeset.inc"
(( $(wc -l < "$RUN/nodeset.inc") > 100 )) || fail "no operating point in $RUN/nominal_op.txt"

# The nominal die's sink at 0 uA is swept from 100 uA as every seed's is.
deck nominal_sweep "$NETLIST" "$RUN/nodeset.inc" zero > "$RUN/nominal_sweep.sp"
simulate nominal_sweep
nominal_figures "$RUN" > "$RUN/nominal.txt" || fail "the nominal sweep left no figures"

# SEEDS
run_seed() {
    local seed=$1 name=seed_$1
    "$MISMATCH" --netlist "$NETLIST" --seed "$seed" --sigma $SIGMA --cells "$CELLS" \
        --out "$RUN/$name.cells" --list "$RUN/$name.devices" > "$RUN/$name.mismatch" \
        || fail "mismatch failed on seed $seed"
    deck $name "$RUN/$name.cells" "$RUN/nodeset.inc" > "$RUN/$name.sp"
    simulate $name
    seed_figures "$seed" "$RUN" > "$RUN/$name.txt" || fail "seed $seed left no figures"
}

each_seed $SEEDS $PARALLEL "$RUN"

# TABLES
{
    echo "seeds = $SEEDS"
    cat "$RUN/nominal.txt"
    for ((seed = 1; seed <= SEEDS; seed++)); do
        [[ -s $RUN/seed_$seed.txt ]] || fail "seed $seed left no figures"
        cat "$RUN/seed_$seed.txt"
    done
} > "$OUT/balance.txt"
{
    echo "# sink current at each mode's balance minus that at the normal-mode balance, same seed and average current, in A"
    echo "seeds = $SEEDS"
    for ((seed = 1; seed <= SEEDS; seed++)); do
        for figure in fast_100ua mid_100ua fast_1ma mid_1ma; do
            step=$(value seed_${seed}_${figure}_a "$OUT/balance.txt") || fail "no $figure step for seed $seed"
            echo "seed_${seed}_${figure}_a = $step"
        done
    done
} > "$OUT/dcseeds.txt"
cat "$RUN"/*.cpu | awk '{ s += $1 + $2 } END { printf "balance_cpu_s = %.1f\n", s }'
echo "balance_wall_s = $(( $(date +%s) - START ))"
