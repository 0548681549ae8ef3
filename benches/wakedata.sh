#!/bin/bash
set -euo pipefail

ROOT=$PWD

source "$ROOT/benches/ngspice.sh"

BENCH=wakedata
fail() { echo "$BENCH: $*" >&2; exit 1; }

# MEASUREMENTS

# Signed error in mV of a level against a reference, both in V: level reference
error_mv() {
    [[ $1 =~ $NUMBER && $2 =~ $NUMBER ]] || { echo "wakedata: no error from '$1' and '$2'" >&2; return 1; }
    awk -v a="$1" -v b="$2" 'BEGIN { printf "%.4f\n", (a - b) * 1e3 }'
}

# The model's distance from the transistors in per cent of the transistors' figure, both
# signed: model transistors
gap_pct() {
    [[ $1 =~ $NUMBER && $2 =~ $NUMBER ]] || { echo "wakedata: no gap from '$1' and '$2'" >&2; return 1; }
    awk -v m="$1" -v t="$2" 'BEGIN {
        if (t == 0) { print "wakedata: the transistor figure is zero, so no gap in per cent" > "/dev/stderr"; exit 1 }
        d = (m - t) / t; if (d < 0) d = -d
        printf "%.2f\n", d * 100 }'
}

# ngspice PWL of one control line from rows "time_ns preset fast mid mute": file column, with
# column 2 to 5. Each change takes 20 ps from its row's time, and the first row must be at 0.
control_pwl() {
    local file=$1 column=$2
    [[ -s $file ]] || { echo "wakedata: $file is missing or empty" >&2; return 1; }
    [[ $column =~ ^[2-5]$ ]] || { echo "wakedata: no control column $column" >&2; return 1; }
    awk -v c="$column" -v number="$NUMBER" -v file="$file" '
        /^#/ { next }
        NF != 5 || $1 !~ number { print "wakedata: " file " line " NR " is garbled" > "/dev/stderr"; bad = 1; exit }
        $c != 0 && $c != 1 { print "wakedata: " file " line " NR ": a line is 0 or 1, not " $c > "/dev/stderr"; bad = 1; exit }
        {
            level = $c ? "{vdd}" : "0"
            if (!rows++) {
                if ($1 != 0) { print "wakedata: " file " starts at " $1 " ns, not 0" > "/dev/stderr"; bad = 1; exit }
                text = "0 " level
            } else {
                if ($1 + 0 <= last) { print "wakedata: " file " line " NR ": time does not rise" > "/dev/stderr"; bad = 1; exit }
                if (level != held)
                    text = text sprintf(" %.6e %s %.6e %s", $1 * 1e-9, held, $1 * 1e-9 + 20e-12, level)
            }
            last = $1; held = level
        }
        END {
            if (bad) exit 1
            if (!rows) { print "wakedata: " file " holds no rows" > "/dev/stderr"; exit 1 }
            print text }' "$file"
}

# The model's sink less the average photocurrent at a time, from its wake trace (sink_ua in
# column 14, one row a word, time in ns from the start write): trace time_s mean_a
model_sink_error_ua() {
    local trace=$1 at=$2 mean=$3
    [[ -s $trace ]] || { echo "wakedata: $trace is missing or empty" >&2; return 1; }
    [[ $at =~ $NUMBER && $mean =~ $NUMBER ]] || { echo "wakedata: bad sink sample at '$at' for '$mean'" >&2; return 1; }
    awk -v at="$at" -v mean="$mean" -v number="$NUMBER" -v file="$trace" '
        /^#/ { next }
        NF != 15 || $1 !~ number || $14 !~ number { print "wakedata: " file " line " NR " is garbled" > "/dev/stderr"; bad = 1; exit }
        $1 * 1e-9 > at + 1e-15 { found = seen; exit }
        { seen = 1; sink = $14 }
        END {
            if (bad) exit 1
            if (!found) { print "wakedata: " file " does not cover " at " s" > "/dev/stderr"; exit 1 }
            printf "%.3f\n", sink - mean * 1e6 }' "$trace"
}

# Time average of a column of a wrdata file over [from, to], by trapezoids on its own points with
# the ends interpolated; equal times, which ngspice writes after a breakpoint, add nothing:
# file column from to
window_mean() {
    local file=$1 column=$2 from=$3 to=$4
    [[ -s $file ]] || { echo "wakedata: $file is missing or empty" >&2; return 1; }
    [[ $column =~ ^[2-9]$ && $from =~ $NUMBER && $to =~ $NUMBER ]] || { echo "wakedata: bad window $from to $to" >&2; return 1; }
    awk -v c="$column" -v from="$from" -v to="$to" -v number="$NUMBER" -v file="$file" '
        BEGIN { if (!(to > from)) { print "wakedata: the window " from " to " to " is empty" > "/dev/stderr"; bad = 1; exit } }
        NR == 1 && $1 !~ number { next }
        NF < c || $1 !~ number || $c !~ number { print "wakedata: " file " line " NR " is garbled" > "/dev/stderr"; bad = 1; exit }
        seen && $1 + 0 < t0 { print "wakedata: " file " line " NR ": time falls" > "/dev/stderr"; bad = 1; exit }
        !seen && $1 > from { print "wakedata: " file " starts after " from " s" > "/dev/stderr"; bad = 1; exit }
        seen && $1 > from && $1 > t0 {
            a = t0 > from ? t0 : from; b = $1 < to ? $1 : to
            if (b > a) {
                ya = y0 + ($c - y0) * (a - t0) / ($1 - t0); yb = y0 + ($c - y0) * (b - t0) / ($1 - t0)
                area += 0.5 * (ya + yb) * (b - a)
            }
            if ($1 >= to) { done = 1; exit }
        }
        { seen = 1; t0 = $1; y0 = $c }
        END {
            if (bad) exit 1
            if (!done) { print "wakedata: " file " ends before " to " s" > "/dev/stderr"; exit 1 }
            printf "%.9e\n", area / (to - from) }' "$file"
}

# SELF-TEST
self_test() {
    local dir status=0
    dir=$(mktemp -d)
    trap 'rm -rf "$dir"' RETURN

    check error_known "$(same "$(error_mv 1.5e-3 2.25e-3)" -0.7500)"
    check error_positive "$(same "$(error_mv -1e-3 -4e-3)" 3.0000)"
    check error_garbled "$(fails error_mv 1e-3x 0)"
    check error_missing "$(fails error_mv '' 0)"

    # 4.83 against 5.44 is 11.2% off; the order matters, the signs must agree to be close
    check gap_known "$(same "$(gap_pct -4.83 -5.44)" 11.21)"
    check gap_other_order "$(same "$(gap_pct -5.44 -4.83)" 12.63)"
    check gap_opposite_sign "$(same "$(gap_pct 2 -2)" 200.00)"
    check gap_zero_transistor "$(fails gap_pct 1 0)"
    check gap_garbled "$(fails gap_pct 1 x)"

    printf '# time_ns preset fast mid mute\n0.0000 1 0 0 0\n43.5200 0 1 0 0\n203.5200 0 0 1 0\n1116.1600 0 0 0 1\n1209.6000 0 0 0 0\n' > "$dir/controls.txt"
    check pwl_preset "$(same "$(control_pwl "$dir/controls.txt" 2)" "0 {vdd} 4.352000e-08 {vdd} 4.354000e-08 0")"
    check pwl_fast "$(same "$(control_pwl "$dir/controls.txt" 3)" \
        "0 0 4.352000e-08 0 4.354000e-08 {vdd} 2.035200e-07 {vdd} 2.035400e-07 0")"
    check pwl_mute "$(same "$(control_pwl "$dir/controls.txt" 5)" \
        "0 0 1.116160e-06 0 1.116180e-06 {vdd} 1.209600e-06 {vdd} 1.209620e-06 0")"
    check pwl_bad_column "$(fails control_pwl "$dir/controls.txt" 6)"
    sed '3s/ 1 0 0$/ 2 0 0/' "$dir/controls.txt" > "$dir/two.txt"
    check pwl_not_a_level "$(fails control_pwl "$dir/two.txt" 3)"
    sed '2s/^0.0000/1.2800/' "$dir/controls.txt" > "$dir/late.txt"
    check pwl_late_start "$(fails control_pwl "$dir/late.txt" 2)"
    awk 'NR == 4 { print "40.0000 0 0 1 0"; next } { print }' "$dir/controls.txt" > "$dir/back.txt"
    check pwl_time_falls "$(fails control_pwl "$dir/back.txt" 4)"
    sed '3s/ 0 0$/ 0/' "$dir/controls.txt" > "$dir/short.txt"
    check pwl_garbled "$(fails control_pwl "$dir/short.txt" 3)"
    check pwl_missing "$(fails control_pwl "$dir/none.txt" 3)"

    {
        echo "# time_ns code code_unwrapped trim_d0 trim_d1 trim_e0 trim_e1 state fail preset fast mid mute sink_ua dc_error_mv"
        echo "1.2800 0 0 0 0 0 0 1 0 1 0 0 0 20.3700 72.8"
        echo "2.5600 0 0 0 0 0 0 1 0 1 0 0 0 20.3700 72.8"
        echo "3.8400 0 0 0 0 0 0 2 0 0 1 0 0 35.5000 58.9"
    } > "$dir/trace.txt"
    check sink_known "$(same "$(model_sink_error_ua "$dir/trace.txt" 2.6e-9 100e-6)" -79.630)"
    check sink_on_a_row "$(same "$(model_sink_error_ua "$dir/trace.txt" 2.56e-9 10e-6)" 10.370)"
    check sink_past_end "$(fails model_sink_error_ua "$dir/trace.txt" 3.9e-9 100e-6)"
    check sink_before_start "$(fails model_sink_error_ua "$dir/trace.txt" 1e-9 100e-6)"
    sed '3s/20.3700/20.3x00/' "$dir/trace.txt" > "$dir/garbled.txt"
    check sink_garbled "$(fails model_sink_error_ua "$dir/garbled.txt" 3e-9 100e-6)"

    # out = 1 mV + 1 mV/ns from 0 to 10 ns, sink = 100 uA falling 1 uA/ns, a time written twice
    awk 'BEGIN { print " time out sink"; for (k = 0; k <= 100; k++) { t = k * 1e-10; printf " %.8e %.8e %.8e\n", t, 1e-3 + t * 1e6, 1e-4 - t * 1e3; if (k == 50) printf " %.8e %.8e %.8e\n", t, 1e-3 + t * 1e6, 1e-4 - t * 1e3 } }' > "$dir/wave.txt"
    check window_ramp "$(near "$(window_mean "$dir/wave.txt" 2 2e-9 6e-9)" 5e-3 1e-12)"
    check window_falling "$(near "$(window_mean "$dir/wave.txt" 3 1.05e-9 9.05e-9)" 94.95e-6 1e-13)"
    check window_off_grid "$(near "$(window_mean "$dir/wave.txt" 2 0.33e-9 0.37e-9)" 1.35e-3 1e-12)"
    check window_whole "$(near "$(window_mean "$dir/wave.txt" 2 0 10e-9)" 6e-3 1e-12)"
    check window_past_end "$(fails window_mean "$dir/wave.txt" 2 5e-9 10.1e-9)"
    check window_empty "$(fails window_mean "$dir/wave.txt" 2 5e-9 5e-9)"
    check window_no_column "$(fails window_mean "$dir/wave.txt" 4 1e-9 2e-9)"
    sed '20s/e-03/x-03/' "$dir/wave.txt" > "$dir/garbled.txt"
    check window_garbled "$(fails window_mean "$dir/garbled.txt" 2 1e-9 5e-9)"
    awk 'NR == 40 { held = $0; next } NR == 41 { print; print held; next } { print }' "$dir/wave.txt" > "$dir/back.txt"
    check window_time_falls "$(fails window_mean "$dir/back.txt" 2 1e-9 8e-9)"
    tail -n +10 "$dir/wave.txt" > "$dir/late.txt"
    check window_before_start "$(fails window_mean "$dir/late.txt" 2 0.1e-9 1e-9)"
    return $status
}

if [[ ${1:-} == --self-test ]]; then
    self_test
    exit
fi

# SETUP
OUT=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
bench_inputs
BIN=$ROOT/build/bin
for tool in girta_model wake_levels; do
    [[ -x $BIN/$tool ]] || fail "$BIN/$tool is missing, run make first"
done
run_folder "$OUT" || fail "no run folder in $OUT"
START=$(date +%s)

# On the worst case at ss and 100 uA a 20 ps step limit under Gear moved the window's sink by
# 0.02 uA and the data's level by 0.03 and 0.06 mV at the CDR and PRBS steps from a 5 ps
# trapezoidal run, at 47% of its CPU time. The window takes 250 bits on either side of a step.
MAX_STEP=${WAKEDATA_MAX_STEP:-20p}
HALF=10e-9

# 1. TABLES OF THE LANE'S DIE
# As the model bench makes them, so that the cold starts name the same worst cases
lane_die_tables "$RUN" "$OUT/char" || fail "no tables of the lane's die"

# 2. THE MODEL'S WORST CASES
# The cold starts of the model bench, whose worst CDR-step error at each average is run again
"$BIN/girta_model" coldstart --char "$OUT/char" --ppm 200,-200 --mean 100e-6,1e-3 --pp 100e-6 --phases 16 --shifts 8 \
    --dc-seeds all --cases "$RUN/cold_starts.txt" > "$RUN/cold.txt" 2> "$RUN/cold.log" \
    || { cat "$RUN/cold.log" >&2; fail "the cold starts failed"; }
BALANCE=$OUT/char/dcseeds/balance.txt

# 3. THE SLICERS' INPUT LOAD
# The four slicers with their clocks low load the postamp by a differential capacitance, found
# from the postamp output's admittance with and without them at 6.25 GHz on the nominal die. As
# cells they tripled the wake-up's run time, and leaving them out moved the window's sink by
# 0.0001 uA and the data's level by 0.002 mV at ss and 100 uA (hand runs).
load_deck() {
    local name=$1 slicers=$2 slicer
    echo "GIRTA slicer load, $name"
    echo ".include $HEADER"
    echo ".include $NETLIST"
    echo ".include $ROOT/benches/dcseeds_front_end.inc"
    echo ".options reltol=3e-4 rshunt=1e12"
    printf 'Ipd 0 in dc 100e-6\nVfast fast 0 0\nVmid mid 0 0\nVpreset preset 0 0\nVmute mute 0 0\nRlo lo 0 1k\n'
    echo "Iprobe pon pop dc 0 ac 1"
    if [[ $slicers == yes ]]; then
        for slicer in d0 d1 e0 e1; do
            echo "X$slicer pop pon lo lo lo lo lo lo lo ${slicer}p ${slicer}n vdd 0 slicer"
        done
    fi
    printf '.control\nac lin 1 6.25e9 6.25e9\nlet y = 1 / (v(pop) - v(pon))\nprint imag(y)\necho "wakedata_end %s"\n.endc\n.end\n' "$name"
}
for name in load_with:yes load_without:no; do
    load_deck "${name%:*}" "${name#*:}" > "$RUN/${name%:*}.sp"
    simulate "${name%:*}"
done
admittance() { awk '$1 ~ /^imag\(y\)/ && $2 == "=" { print $3 }' "$RUN/$1.log"; }
LOAD_F=$(awk -v a="$(admittance load_with)" -v b="$(admittance load_without)" -v number="$NUMBER" 'BEGIN {
    if (a !~ number || b !~ number || !(a > b)) exit 1
    printf "%.4e", (a - b) / (2 * 3.141592653589793 * 6.25e9) }') || fail "no slicer load from $RUN/load_with.log and $RUN/load_without.log"

# One average current: the model's wake of its worst case, the same wake on transistors and the
# figures, in a folder of its own
wake_at() {
    local current=$1 mean worst ppm phase shift seed folder alone cdr prbs unmute fast_end mid_end stop cells pwl line
    local reference sink_reference zt data_shift step at sink level error model gap centre instant here
    [[ $current == 1ma ]] && mean=1e-3 || mean=100e-6
    worst=cdr_worst_$(awk -v m="$mean" 'BEGIN { printf "%.0fua", m * 1e6 }')
    ppm=$(value ${worst}_ppm "$RUN/cold.txt") || fail "no worst case at $current in $RUN/cold.txt"
    phase=$(value ${worst}_prbs_phase "$RUN/cold.txt") || fail "no worst phase at $current"
    shift=$(value ${worst}_shift_s "$RUN/cold.txt") || fail "no worst shift at $current"
    seed=$(value ${worst}_dc_seed "$RUN/cold.txt") || fail "no worst DC-loop seed at $current"
    [[ $seed =~ ^[1-9][0-9]*$ && $phase =~ ^[0-9]+$ ]] || fail "bad worst case at $current: seed $seed, phase $phase"
    folder=$RUN/$current
    mkdir -p "$folder" && spice_init "$folder"

    # THE MODEL'S WAKE
    # It writes the photocurrent and the control lines of the same wake, timed from its start write.
    "$BIN/girta_model" wake --char "$OUT/char" --pattern prbs31 --pp 100e-6 --mean "$mean" --ppm "$ppm" --shift "$shift" \
        --prbs-phase "$phase" --dc-seed "$seed" --trace "$folder/model.trace" --stimulus "$folder/stimulus.inc" \
        --bits "$folder/bits.txt" --stimulus-ns 3000 --controls "$folder/controls.txt" > "$folder/model.txt" \
        2> "$folder/model.log" || { cat "$folder/model.log" >&2; fail "the model's wake at $current failed"; }
    alone=$(value dc_error_cdr_mv "$folder/model.txt") || fail "no CDR-step error in $folder/model.txt"
    awk -v a="$alone" -v s="$(value ${worst}_error_mv "$RUN/cold.txt")" 'BEGIN { d = a - s; exit !(d < 1e-4 && d > -1e-4) }' \
        || fail "the worst wake at $current gives $alone mV alone, not as in the sweep"
    cdr=$(calc "$(value step_lock_ns "$folder/model.txt") * 1e-9")
    prbs=$(calc "$(value step_prbs_ns "$folder/model.txt") * 1e-9")
    awk -v c="$cdr" -v p="$prbs" 'BEGIN { exit !(c > 0 && p > c) }' \
        || fail "the model's wake at $current reached no CDR and PRBS step in order (CDR $cdr s, PRBS $prbs s)"
    unmute=$(awk '!/^#/ && $5 == 1 { muted = 1 } !/^#/ && muted && $5 == 0 { print $1 * 1e-9; exit }' "$folder/controls.txt")
    fast_end=$(awk '!/^#/ && $3 == 1 { on = 1 } !/^#/ && on && $3 == 0 { print $1 * 1e-9; exit }' "$folder/controls.txt")
    mid_end=$(awk '!/^#/ && $4 == 1 { on = 1 } !/^#/ && on && $4 == 0 { print $1 * 1e-9; exit }' "$folder/controls.txt")
    [[ $unmute =~ $NUMBER && $fast_end =~ $NUMBER && $mid_end =~ $NUMBER ]] \
        || fail "no end of fast mode, mid mode or mute in $folder/controls.txt"
    awk -v c="$cdr" -v u="$unmute" -v h="$HALF" 'BEGIN { exit !(c - h >= u + 5e-9) }' \
        || fail "the CDR step's window at $current starts within 5 ns of the end of mute ($unmute s)"
    stop=$(calc "$prbs + $HALF + 1e-9")

    # THE SAME WAKE ON TRANSISTORS
    # The DC-loop seed's die (mismatch on dc_loop, tia_rgc and tia_replica), as the model's step
    # tables took it, with the photodiode, trace and pad, and the slicers' input load. rshunt and
    # reltol as in the balance decks, whose normal-mode output is the reference. Under trapezoidal
    # integration the first 100 ps at ff stopped on a time step too small at the trace and
    # photodiode nodes, with either solver; Gear runs through.
    cells=$OUT/char/dcseeds/run/seed_$seed.cells
    [[ -s $cells ]] || fail "no cells of DC-loop seed $seed in $cells"
    {
        echo "GIRTA wake-up with PRBS31 at seed $seed, $current"
        echo ".include $HEADER"
        echo ".include $cells"
        echo ".include $ROOT/benches/trace.inc"
        echo ".include $ROOT/benches/dcseeds_front_end.inc"
        echo ".options reltol=3e-4 rshunt=1e12 klu method=gear"
        echo
        cat "$folder/stimulus.inc"
        echo "Cpd pd 0 0.3e-12"
        echo "Xtrace pd in trace"
        echo "Cslicers pop pon $LOAD_F"
        for line in preset:2 fast:3 mid:4 mute:5; do
            pwl=$(control_pwl "$folder/controls.txt" "${line#*:}") || fail "no ${line%:*} line from $folder/controls.txt"
            echo "V${line%:*} ${line%:*} 0 pwl($pwl)"
        done
        cat <<CONTROL

.control
set wr_singlescale
set wr_vecnames
* Twelve digits, since steps of a few fs after a breakpoint print as one time at eight
set numdgt=12
save v(pop) v(pon) i(vsink)
tran 1p $stop 0 $MAX_STEP
let out = v(pop) - v(pon)
let sink = i(vsink)
wrdata wake.txt out sink
echo "wakedata_end wake"
.endc
.end
CONTROL
    } > "$folder/wake.sp"
    grep -q "^Vmute mute 0 pwl(0 " "$folder/wake.sp" || fail "the control lines did not reach $folder/wake.sp"
    spice_run "$folder" wake || fail "the transistor wake at $current failed"
    grep -q "^wakedata_end wake" "$folder/wake.log" || fail "the transistor wake at $current stopped early, see $folder/wake.log"

    # FIGURES
    # The DC error is the model's: zt_mid times the sink's distance from the seed's normal-mode
    # balance with DC input, averaged over the window, plus the postamp's data shift at a held
    # sink, both from this run's characterisation. The data's level at the postamp against the
    # same balance is printed beside it. It moved by up to 2 mV from one 20 ns window to the next
    # with the pattern at ss and 100 uA, where zt_mid times the sink moved by under 0.1 mV.
    reference=$(value "seed_${seed}_normal_${current}_out_v" "$BALANCE") || fail "no normal-mode balance for seed $seed"
    sink_reference=$(value "seed_${seed}_normal_${current}_sink_a" "$BALANCE") || fail "no normal-mode sink for seed $seed"
    zt=$(value zt_mid_ohm "$RUN/char.txt") || fail "no zt_mid_ohm in $RUN/char.txt"
    data_shift=$(value "data_shift_${current}_mv" "$OUT/char/dcloop.txt") || fail "no data shift at $current"
    "$BIN/wake_levels" --wave "$folder/wake.txt" --bits "$folder/bits.txt" --ui 80e-12 --at "$cdr,$prbs" \
        --half-width $HALF --names cdr,prbs > "$folder/levels.txt" || fail "no data levels in $folder/wake.txt"
    {
        echo "worst_${current}_ppm = $ppm"
        echo "worst_${current}_prbs_phase = $phase"
        echo "worst_${current}_shift_ps = $(calc "$shift * 1e12")"
        echo "worst_${current}_dc_seed = $seed"
        echo "cdr_step_${current}_ns = $(calc "$cdr * 1e9")"
        echo "prbs_step_${current}_ns = $(calc "$prbs * 1e9")"
        echo "data_shift_${current}_mv = $data_shift"
        for step in cdr:$cdr prbs:$prbs; do
            at=${step#*:}
            step=${step%:*}
            sink=$(window_mean "$folder/wake.txt" 3 "$(calc "$at - $HALF")" "$(calc "$at + $HALF")") \
                || fail "no sink over the $step window at $current"
            error=$(awk -v z="$zt" -v r="$sink_reference" -v i="$sink" -v d="$data_shift" \
                'BEGIN { printf "%.4f", z * (r - i) * 1e3 + d }')
            model=$(value dc_error_${step}_mv "$folder/model.txt") || fail "no model figure at the $step step at $current"
            gap=$(gap_pct "$model" "$error") || fail "no gap at the $step step at $current"
            level=$(value ${step}_balanced_v "$folder/levels.txt") || fail "no $step level at $current"
            level=$(error_mv "$level" "$reference") || fail "no $step level error at $current"
            centre=$(value ${step}_midpoint_v "$folder/levels.txt") || fail "no $step midpoint at $current"
            centre=$(error_mv "$centre" "$reference") || fail "no $step midpoint error at $current"
            echo "${step}_error_${current}_mv = ${error#-}"
            echo "${step}_error_${current}_signed_mv = $error"
            echo "model_${step}_error_${current}_signed_mv = $model"
            echo "model_gap_${step}_${current}_pct = $gap"
            echo "${step}_sink_error_${current}_ua = $(awk -v r="$sink_reference" -v i="$sink" 'BEGIN { printf "%.3f", (i - r) * 1e6 }')"
            echo "${step}_level_error_${current}_signed_mv = $level"
            echo "${step}_centre_error_${current}_signed_mv = $centre"
        done
        for instant in fast_end:$fast_end mid_end:$mid_end; do
            here=$(sample_at "$folder/wake.txt" 3 "${instant#*:}") || fail "no sink at ${instant%:*} at $current"
            model=$(model_sink_error_ua "$folder/model.trace" "${instant#*:}" "$mean") || fail "no model sink at ${instant%:*}"
            awk -v v="$here" -v s="$sink_reference" -v n="${instant%:*}_$current" 'BEGIN { printf "sink_error_%s_ua = %.3f\n", n, (v - s) * 1e6 }'
            echo "model_sink_error_${instant%:*}_${current}_ua = $model"
        done
        awk '{ printf "wake_cpu_%s_s = %.0f\n", current, $1 + $2 }' current=$current "$folder/wake.cpu"
    } > "$folder/figures.txt"
}

# 4. BOTH AVERAGES, SIDE BY SIDE
# Two ngspice runs of one thread each, about 20 minutes apiece
wake_at 100ua &
first=$!
wake_at 1ma &
second=$!
wait $first || fail "the wake-up at 100 uA failed"
wait $second || fail "the wake-up at 1 mA failed"

# SUMMARY
cat "$RUN/100ua/figures.txt" "$RUN/1ma/figures.txt"
echo "max_step_ps = ${MAX_STEP%p}"
echo "half_window_ns = $(calc "$HALF * 1e9")"
echo "slicer_load_ff = $(calc "$LOAD_F * 1e15")"
value char_cpu_s "$RUN/char.txt" | awk '{ printf "char_cpu_s = %s\n", $1 }'
echo "wakedata_wall_s = $(( $(date +%s) - START ))"
