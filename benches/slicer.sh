#!/bin/bash
set -euo pipefail

ROOT=$PWD

source "$ROOT/benches/ngspice.sh"

fail() { echo "slicer: $*" >&2; exit 1; }

# Threshold of a bisection in volts: name log limit halvings. The deck prints the bracket that was
# left, and a bracket against either end of the search means the threshold lies outside it.
bisection() {
    local name=$1 file=$2 limit=$3 halvings=$4 lower upper
    [[ $halvings =~ ^[1-9][0-9]?$ ]] || fail "bad number of halvings: $halvings"
    lower=$(value "${name}_lower_v" "$file") || exit 1
    upper=$(value "${name}_upper_v" "$file") || exit 1
    awk -v l="$lower" -v u="$upper" -v m="$limit" -v h="$halvings" 'BEGIN {
            if (!(l < u) || u - l > 2 * m / 2 ^ h * (1 + 1e-6)) exit 2
            if (l <= -m * (1 - 1e-9) || u >= m * (1 - 1e-9)) exit 1
            printf "%.6e\n", (l + u) / 2 }' \
        || fail "$name in $file ends at its +-$limit V search limit or has a bad bracket ($lower to $upper)"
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

calc() { awk "BEGIN { printf \"%.6e\", $1 }"; }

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

# SELF-TEST
self_test() {
    local dir status=0
    dir=$(mktemp -d)
    trap 'rm -rf "$dir"' RETURN
    check() { if [[ $2 == pass ]]; then echo "PASS $1"; else echo "FAIL $1"; status=1; fi; }
    near() { awk -v a="$1" -v b="$2" -v tol="$3" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(d <= tol) }' && echo pass || echo fail; }
    fails() { if ( "$@" ) > /dev/null 2>&1; then echo fail; else echo pass; fi; }
    same() { [[ $1 == "$2" ]] && echo pass || echo fail; }
    # The whole search from decisions, one a step
    search() {
        local code=0 step decided=("$@")
        for step in 0 1 2 3 4 5; do code=$(search_next $step "${code% *}" "${decided[step]}") || return 1; done
        echo "$code"
    }

    printf 'offset_lower_v = -1.4e-02\noffset_upper_v = -1.2e-02\nresidual_lower_v = 2.5e-3\nresidual_upper_v = 3.0e-3\n' > "$dir/good.log"
    check bisection_negative "$(near "$(bisection offset "$dir/good.log" 0.128 7)" -1.3e-2 1e-9)"
    check bisection_positive "$(near "$(bisection residual "$dir/good.log" 0.032 7)" 2.75e-3 1e-9)"
    printf 'offset_lower_v = 0.126\noffset_upper_v = 0.128\n' > "$dir/top.log"
    check bisection_top_limit "$(fails bisection offset "$dir/top.log" 0.128 7)"
    printf 'offset_lower_v = -0.128\noffset_upper_v = -0.126\n' > "$dir/bottom.log"
    check bisection_bottom_limit "$(fails bisection offset "$dir/bottom.log" 0.128 7)"
    check bisection_one_short "$(fails bisection residual "$dir/good.log" 0.032 8)"
    printf 'offset_lower_v = -0.05\noffset_upper_v = 0.05\n' > "$dir/wide.log"
    check bisection_unfinished "$(fails bisection offset "$dir/wide.log" 0.128 7)"
    printf 'offset_lower_v = -1.2e-02\noffset_upper_v = -1.4e-02\n' > "$dir/reversed.log"
    check bisection_reversed "$(fails bisection offset "$dir/reversed.log" 0.128 7)"
    printf 'offset_lower_v = -1.4x-02\noffset_upper_v = -1.2e-02\n' > "$dir/garbled.log"
    check bisection_garbled "$(fails bisection offset "$dir/garbled.log" 0.128 7)"
    check bisection_missing "$(fails bisection residual "$dir/garbled.log" 0.128 7)"
    check bisection_no_file "$(fails bisection offset "$dir/none.log" 0.128 7)"
    check bisection_no_halvings "$(fails bisection offset "$dir/good.log" 0.128 "")"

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

    slicer_load "$ROOT/circuits/slicer.sp" > "$dir/load.inc"
    check load_devices "$(same "$(grep -c '^N' "$dir/load.inc")" 7)"
    check load_dac_rails "$(same "$(grep -E -c '^R[np][0-4]a vt[np] vss |^R[np][0-4]b vt[np] vdd ' "$dir/load.inc")" 20)"
    check load_no_decoder "$(same "$(grep -E -c ' [gh][12][0-4] ' "$dir/load.inc")" 0)"
    grep -v '^Nnin2 ' "$ROOT/circuits/slicer.sp" > "$dir/short.sp"
    check load_missing_device "$(fails slicer_load "$dir/short.sp")"
    check load_no_file "$(fails slicer_load "$dir/none.sp")"
    return $status
}

if [[ ${1:-} == --self-test ]]; then
    self_test
    exit
fi

# SETUP
OUT=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
bench_inputs
MISMATCH=$ROOT/build/bin/mismatch
[[ -x $MISMATCH ]] || fail "$MISMATCH is missing, run make first"
[[ -f $ROOT/benches/ngspice.sh && -f $ROOT/circuits/slicer.sp ]] || fail "run from the project root"
mkdir -p "$OUT"
OUT=$(cd "$OUT" && pwd)
RUN=$OUT/run
rm -rf "$RUN"
mkdir -p "$RUN"
spice_init "$RUN"
export SPICE_USERINIT_DIR=$RUN
HALF=$(calc "$VDD / 2")
START=$(date +%s)

SEEDS=${SLICER_SEEDS:-32}
SIGMA=0.015
CELLS="slicer s2d postamp dc_loop"
OFFSET_LIMIT=0.128
OFFSET_HALVINGS=7
RESIDUAL_LIMIT=0.032
RESIDUAL_HALVINGS=8
CLOCK_DELAY=10e-12
STOP=150e-12
MAX_STEP=2e-12
PARALLEL=2

# DECK
# The front end as wired in the lane at 100 uA DC with the DC loop closed, and no trace, which
# is transparent at DC. Slicer d0 is measured through a differential source in series with its
# inputs, and the other three load the postamp with their clocks low. Every FinFET of the
# slicers, the s2d, the postamp and the DC loop carries the seed's delvtrand.
# Decks run at reltol 3e-4. At the default the operating point of the DC loop's weak-inversion OTA
# came out up to 0.3 mV apart at the slicer from one deck to the next, and at 1e-4 some failed to
# converge at ff.
circuit() {
    local code=$1 mute=$2 magnitude=${1#-} bit level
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
Vxp sip pop dc 0
Vxn pon sin dc 0
Vck ckr 0 pulse(0 {vdd} $CLOCK_DELAY 15p 15p 1n 2n)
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
    # The held decision is set low by a small current that ends 5 ps in, so that every
    # decision starts from the same state.
    echo "Bh xd0.sp 0 i = (time < 5p) ? 5u : 0"
    echo "Bl 0 xd0.sn i = (time < 5p) ? 5u : 0"
}

# One decision of the slicer under test, held in the vector level. On seed 26 at ss, steps of up
# to 2 ps put the threshold 0.14 mV from 1 ps and 3 ps put it 0.98 mV away. The output
# is read 140 ps after the clock edge, because at ss a small input takes over 60 ps to overturn
# the held state, and an earlier read took the held state for the decision.
decide() {
    cat <<STEP
  tran 1p $STOP 0 $MAX_STEP
  let level = v(d0p)[length(time) - 1]
  let reached = time[length(time) - 1]
  if reached lt tend
    let tend = reached
  end
  destroy all
STEP
}

# Bisection of the series source that splits the decisions: name limit halvings
bisect() {
    cat <<STEP
let lower = -$2
let upper = $2
repeat $3
  let middle = (lower + upper)/2
  let share = middle/2
  alter vxp dc = share
  alter vxn dc = share
$(decide)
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

# Deck of one run: name cells code mute task, where task is op, decision or a bisection
# "name limit halvings". Vectors used across analyses are made before the first one, in the
# constants plot, since destroy all removes the others.
deck() {
    local name=$1 cells=$2 code=$3 mute=$4 task=$5
    echo "GIRTA slicer mismatch, $name"
    echo ".include $HEADER"
    echo ".include $cells"
    slicer_load "$cells"
    echo ".options reltol=3e-4"
    echo
    circuit "$code" "$mute"
    if [[ $task != op ]]; then
        echo ".include $RUN/base.inc"
        code_nodesets "$code"
        mute_nodesets "$mute"
    fi
    echo
    echo ".control"
    case $task in
    op)
        echo "op"
        echo "print all > $name.txt"
        ;;
    decision)
        for vector in level reached; do echo "let $vector = 0"; done
        echo "let tend = 1"
        decide
        echo "echo \"decision_level_v = \$&level\""
        echo "echo \"tran_end_s = \$&tend\""
        ;;
    *)
        echo "let tend = 1"
        for vector in level reached lower upper middle share; do echo "let $vector = 0"; done
        bisect $task
        echo "echo \"tran_end_s = \$&tend\""
        ;;
    esac
    echo "echo \"slicer_end $name\""
    echo ".endc"
    echo ".end"
}

# Runs a deck in the run folder; fails on any error, and on a control script that did not end
simulate() {
    local name=$1
    spice_run "$RUN" "$name" || fail "$name failed"
    grep -q "^slicer_end $name" "$RUN/$name.log" || fail "$name stopped before the end of its script, see $RUN/$name.log"
}

# Checks that no decision of a run stopped short
finished() {
    local tend
    tend=$(value tran_end_s "$1")
    awk -v l="$tend" -v s="$STOP" 'BEGIN { exit !(l >= s * 0.999) }' || fail "a decision in $1 stopped at $tend s, short of $STOP s"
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
# asserted, one run a step, and the residual with mute released at the code found.
# The logic counts 64 samples a step. With a DC input and no noise every sample is the same,
# so one decision stands for the step.
run_seed() {
    local seed=$1 name=seed_$1 cells offset step code=0 decided residual saturated
    cells=$RUN/$name.cells
    "$MISMATCH" --netlist "$NETLIST" --seed "$seed" --sigma $SIGMA --cells "$CELLS" \
        --out "$cells" --list "$RUN/$name.devices" > "$RUN/$name.mismatch" \
        || fail "mismatch failed on seed $seed"

    deck ${name}_offset "$cells" 0 0 "offset $OFFSET_LIMIT $OFFSET_HALVINGS" > "$RUN/${name}_offset.sp"
    simulate ${name}_offset
    finished "$RUN/${name}_offset.log"
    offset=$(bisection offset "$RUN/${name}_offset.log" $OFFSET_LIMIT $OFFSET_HALVINGS)

    for step in 0 1 2 3 4 5; do
        deck ${name}_search$step "$cells" "$code" "$VDD" decision > "$RUN/${name}_search$step.sp"
        simulate ${name}_search$step
        finished "$RUN/${name}_search$step.log"
        decided=$(decision "$RUN/${name}_search$step.log" "$HALF")
        echo "search $step $code $decided" >> "$RUN/$name.search"
        code=$(search_next $step "$code" "$decided")
    done
    saturated=${code#* }
    code=${code% *}

    deck ${name}_residual "$cells" "$code" 0 "residual $RESIDUAL_LIMIT $RESIDUAL_HALVINGS" > "$RUN/${name}_residual.sp"
    simulate ${name}_residual
    finished "$RUN/${name}_residual.log"
    residual=$(bisection residual "$RUN/${name}_residual.log" $RESIDUAL_LIMIT $RESIDUAL_HALVINGS)
    {
        awk -v v="$offset" -v n="$seed" 'BEGIN { printf "seed_%d_offset_mv = %.3f\n", n, v * 1e3 }'
        echo "seed_${seed}_trim = $code"
        echo "seed_${seed}_saturated = $saturated"
        awk -v v="$residual" -v n="$seed" 'BEGIN { printf "seed_%d_residual_mv = %.3f\n", n, v * 1e3 }'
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
residual=$(column residual_mv | worst_abs) || fail "no worst residual"
worst_offset=$(column offset_mv | worst_abs) || fail "no worst offset"
offset_sigma=$(column offset_mv | spread) || fail "no offset sigma"
saturated=$(column saturated | awk '{ s += $1 } END { print s + 0 }')
cat "$OUT/seeds.txt"
awk -v v="$offset_sigma" 'BEGIN { printf "offset_sigma_mv = %.2f\n", v }'
awk -v v="$worst_offset" 'BEGIN { printf "offset_worst_mv = %.2f\n", v }'
echo "saturated_trims = $saturated"
awk -v v="$residual" 'BEGIN { printf "residual_mv = %.3f\n", v }'
echo "seeds = $SEEDS"
cat "$RUN"/*.cpu | awk '{ s += $1 + $2 } END { printf "slicer_cpu_s = %.0f\n", s }'
echo "slicer_wall_s = $(( $(date +%s) - START ))"
