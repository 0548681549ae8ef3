#!/bin/bash
set -euo pipefail

ROOT=$PWD

source "$ROOT/benches/ngspice.sh"

BENCH=slicer
fail() { echo "$BENCH: $*" >&2; exit 1; }

# Threshold of a bisection in volts: name log from to halvings. The deck prints the bracket that
# was left, and a bracket against either end of the search means the threshold lies outside it,
# which returns 3. A bad or missing bracket stops the bench.
bisection() {
    local name=$1 file=$2 from=$3 to=$4 halvings=$5 lower upper status=0
    [[ $halvings =~ ^[1-9][0-9]?$ ]] || fail "bad number of halvings: $halvings"
    [[ $from =~ $NUMBER && $to =~ $NUMBER ]] || fail "bad search from $from to $to V"
    lower=$(value "${name}_lower_v" "$file") || exit 1
    upper=$(value "${name}_upper_v" "$file") || exit 1
    awk -v l="$lower" -v u="$upper" -v a="$from" -v b="$to" -v h="$halvings" 'BEGIN {
            w = b - a
            if (!(w > 0) || !(l < u) || u - l > w / 2 ^ h * (1 + 1e-6)) exit 2
            if (l <= a + w * 1e-9 || u >= b - w * 1e-9) exit 3
            printf "%.6e\n", (l + u) / 2 }' || status=$?
    case $status in
    0) ;;
    3) echo "slicer: $name in $file ends at its search limit ($from to $to V)" >&2; return 3 ;;
    *) fail "$name in $file has a bad bracket ($lower to $upper V for $from to $to V in $halvings halvings)" ;;
    esac
}

# Checks that each halving near the threshold followed the previous decision it was given:
# name log threshold previous. The log holds "name_halving middle prior level" a halving, and
# every middle within half the previous bit of the threshold must have a prior on the side of
# the previous bit's sign.
forced() {
    local name=$1 file=$2 threshold=$3 previous=$4
    [[ -s $file ]] || fail "$file is missing or empty"
    [[ $threshold =~ $NUMBER && $previous =~ $NUMBER ]] || fail "bad threshold $threshold or previous bit $previous"
    awk -v name="${name}_halving" -v number="$NUMBER" -v t="$threshold" -v p="$previous" -v half="$HALF" -v file="$file" '
        $1 != name { next }
        NF != 4 || $2 !~ number || $3 !~ number || $4 !~ number { print "slicer: garbled halving in " file ": " $0 > "/dev/stderr"; bad = 1; exit }
        { n++; d = $2 - t; if (d < 0) d = -d }
        d < (p < 0 ? -p : p) / 2 && (($3 > half) != (p > 0)) {
            print "slicer: the halving at " $2 " V in " file " followed a decision of " $3 " V, not the previous bit" > "/dev/stderr"; bad = 1; exit
        }
        d < (p < 0 ? -p : p) / 2 { near++ }
        END {
            if (bad) exit 1
            if (!near) { print "slicer: no halving in " file " lies near the threshold" > "/dev/stderr"; exit 1 }
        }' "$file" || exit 1
}

# The worse of two values, the larger magnitude and the first on a tie: a b
worse() {
    [[ $# == 2 && $1 =~ $NUMBER && $2 =~ $NUMBER ]] || fail "bad pair: $*"
    awk -v a="$1" -v b="$2" 'BEGIN { print ((b < 0 ? -b : b) > (a < 0 ? -a : a)) ? b : a }'
}

# Figures of one seed from a threshold after a one and after a zero, in mV: seed kind high low.
# The kind's own figure is the worse of the two and its memory the first less the second.
pair_figures() {
    local seed=$1 kind=$2 high=$3 low=$4 worst
    [[ $seed =~ ^[1-9][0-9]*$ && $kind =~ ^[a-z]+$ ]] || fail "bad seed $seed or figure $kind"
    worst=$(worse "$high" "$low") || exit 1
    awk -v seed="$seed" -v kind="$kind" -v h="$high" -v l="$low" -v worst="$worst" 'BEGIN {
        name = "seed_" seed "_" kind
        printf "%s_high_mv = %.3f\n%s_low_mv = %.3f\n", name, h * 1e3, name, l * 1e3
        printf "%s_mv = %.3f\n%s_memory_mv = %.3f\n", name, worst * 1e3, name, (h - l) * 1e3 }'
}

# Decision of a single-decision run, 1 when the output ends above half the supply: log half
decision() {
    local level
    level=$(value decision_level_v "$1") || exit 1
    awk -v v="$level" -v h="$2" 'BEGIN { print (v > h) ? 1 : 0 }'
}

# One step of the calibration's search in rtl/girta_calibration.sv: step code decision.
# Step 0 runs at code 0 and takes the sign from the decision (ones mean the threshold is low,
# so the trim raises it). Steps 1 to 5 each test one magnitude bit, from 4 down to 0, and keep
# it while the slicer still leans the way the sign corrects. Prints the next code, and after
# step 5 the final code and 1 if it ends at 31 with the slicer still one-sided, else 0.
search_next() {
    local step=$1 code=$2 decided=$3
    [[ $step =~ ^[0-5]$ && $code =~ ^-?[0-9]+$ && $decided =~ ^[01]$ ]] || fail "bad search step: $*"
    (( code >= -31 && code <= 31 )) || fail "code $code is outside the trim"
    if (( step == 0 )); then
        (( code == 0 )) || fail "the search starts at code $code, not 0"
        (( decided )) && echo 16 || echo -16
        return
    fi
    local sign=$(( code > 0 )) magnitude=${code#-} bit=$(( 16 >> (step - 1) )) lean
    (( code != 0 )) || fail "step $step runs at code 0, so its sign is lost"
    (( magnitude & bit )) || fail "step $step runs at code $code, which lacks its bit $bit"
    lean=$(( sign ? decided : !decided ))
    (( lean )) || magnitude=$(( magnitude - bit ))
    if (( step < 5 )); then
        magnitude=$(( magnitude + bit / 2 ))
        (( sign )) && echo $magnitude || echo $(( -magnitude ))
    else
        (( sign )) && code=$magnitude || code=$(( -magnitude ))
        echo "$code $(( magnitude == 31 ))"
    fi
}

# Largest magnitude of a column of numbers on stdin
worst_abs() {
    awk -v number="$NUMBER" '
        $1 !~ number || NF != 1 { print "slicer: garbled value " $0 > "/dev/stderr"; bad = 1; exit }
        { v = $1 < 0 ? -$1 : $1; if (!n++ || v > top) top = v }
        END { if (bad || !n) exit 1; printf "%.6g\n", top }'
}

# Sample standard deviation of a column of numbers on stdin
spread() {
    awk -v number="$NUMBER" '
        $1 !~ number || NF != 1 { print "slicer: garbled value " $0 > "/dev/stderr"; bad = 1; exit }
        { x[n++] = $1; s += $1 }
        END {
            if (bad || n < 2) exit 1
            for (k = 0; k < n; k++) q += (x[k] - s / n) ^ 2
            printf "%.6g\n", sqrt(q / (n - 1))
        }'
}

# Mean of a column of numbers on stdin
mean() {
    awk -v number="$NUMBER" '
        $1 !~ number || NF != 1 { print "slicer: garbled value " $0 > "/dev/stderr"; bad = 1; exit }
        { s += $1; n++ }
        END { if (bad || !n) exit 1; printf "%.6g\n", s / n }'
}

# Seed and signed value of the largest magnitude, the first on a tie: stdin rows "seed value"
worst_seed() {
    awk -v number="$NUMBER" '
        NF != 2 || $1 !~ /^[1-9][0-9]*$/ || $2 !~ number { print "slicer: garbled row " $0 > "/dev/stderr"; bad = 1; exit }
        { v = $2 < 0 ? -$2 : $2; if (!n++ || v > top) { top = v; seed = $1; signed = $2 } }
        END { if (bad || !n) exit 1; print seed, signed }'
}

# LOOP OFFSET
# The previous bit of the kept residual, the worse of the two: high low
kept_previous() {
    local kept
    kept=$(worse "$1" "$2") || exit 1
    [[ $kept == "$1" ]] && echo $PREVIOUS || echo -$PREVIOUS
}

# Offset that the DC loop holds at the TIA output, v(tout) less v(ref) in volts: log
loop_offset() {
    local tout ref
    tout=$(value loop_tout_v "$1") || exit 1
    ref=$(value loop_ref_v "$1") || exit 1
    calc "$tout - $ref"
}

# Loop figures of one seed in mV: seed released muted offset. The loop's share is the threshold
# with mute released less the one with mute asserted, both at the code found after the same
# previous bit.
loop_figures() {
    local seed=$1 released=$2 muted=$3 offset=$4
    [[ $seed =~ ^[1-9][0-9]*$ ]] || fail "bad seed $seed"
    [[ $released =~ $NUMBER && $muted =~ $NUMBER && $offset =~ $NUMBER ]] \
        || fail "bad loop figures of seed $seed: $released $muted $offset"
    awk -v name="seed_$seed" -v r="$released" -v m="$muted" -v o="$offset" 'BEGIN {
        printf "%s_muted_mv = %.3f\n%s_loop_share_mv = %.3f\n", name, m * 1e3, name, (r - m) * 1e3
        printf "%s_loop_offset_mv = %.3f\n", name, o * 1e3 }'
}

# IDLE SLICERS
# With its clock low and its trim at code 0 a slicer loads its inputs only through the input pair,
# the tail, the trim pair and the precharge of p and q, so the idle three keep just these, cut from
# the seed's own slicer with the trim DAC's decoder outputs on the rails as code 0 sets them. The
# decoder and latch of the full slicers made up 60% of the devices and moved no threshold.
slicer_load() {
    awk 'BEGIN { print ".subckt slicer_load inp inn clk vdd vss" }
        /^\.subckt slicer / { inside = 1; next }
        inside && /^\.ends/ { inside = 0 }
        inside && $1 ~ /^(Nntail|Nnin[12]|Nntr[pn]|Nprs[34]|R[np][0-4][ab]|R[np][ud]|Ct[np]|Cw([123]|21|22))$/ {
            if ($1 ~ /^R/ && $3 ~ /^h[12][0-4]$/) $3 = "vss"
            if ($1 ~ /^R/ && $3 ~ /^g[12][0-4]$/) $3 = "vdd"
            if ($1 ~ /^N/) devices++
            print
        }
        END { print ".ends slicer_load"; if (devices != 7) exit 1 }' "$1" \
        || fail "the input side of the slicer in $1 is not the seven devices the idle load expects"
}

# SEARCH AND CLOCK
SEEDS=${SLICER_SEEDS:-32}
SIGMA=0.015
CELLS="slicer s2d postamp dc_loop tia_rgc tia_replica"
OFFSET_LIMIT=0.128
OFFSET_HALVINGS=7
OFFSET_COARSE_HALVINGS=5
RESIDUAL_LIMIT=0.032
RESIDUAL_HALVINGS=8
RESIDUAL_COARSE_HALVINGS=3
MUTED_WINDOW=0.002
MUTED_HALVINGS=4
CLOCK_DELAY=10e-12
STOP=150e-12
MAX_STEP=2e-12
PARALLEL=2

# PREVIOUS DECISION
# A bisection decides twice at the lane's 160 ps clock period. The first decision takes the
# previous bit, 50 mV either side of the measured input (about half the lane's eye at tt), which
# ends 40 ps before the second clock edge. The prior is read 5 ps before that edge.
PREVIOUS=0.05
PERIOD=160e-12
EDGE=$(calc "$CLOCK_DELAY + $PERIOD")
PRIOR_AT=$(calc "$EDGE - 5e-12")
PAIR_STOP=$(calc "$EDGE + $STOP - $CLOCK_DELAY")

# SELF-TEST
self_test() {
    local dir status=0
    dir=$(mktemp -d)
    trap 'rm -rf "$dir"' RETURN
    # The whole search from decisions, one a step
    search() {
        local code=0 step decided=("$@")
        for step in 0 1 2 3 4 5; do code=$(search_next $step "${code% *}" "${decided[step]}") || return 1; done
        echo "$code"
    }

    # Exit status of a measurement, 0 when it passes
    outcome() { ( "$@" ) > /dev/null 2>&1 && echo 0 || echo $?; }

    printf 'offset_lower_v = -1.4e-02\noffset_upper_v = -1.2e-02\nresidual_lower_v = 2.5e-3\nresidual_upper_v = 3.0e-3\n' > "$dir/good.log"
    check bisection_negative "$(near "$(bisection offset "$dir/good.log" -0.128 0.128 7)" -1.3e-2 1e-9)"
    check bisection_positive "$(near "$(bisection residual "$dir/good.log" -0.032 0.032 7)" 2.75e-3 1e-9)"
    check bisection_window "$(near "$(bisection offset "$dir/good.log" -0.017 -0.009 2)" -1.3e-2 1e-9)"
    printf 'offset_lower_v = 0.126\noffset_upper_v = 0.128\n' > "$dir/top.log"
    check bisection_top_limit "$(same "$(outcome bisection offset "$dir/top.log" -0.128 0.128 7)" 3)"
    printf 'offset_lower_v = -0.128\noffset_upper_v = -0.126\n' > "$dir/bottom.log"
    check bisection_bottom_limit "$(same "$(outcome bisection offset "$dir/bottom.log" -0.128 0.128 7)" 3)"
    check bisection_window_edge "$(same "$(outcome bisection offset "$dir/good.log" -0.014 -0.006 2)" 3)"
    check bisection_one_short "$(same "$(outcome bisection residual "$dir/good.log" -0.032 0.032 8)" 1)"
    printf 'offset_lower_v = -0.05\noffset_upper_v = 0.05\n' > "$dir/wide.log"
    check bisection_unfinished "$(same "$(outcome bisection offset "$dir/wide.log" -0.128 0.128 7)" 1)"
    printf 'offset_lower_v = -1.2e-02\noffset_upper_v = -1.4e-02\n' > "$dir/reversed.log"
    check bisection_reversed "$(same "$(outcome bisection offset "$dir/reversed.log" -0.128 0.128 7)" 1)"
    check bisection_reversed_window "$(same "$(outcome bisection offset "$dir/good.log" 0.128 -0.128 7)" 1)"
    printf 'offset_lower_v = -1.4x-02\noffset_upper_v = -1.2e-02\n' > "$dir/garbled.log"
    check bisection_garbled "$(same "$(outcome bisection offset "$dir/garbled.log" -0.128 0.128 7)" 1)"
    check bisection_missing "$(same "$(outcome bisection residual "$dir/garbled.log" -0.128 0.128 7)" 1)"
    check bisection_no_file "$(same "$(outcome bisection offset "$dir/none.log" -0.128 0.128 7)" 1)"
    check bisection_no_halvings "$(fails bisection offset "$dir/good.log" -0.128 0.128 "")"
    check bisection_no_limit "$(fails bisection offset "$dir/good.log" "" 0.128 7)"

    # A threshold at -3 mV after 50 mV bits, where the halving 29 mV away may follow any prior
    local HALF=0.35
    printf 'x_halving 0 0.7 0.7\nx_halving -0.032 0 0\nx_halving -0.016 0.7 0\nx_halving -0.008 0.7 0\nx_halving -0.004 0.7 0\nx_halving -0.002 0.7 0.7\n' > "$dir/after_one.log"
    check forced_one "$(same "$(outcome forced x "$dir/after_one.log" -3e-3 0.05)" 0)"
    check forced_one_as_zero "$(same "$(outcome forced x "$dir/after_one.log" -3e-3 -0.05)" 1)"
    sed 's/^x_halving -0.004 0.7/x_halving -0.004 0/' "$dir/after_one.log" > "$dir/missed.log"
    check forced_missed_near "$(same "$(outcome forced x "$dir/missed.log" -3e-3 0.05)" 1)"
    check forced_far_near_other "$(same "$(outcome forced x "$dir/after_one.log" -3e-2 0.05)" 1)"
    sed 's/^x_halving -0.008 0.7/x_halving -0.008 0.x/' "$dir/after_one.log" > "$dir/bad_prior.log"
    check forced_garbled "$(same "$(outcome forced x "$dir/bad_prior.log" -3e-3 0.05)" 1)"
    check forced_none_near "$(same "$(outcome forced x "$dir/after_one.log" 0.1 0.05)" 1)"
    check forced_no_halvings "$(same "$(outcome forced y "$dir/after_one.log" -3e-3 0.05)" 1)"
    check forced_no_file "$(same "$(outcome forced x "$dir/none.log" -3e-3 0.05)" 1)"

    check worse_negative_last "$(same "$(worse 3e-3 -5e-3)" -5e-3)"
    check worse_negative_first "$(same "$(worse -5e-3 3e-3)" -5e-3)"
    check worse_positive_last "$(same "$(worse -3e-3 5e-3)" 5e-3)"
    check worse_positive_first "$(same "$(worse 5e-3 -3e-3)" 5e-3)"
    check worse_tie_first "$(same "$(worse -2e-3 2e-3)" -2e-3)"
    check worse_garbled "$(fails worse 3e-3 5x-3)"
    check worse_one_value "$(fails worse 3e-3)"
    pair_figures 4 residual -1.375e-3 -0.125e-3 > "$dir/pair.txt"
    check pair_worse "$(same "$(value seed_4_residual_mv "$dir/pair.txt")" -1.375)"
    check pair_memory "$(same "$(value seed_4_residual_memory_mv "$dir/pair.txt")" -1.250)"
    check pair_high "$(same "$(value seed_4_residual_high_mv "$dir/pair.txt")" -1.375)"
    check pair_low "$(same "$(value seed_4_residual_low_mv "$dir/pair.txt")" -0.125)"
    check pair_garbled "$(fails pair_figures 4 residual -1.375e-3 x)"
    check pair_missing "$(fails pair_figures 4 residual -1.375e-3)"

    # An ideal slicer through ngspice, with the deck's own stimulus and control script. It samples
    # its input while the clock is low and decides while it is high. With 3 mV at its inputs and
    # 0.6 mV either way from its held decision, its threshold is -3.6 mV after a one and -2.4 mV
    # after a zero. With 6 mV either way they are -9 mV and +3 mV, outside both windows, so the
    # whole search runs again each way. Mute sets the input to its own value, and tout and ref are
    # fixed at 7.1 mV apart.
    local RUN=$dir VDD=0.7 memory=0.6e-3 muted_input=0.5e-3
    spice_init "$dir"
    deck() {
        local name=$1 mute=$4 task=$5 previous=${6:-held} input=3e-3
        [[ $mute == 0 ]] || input=$muted_input
        echo "ideal slicer with memory, $name"
        echo ".param vdd=$VDD"
        stimulus "$previous"
        cat <<NET
Vpop pop 0 0.4
Vpon pon 0 $(calc "0.4 - $input")
Vtout tout 0 0.4121
Vref ref 0 0.405
Bin 0 in i = 1m * (v(sip) - v(sin) - v(in)) * u($HALF - v(ckr))
Cin in 0 1f
Rin in 0 1g
Bdec dec 0 v = $VDD * (0.5 + 0.5 * tanh((v(in) + $memory * (2 * v(held) / $VDD - 1)) / 10u))
Bout 0 d0p i = 1m * (v(dec) - v(d0p)) * u(v(ckr) - $HALF)
Cout d0p 0 1f
Rout d0p 0 1g
Bheld 0 held i = 1m * (v(d0p) - v(held)) * u($HALF - v(ckr))
Cheld held 0 1f
Rheld held 0 1g
NET
        control "$name" "$task" "$previous"
    }
    local pair
    pair=$(both_ways ideal "" 0 $RESIDUAL_LIMIT $RESIDUAL_HALVINGS $RESIDUAL_COARSE_HALVINGS) || pair="failed failed"
    check ideal_after_one "$(near "${pair% *}" -3.6e-3 0.13e-3)"
    check ideal_after_zero "$(near "${pair#* }" -2.4e-3 0.13e-3)"
    check ideal_windows "$(same "$(cd "$dir" && echo ideal_*.sp)" "ideal_coarse.sp ideal_high.sp ideal_low.sp")"
    pair_figures 1 residual ${pair% *} ${pair#* } > "$dir/ideal.txt" || true
    check ideal_memory "$(near "$(value seed_1_residual_memory_mv "$dir/ideal.txt" 2> /dev/null)" -1.2 0.26)"
    check ideal_worse "$(near "$(value seed_1_residual_mv "$dir/ideal.txt" 2> /dev/null)" -3.6 0.13)"
    memory=6e-3
    pair=$(both_ways wide "" 0 $RESIDUAL_LIMIT $RESIDUAL_HALVINGS $RESIDUAL_COARSE_HALVINGS 2> "$dir/wide.err") \
        || pair="failed failed"
    check wide_after_one "$(near "${pair% *}" -9e-3 0.13e-3)"
    check wide_after_zero "$(near "${pair#* }" 3e-3 0.13e-3)"
    check wide_whole_search "$(same "$(cd "$dir" && echo wide_*.sp)" "wide_coarse.sp wide_high.sp wide_high_whole.sp wide_low.sp wide_low_whole.sp")"
    # A search step follows the slicer's own first decision, which starts from the held zero. With
    # 6 mV either way the 3 mV input cannot overturn it, and with 0.6 mV it can.
    for memory in 6e-3 0.6e-3; do
        deck sticky_$memory "" 0 0 decision 0 > "$dir/sticky_$memory.sp"
        ( simulate sticky_$memory ) > /dev/null 2>&1 || true
        echo "$(value decision_prior_v "$dir/sticky_$memory.log" 2> /dev/null) $(decision "$dir/sticky_$memory.log" $HALF 2> /dev/null)"
    done > "$dir/sticky.txt"
    check search_step_sticks "$(same "$(sed -n 1p "$dir/sticky.txt")" "0 0")"
    check search_step_follows "$(same "$(sed -n 2p "$dir/sticky.txt" | awk '{ print ($1 > 0.69), $2 }')" "1 1")"

    # Mute asserted, 0.5 mV at the inputs: -1.1 mV after a one, inside the window, so the share of
    # the -3.6 mV residual is -2.5 mV. At -2.5 mV after a zero it is +3.1 mV, outside the window,
    # and the share of the -2.4 mV residual is -5.5 mV.
    memory=0.6e-3
    local asserted
    asserted=$(muted muted "" 0 $PREVIOUS) || asserted=failed
    check muted_after_one "$(near "$asserted" -1.1e-3 0.13e-3)"
    loop_figures 1 -3.6e-3 "$asserted" 0 > "$dir/muted.txt" || true
    check muted_share "$(near "$(value seed_1_loop_share_mv "$dir/muted.txt" 2> /dev/null)" -2.5 0.13)"
    check muted_window "$(same "$(cd "$dir" && echo muted*.sp)" "muted.sp")"
    muted_input=-2.5e-3
    asserted=$(muted muted_wide "" 0 -$PREVIOUS 2> "$dir/muted_wide.err") || asserted=failed
    check muted_after_zero "$(near "$asserted" 3.1e-3 0.13e-3)"
    loop_figures 1 -2.4e-3 "$asserted" 0 > "$dir/muted_wide.txt" || true
    check muted_wide_share "$(near "$(value seed_1_loop_share_mv "$dir/muted_wide.txt" 2> /dev/null)" -5.5 0.26)"
    check muted_whole_search "$(same "$(cd "$dir" && echo muted_wide*.sp)" "muted_wide.sp muted_wide_whole.sp")"

    deck loop "" 0 0 loop > "$dir/loop.sp"
    ( simulate loop ) > /dev/null 2>&1 || true
    check loop_deck "$(near "$(loop_offset "$dir/loop.log" 2> /dev/null)" 7.1e-3 1e-6)"

    printf 'x\n' > "$dir/ideal_high.log"
    check ideal_garbled_log "$(same "$(outcome bisection ideal_high "$dir/ideal_high.log" -0.032 0.032 8)" 1)"
    check ideal_missing_log "$(same "$(outcome forced ideal_high "$dir/ideal_none.log" -3.6e-3 0.05)" 1)"

    printf 'decision_level_v = 0.69\n' > "$dir/high.log"
    printf 'decision_level_v = 1.2e-05\n' > "$dir/low.log"
    printf 'decision_level_v = 0.6x\n' > "$dir/bad_level.log"
    check decision_high "$(same "$(decision "$dir/high.log" 0.35)" 1)"
    check decision_low "$(same "$(decision "$dir/low.log" 0.35)" 0)"
    check decision_garbled "$(fails decision "$dir/bad_level.log" 0.35)"
    check decision_missing "$(fails decision "$dir/good.log" 0.35)"

    # Ones below code 10, so the search settles at 9; zeros above code -13, so it settles at -12
    check search_positive "$(same "$(search 1 0 1 0 0 1)" "9 0")"
    check search_negative "$(same "$(search 0 1 0 0 1 1)" "-12 0")"
    check search_saturated_up "$(same "$(search 1 1 1 1 1 1)" "31 1")"
    check search_saturated_down "$(same "$(search 0 0 0 0 0 0)" "-31 1")"
    check search_to_zero "$(same "$(search 1 0 0 0 0 0)" "0 0")"
    check search_steps "$(same "$(search_next 1 16 0) $(search_next 2 8 1) $(search_next 3 12 0) $(search_next 4 10 0)" "8 12 10 9")"
    check search_lacks_bit "$(fails search_next 3 24 1)"
    check search_start "$(fails search_next 0 5 1)"
    check search_garbled "$(fails search_next 2 8 x)"

    check worst_abs_negative_last "$(same "$(printf '3.5\n-7.25\n' | worst_abs)" 7.25)"
    check worst_abs_negative_first "$(same "$(printf -- '-7.25\n3.5\n' | worst_abs)" 7.25)"
    check worst_abs_positive_last "$(same "$(printf -- '-4\n6.5\n' | worst_abs)" 6.5)"
    check worst_abs_positive_first "$(same "$(printf -- '6.5\n-4\n' | worst_abs)" 6.5)"
    check worst_abs_garbled "$(fails worst_abs <<< $'3\n4.x')"
    check worst_abs_empty "$(fails worst_abs < /dev/null)"
    check spread_known "$(near "$(printf '2\n4\n4\n4\n5\n5\n7\n9\n' | spread)" "$(calc "sqrt(32 / 7)")" 1e-5)"
    check spread_one "$(fails spread <<< 3)"
    check spread_garbled "$(fails spread <<< $'3\nx')"
    check mean_known "$(near "$(printf '2\n-4\n8.5\n' | mean)" 2.16667 1e-5)"
    check mean_garbled "$(fails mean <<< $'3\n4.x')"
    check mean_empty "$(fails mean < /dev/null)"

    check worst_seed_negative_last "$(same "$(printf '1 3.5\n2 -7.25\n3 1\n' | worst_seed)" "2 -7.25")"
    check worst_seed_negative_first "$(same "$(printf '2 -7.25\n1 3.5\n3 1\n' | worst_seed)" "2 -7.25")"
    check worst_seed_positive_last "$(same "$(printf '4 -4\n9 6.5\n' | worst_seed)" "9 6.5")"
    check worst_seed_positive_first "$(same "$(printf '9 6.5\n4 -4\n' | worst_seed)" "9 6.5")"
    check worst_seed_tie_first "$(same "$(printf '5 -2\n6 2\n' | worst_seed)" "5 -2")"
    check worst_seed_garbled "$(fails worst_seed <<< $'1 3\n2 4.x')"
    check worst_seed_no_seed "$(fails worst_seed <<< $'1 3\n4.5')"
    check worst_seed_empty "$(fails worst_seed < /dev/null)"

    # LOOP OFFSET
    check kept_after_one "$(same "$(kept_previous -4.5e-3 -3e-3)" $PREVIOUS)"
    check kept_after_zero "$(same "$(kept_previous -3e-3 -4.5e-3)" -$PREVIOUS)"
    check kept_after_zero_positive "$(same "$(kept_previous 1e-3 -2e-3)" -$PREVIOUS)"
    check kept_tie "$(same "$(kept_previous 2e-3 -2e-3)" $PREVIOUS)"
    check kept_garbled "$(fails kept_previous 2e-3 x)"

    printf 'loop_tout_v = 0.4121\nloop_ref_v = 0.405\n' > "$dir/loop_good.log"
    printf 'loop_tout_v = 0.405\nloop_ref_v = 0.4121\n' > "$dir/loop_swapped.log"
    printf 'loop_tout_v = 0.4121\n' > "$dir/loop_no_ref.log"
    printf 'loop_tout_v = 0.41x\nloop_ref_v = 0.405\n' > "$dir/loop_garbled.log"
    check loop_offset_known "$(near "$(loop_offset "$dir/loop_good.log")" 7.1e-3 1e-9)"
    check loop_offset_swapped "$(near "$(loop_offset "$dir/loop_swapped.log")" -7.1e-3 1e-9)"
    check loop_offset_no_ref "$(fails loop_offset "$dir/loop_no_ref.log")"
    check loop_offset_garbled "$(fails loop_offset "$dir/loop_garbled.log")"
    check loop_offset_no_file "$(fails loop_offset "$dir/none.log")"

    loop_figures 3 -11.875e-3 -0.625e-3 6.53e-3 > "$dir/loop.txt"
    check loop_share "$(same "$(value seed_3_loop_share_mv "$dir/loop.txt")" -11.250)"
    check loop_muted "$(same "$(value seed_3_muted_mv "$dir/loop.txt")" -0.625)"
    check loop_offset_mv "$(same "$(value seed_3_loop_offset_mv "$dir/loop.txt")" 6.530)"
    loop_figures 3 -0.625e-3 -11.875e-3 6.53e-3 > "$dir/loop_swapped.txt"
    check loop_share_swapped "$(same "$(value seed_3_loop_share_mv "$dir/loop_swapped.txt")" 11.250)"
    check loop_figures_garbled "$(fails loop_figures 3 -11.875e-3 -0.6x-3 6.53e-3)"
    check loop_figures_missing "$(fails loop_figures 3 -11.875e-3 -0.625e-3)"
    check loop_figures_bad_seed "$(fails loop_figures 0 -11.875e-3 -0.625e-3 6.53e-3)"


    slicer_load "$ROOT/circuits/slicer.sp" > "$dir/load.inc"
    check load_devices "$(same "$(grep -c '^N' "$dir/load.inc")" 7)"
    check load_dac_rails "$(same "$(grep -E -c '^R[np][0-4]a vt[np] vss |^R[np][0-4]b vt[np] vdd ' "$dir/load.inc")" 20)"
    check load_no_decoder "$(same "$(grep -E -c ' [gh][12][0-4] ' "$dir/load.inc")" 0)"
    grep -v '^Nnin2 ' "$ROOT/circuits/slicer.sp" > "$dir/short.sp"
    check load_missing_device "$(fails slicer_load "$dir/short.sp")"
    check load_no_file "$(fails slicer_load "$dir/none.sp")"
    return $status
}

# DECK
# The front end as wired in the lane at 100 uA DC with the DC loop closed, and no trace, which
# is transparent at DC. Slicer d0 is measured through a differential source in series with its
# inputs, and the other three load the postamp with their clocks low. Every FinFET of the
# slicers, the s2d, the postamp, the DC loop, the TIA and its replica carries the seed's delvtrand.
# Decks run at reltol 3e-4. At the default the operating point of the DC loop's weak-inversion OTA
# came out up to 0.3 mV apart at the slicer from one deck to the next, and at 1e-4 some failed to
# converge at ff.
circuit() {
    local code=$1 mute=$2 previous=$3 magnitude=${1#-} bit level
    cat <<NET
Vlane vdd 0 {vdd}
Iref 0 iref dc 20e-6
Vfast fast 0 0
Vmid mid 0 0
Vpreset preset 0 0
Vmute mute 0 $mute
Rlo lo 0 1k
Ipd 0 in dc 100e-6
Cpad in 0 {150e-15*cfactor}
Cw1 in 0 {cwire*cfactor}
Xbias iref nb_tia nb_cml nb_ota vdd 0 bias
Xtia in tout nb_tia vdd 0 tia_rgc
Xrep ref nb_tia vdd 0 tia_replica
Xdc tout ref fast mid preset in nb_ota vdd 0 dc_loop
Xs2d tout ref mute s2p s2n nb_cml vdd 0 s2d
Xpa s2p s2n pop pon nb_cml vdd 0 postamp
Xd1 pop pon lo vdd 0 slicer_load
Xe0 pop pon lo vdd 0 slicer_load
Xe1 pop pon lo vdd 0 slicer_load

* SLICER UNDER TEST
$(stimulus "$previous")
Rck ckr ckg 50
Nn4 ck1 ckg 0 0 nmos_lvt nfin=4 adej={4*7.29e-16} asej={4*7.29e-16} pdej={4*5.4e-8} psej={4*5.4e-8}
Np4 ck1 ckg vdd vdd pmos_lvt nfin=4 adej={4*7.29e-16} asej={4*7.29e-16} pdej={4*5.4e-8} psej={4*5.4e-8}
Nn8 ck ck1 0 0 nmos_lvt nfin=8 adej={8*7.29e-16} asej={8*7.29e-16} pdej={8*5.4e-8} psej={8*5.4e-8}
Np8 ck ck1 vdd vdd pmos_lvt nfin=8 adej={8*7.29e-16} asej={8*7.29e-16} pdej={8*5.4e-8} psej={8*5.4e-8}
Cw2 ck1 0 {cwire*cfactor}
Cw3 ck 0 {cwire*cfactor}
Xd0 sip sin ck t0 t1 t2 t3 t4 t5 d0p d0n vdd 0 slicer
NET
    for bit in 0 1 2 3 4; do
        (( (magnitude >> bit) & 1 )) && level=$VDD || level=0
        echo "Vt$bit t$bit 0 $level"
    done
    (( code > 0 )) && level=$VDD || level=0
    echo "Vt5 t5 0 $level"
    # The held decision is set low by a small current that ends 5 ps in, so that every run
    # starts from the same state. A bisection's previous bit then overrides it.
    echo "Bh xd0.sp 0 i = (time < 5p) ? 5u : 0"
    echo "Bl 0 xd0.sn i = (time < 5p) ? 5u : 0"
}

# True for a previous bit of held, a single decision from the held state. Otherwise the run
# decides twice, the first time on the measured input plus the previous bit (in V), which may be 0.
single() {
    [[ $1 == held ]] && return 0
    [[ $1 =~ $NUMBER ]] || fail "bad previous bit: $1"
    return 1
}

# Series sources of the measured input and the clock: previous. A single decision has one clock
# edge, and two decisions have two a period apart, with the previous bit added before the second.
stimulus() {
    local previous=$1 bit ramp
    if single "$previous"; then
        echo "Vbp xp pop dc 0"
        echo "Vbn xn sin dc 0"
        echo "Vck ckr 0 pulse(0 {vdd} $CLOCK_DELAY 15p 15p 1n 2n)"
    else
        bit=$(calc "$previous / 2")
        ramp=$(calc "$EDGE - 40e-12")
        echo "Vbp xp pop pwl(0 $bit $(calc "$ramp - 20e-12") $bit $ramp 0)"
        echo "Vbn xn sin pwl(0 $bit $(calc "$ramp - 20e-12") $bit $ramp 0)"
        echo "Vck ckr 0 pwl(0 0 $CLOCK_DELAY 0 $(calc "$CLOCK_DELAY + 15e-12") {vdd} $(calc "$CLOCK_DELAY + $PERIOD / 2") {vdd}" \
            "$(calc "$CLOCK_DELAY + $PERIOD / 2 + 15e-12") 0 $EDGE 0 $(calc "$EDGE + 15e-12") {vdd})"
    fi
    echo "Vxp sip xp dc 0"
    echo "Vxn pon xn dc 0"
}

# One decision of the slicer under test, held in the vector level, and with prior the previous
# one in the vector prior: stop [prior]. On seed 26 at ss, steps of up to 2 ps put the threshold
# 0.14 mV from 1 ps and 3 ps put it 0.98 mV away. The output is read 140 ps after the clock
# edge, because at ss a small input takes over 60 ps to overturn the held state, and an earlier
# read took the held state for the decision.
decide() {
    echo "  tran 1p $1 0 $MAX_STEP"
    if [[ ${2:-} == prior ]]; then
        echo "  meas tran prior_v find v(d0p) at=$PRIOR_AT"
        echo "  let prior = prior_v"
    fi
    cat <<STEP
  let level = v(d0p)[length(time) - 1]
  let reached = time[length(time) - 1]
  if reached lt tend
    let tend = reached
  end
  destroy all
STEP
}

# Bisection of the series source that splits the decisions: name from to halvings previous
bisect() {
    local step
    if single "$5"; then step=$(decide "$STOP"); else step=$(decide "$PAIR_STOP" prior); fi
    cat <<STEP
let lower = $2
let upper = $3
repeat $4
  let middle = (lower + upper)/2
  let share = middle/2
  alter vxp dc = share
  alter vxn dc = share
$step
  echo "$1_halving \$&middle \$&prior \$&level"
  if level gt $HALF
    let upper = middle
  else
    let lower = middle
  end
end
echo "$1_lower_v = \$&lower"
echo "$1_upper_v = \$&upper"
STEP
}

# Deck of one run: name cells code mute task [previous], where task is op, loop (tout and ref at
# the operating point), decision or a bisection "name from to halvings" after a previous bit.
# Vectors used across analyses are made before the first one, in the constants plot, since
# destroy all removes the others.
deck() {
    local name=$1 cells=$2 code=$3 mute=$4 task=$5 previous=${6:-held}
    single "$previous" || true
    echo "GIRTA slicer mismatch, $name"
    echo ".include $HEADER"
    echo ".include $cells"
    slicer_load "$cells"
    echo ".options reltol=3e-4"
    echo
    circuit "$code" "$mute" "$previous"
    if [[ $task != op ]]; then
        echo ".include $RUN/base.inc"
        code_nodesets "$code"
        mute_nodesets "$mute"
    fi
    echo
    control "$name" "$task" "$previous"
}

# Control script of a deck: name task previous
control() {
    local name=$1 task=$2 previous=$3
    echo ".control"
    case $task in
    op)
        echo "op"
        echo "print all > $name.txt"
        ;;
    loop)
        echo "op"
        echo "let tout_v = v(tout)"
        echo "let ref_v = v(ref)"
        echo "echo \"loop_tout_v = \$&tout_v\""
        echo "echo \"loop_ref_v = \$&ref_v\""
        ;;
    decision)
        for vector in level reached prior; do echo "let $vector = 0"; done
        echo "let tend = 1"
        if single "$previous"; then decide "$STOP"; else decide "$PAIR_STOP" prior; fi
        echo "echo \"decision_prior_v = \$&prior\""
        echo "echo \"decision_level_v = \$&level\""
        echo "echo \"tran_end_s = \$&tend\""
        ;;
    *)
        echo "let tend = 1"
        for vector in level reached lower upper middle share prior; do echo "let $vector = 0"; done
        bisect $task "$previous"
        echo "echo \"tran_end_s = \$&tend\""
        ;;
    esac
    echo "echo \"slicer_end $name\""
    echo ".endc"
    echo ".end"
}

# Checks that no decision of a run stopped short: log stop
finished() {
    local tend
    tend=$(value tran_end_s "$1")
    awk -v l="$tend" -v s="$2" 'BEGIN { exit !(l >= s * 0.999) }' || fail "a decision in $1 stopped at $tend s, short of $2 s"
}

# Threshold after a previous bit, or from the held state: name cells code mute from to halvings
# previous. Returns 3 when it ends at the limit of its search.
threshold() {
    local name=$1 cells=$2 code=$3 mute=$4 from=$5 to=$6 halvings=$7 previous=$8 found stop=$PAIR_STOP
    if single "$previous"; then stop=$STOP; fi
    deck $name "$cells" "$code" "$mute" "$name $from $to $halvings" "$previous" > "$RUN/$name.sp"
    simulate $name
    finished "$RUN/$name.log" "$stop"
    found=$(bisection $name "$RUN/$name.log" "$from" "$to" "$halvings") || return $?
    if ! single "$previous" && awk -v p="$previous" 'BEGIN { exit !(p != 0) }'; then
        forced $name "$RUN/$name.log" "$found" "$previous"
    fi
    echo "$found"
}

# Threshold over a window, or over the whole search when it ends at the window's edge: name
# cells code mute center half halvings limit whole previous
windowed() {
    local name=$1 cells=$2 code=$3 mute=$4 center=$5 half=$6 halvings=$7 limit=$8 whole=$9 previous=${10} found status=0
    found=$(threshold $name "$cells" "$code" "$mute" "$(calc "$center - $half")" "$(calc "$center + $half")" \
        $halvings $previous) || status=$?
    if (( status == 3 )); then
        found=$(threshold ${name}_whole "$cells" "$code" "$mute" -$limit $limit $whole $previous) || status=$?
    fi
    (( status == 0 || status == 3 )) || exit 1
    [[ -n $found ]] || fail "$name ends at its search limit"
    echo "$found"
}

# Thresholds after a one and after a zero: name cells code limit halvings coarse. The search from
# the held state, cheaper by half, finds a bracket in coarse halvings. The threshold after a one
# is then bisected over twice that bracket and the one after a zero over the bracket around it,
# both to the bracket that halvings over the whole search would leave.
both_ways() {
    local name=$1 cells=$2 code=$3 limit=$4 halvings=$5 coarse=$6 center bracket high low
    center=$(threshold ${name}_coarse "$cells" "$code" 0 -$limit $limit $coarse held) \
        || fail "no threshold of $name from the held state"
    bracket=$(calc "2 * $limit / 2 ^ $coarse")
    high=$(windowed ${name}_high "$cells" "$code" 0 "$center" "$bracket" $(( halvings - coarse + 1 )) \
        $limit $halvings $PREVIOUS) || exit 1
    low=$(windowed ${name}_low "$cells" "$code" 0 "$high" "$(calc "$bracket / 2")" $(( halvings - coarse )) \
        $limit $halvings -$PREVIOUS) || exit 1
    echo "$high $low"
}

# Threshold with mute asserted after a previous bit: name cells code previous. The search leaves
# it within about a trim step and the memory of zero, so 2 mV either side of zero is bisected to
# the residual's bracket, and the whole residual search runs only when it ends at the window's edge.
muted() {
    windowed $1 "$2" "$3" "$VDD" 0 $MUTED_WINDOW $MUTED_HALVINGS $RESIDUAL_LIMIT $RESIDUAL_HALVINGS $4
}

# NODESETS
# A cold operating point costs seconds, and one started from the wrong trim decoder state
# costs five times a right one, so the decoder nodes of the slicer under test are set for
# each code from a table of one slicer per state of a bit and the sign.
code_nodesets() {
    local code=$1 magnitude=${1#-} sign=$(( $1 > 0 ))
    awk -v magnitude="$magnitude" -v sign="$sign" '
        { split($1, part, "."); state = substr(part[1], 3); value[state, part[2]] = $3 }
        END {
            printf ".nodeset v(xd0.t5b)=%s\n", value[sign, "t5b"]
            for (bit = 0; bit < 5; bit++) {
                state = 2 * (int(magnitude / 2 ^ bit) % 2) + sign
                split("g1 h1 g2 h2 s1 s2", kind, " ")
                for (k = 1; k <= 6; k++) printf ".nodeset v(xd0.%s%d)=%s\n", kind[k], bit, value[state, kind[k] bit]
            }
        }' "$RUN/decoder.txt"
}
mute_nodesets() {
    if (( $(awk -v m="$1" 'BEGIN { print (m > 0) }') )); then
        echo ".nodeset v(xs2d.muteb)=0 v(xs2d.gin)=$REF"
    else
        echo ".nodeset v(xs2d.muteb)=$VDD v(xs2d.gin)=$TOUT"
    fi
}

if [[ ${1:-} == --self-test ]]; then
    self_test
    exit
fi

# SETUP
OUT=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
bench_inputs
mismatch_tool
[[ -f $ROOT/benches/ngspice.sh && -f $ROOT/circuits/slicer.sp ]] || fail "run from the project root"
run_folder "$OUT" || fail "no run folder in $OUT"
export SPICE_USERINIT_DIR=$RUN
HALF=$(calc "$VDD / 2")
START=$(date +%s)

# 1. NOMINAL OPERATING POINT AND DECODER TABLE
deck nominal "$NETLIST" 0 0 op > "$RUN/nominal.sp"
simulate nominal
awk '$2 == "=" && $1 !~ /#/ && $3 ~ /^[-+0-9.eE]+$/ && $1 !~ /^(xd0\.(t5b|[gh][12][0-4]|s[12][0-4]|vt[np])|xs2d\.(muteb|gin)|t[0-5]|mute)$/ {
        printf ".nodeset v(%s)=%s\n", $1, $3 }' "$RUN/nominal.txt" > "$RUN/base.inc"
(( $(wc -l < "$RUN/base.inc") > 100 )) || fail "no operating point in $RUN/nominal.txt"
REF=$(value ref "$RUN/nominal.txt")
TOUT=$(value tout "$RUN/nominal.txt")
{
    echo "GIRTA slicer trim decoder states"
    echo ".include $HEADER"
    echo ".include $NETLIST"
    echo "Vdd vdd 0 {vdd}"
    echo "Vhi hi 0 {vdd}"
    echo "Vi i 0 $(value pop "$RUN/nominal.txt")"
    echo "Rlo lo 0 1k"
    echo "Xc0 i i lo lo lo lo lo lo lo o0 ob0 vdd 0 slicer"
    echo "Xc1 i i lo lo lo lo lo lo hi o1 ob1 vdd 0 slicer"
    echo "Xc2 i i lo hi hi hi hi hi lo o2 ob2 vdd 0 slicer"
    echo "Xc3 i i lo hi hi hi hi hi hi o3 ob3 vdd 0 slicer"
    echo ".control"
    echo "op"
    echo "print all > decoder_op.txt"
    echo "echo \"slicer_end decoder\""
    echo ".endc"
    echo ".end"
} > "$RUN/decoder.sp"
simulate decoder
awk '$1 ~ /^xc[0-3]\.(t5b|[gh][12][0-4]|s[12][0-4])$/ && $2 == "=" { print }' "$RUN/decoder_op.txt" > "$RUN/decoder.txt"
(( $(wc -l < "$RUN/decoder.txt") == 124 )) || fail "the decoder table in $RUN/decoder.txt is incomplete"

# 2. SEEDS
# Per seed: the offset with mute released at code 0, the calibration's search with mute
# asserted, one run a step, and the residual with mute released at the code found. The offset
# and the residual are each bisected after a one and after a zero. At the code found the
# threshold with mute asserted gives the DC loop's share of the residual, and an operating point
# with mute released gives the loop's offset at the TIA output. The logic counts 64 samples
# a step. With a DC input and no noise every sample is the same, so one decision stands for the
# step. It follows the slicer's own decision on the same input a clock period earlier, as the
# samples of a step do.

run_seed() {
    local seed=$1 name=seed_$1 cells offsets step code=0 decided residuals saturated previous released asserted offset
    cells=$RUN/$name.cells
    "$MISMATCH" --netlist "$NETLIST" --seed "$seed" --sigma $SIGMA --cells "$CELLS" \
        --out "$cells" --list "$RUN/$name.devices" > "$RUN/$name.mismatch" \
        || fail "mismatch failed on seed $seed"

    offsets=$(both_ways ${name}_offset "$cells" 0 $OFFSET_LIMIT $OFFSET_HALVINGS $OFFSET_COARSE_HALVINGS) || exit 1

    for step in 0 1 2 3 4 5; do
        deck ${name}_search$step "$cells" "$code" "$VDD" decision 0 > "$RUN/${name}_search$step.sp"
        simulate ${name}_search$step
        finished "$RUN/${name}_search$step.log" "$PAIR_STOP"
        decided=$(decision "$RUN/${name}_search$step.log" "$HALF")
        echo "search $step $code $decided" >> "$RUN/$name.search"
        code=$(search_next $step "$code" "$decided")
    done
    saturated=${code#* }
    code=${code% *}

    residuals=$(both_ways ${name}_residual "$cells" "$code" $RESIDUAL_LIMIT $RESIDUAL_HALVINGS $RESIDUAL_COARSE_HALVINGS) \
        || exit 1

    # The threshold with mute asserted is taken only after the kept residual's previous bit. The
    # slicer's memory moves both thresholds alike, so it cancels in the share, and the other bit
    # would cost a second bisection for the same figure.
    released=$(worse ${residuals% *} ${residuals#* }) || exit 1
    previous=$(kept_previous ${residuals% *} ${residuals#* }) || exit 1
    asserted=$(muted ${name}_muted "$cells" "$code" "$previous") || exit 1
    deck ${name}_loop "$cells" "$code" 0 loop > "$RUN/${name}_loop.sp"
    simulate ${name}_loop
    offset=$(loop_offset "$RUN/${name}_loop.log") || exit 1
    {
        pair_figures "$seed" offset ${offsets% *} ${offsets#* }
        echo "seed_${seed}_trim = $code"
        echo "seed_${seed}_saturated = $saturated"
        pair_figures "$seed" residual ${residuals% *} ${residuals#* }
        loop_figures "$seed" "$released" "$asserted" "$offset"
    } > "$RUN/$name.txt"
}

# Two seeds run at once, one thread each.
each_seed $SEEDS $PARALLEL "$RUN"

# SUMMARY
for ((seed = 1; seed <= SEEDS; seed++)); do
    [[ -s $RUN/seed_$seed.txt ]] || fail "seed $seed left no figures"
    cat "$RUN/seed_$seed.txt"
done > "$OUT/seeds.txt"
column() {
    local figure=$1
    for ((seed = 1; seed <= SEEDS; seed++)); do value "seed_${seed}_$figure" "$OUT/seeds.txt"; done
}
rows() {
    local figure=$1
    for ((seed = 1; seed <= SEEDS; seed++)); do echo "$seed $(value "seed_${seed}_$figure" "$OUT/seeds.txt")"; done
}
residual=$(column residual_mv | worst_abs) || fail "no worst residual"
residual_seed=$(rows residual_mv | worst_seed) || fail "no worst residual"
memory=$(column residual_memory_mv | worst_abs) || fail "no worst memory"
memory_mean=$(column residual_memory_mv | mean) || fail "no mean memory"
share=$(rows loop_share_mv | worst_seed) || fail "no worst loop share"
loop_worst=$(rows loop_offset_mv | worst_seed) || fail "no worst loop offset"
loop_mean=$(column loop_offset_mv | mean) || fail "no mean loop offset"
loop_sigma=$(column loop_offset_mv | spread) || fail "no loop offset sigma"
worst_offset=$(column offset_mv | worst_abs) || fail "no worst offset"
offset_sigma=$(column offset_mv | spread) || fail "no offset sigma"
saturated=$(column saturated | awk '{ s += $1 } END { print s + 0 }')
cat "$OUT/seeds.txt"
awk -v v="$offset_sigma" 'BEGIN { printf "offset_sigma_mv = %.2f\n", v }'
awk -v v="$worst_offset" 'BEGIN { printf "offset_worst_mv = %.2f\n", v }'
echo "saturated_trims = $saturated"
awk -v v="$residual" 'BEGIN { printf "residual_mv = %.3f\n", v }'
awk -v v="$memory" 'BEGIN { printf "memory_mv = %.3f\n", v }'
awk -v v="$memory_mean" 'BEGIN { printf "memory_mean_mv = %.3f\n", v }'
echo "residual_worst_seed = ${residual_seed% *}"
awk -v v="${share#* }" 'BEGIN { printf "loop_share_worst_mv = %.3f\n", v < 0 ? -v : v }'
echo "loop_share_worst_seed = ${share% *}"
awk -v v="$loop_mean" 'BEGIN { printf "loop_offset_mean_mv = %.3f\n", v }'
awk -v v="$loop_sigma" 'BEGIN { printf "loop_offset_sigma_mv = %.3f\n", v }'
awk -v v="${loop_worst#* }" 'BEGIN { printf "loop_offset_worst_mv = %.3f\n", v < 0 ? -v : v }'
echo "loop_offset_worst_seed = ${loop_worst% *}"
echo "seeds = $SEEDS"
cat "$RUN"/*.cpu | awk '{ s += $1 + $2 } END { printf "slicer_cpu_s = %.0f\n", s }'
echo "slicer_wall_s = $(( $(date +%s) - START ))"
