#!/bin/bash
set -euo pipefail

ROOT=$PWD

source "$ROOT/benches/ngspice.sh"

BENCH=powerup
fail() { echo "$BENCH: $*" >&2; exit 1; }

# MEASUREMENTS

# The sink at the end of fast mode against its balanced value at one light, and the error's share
# of the bound of 1% of the balanced sink plus 1 uA: light in A, sink and balanced sink in A
sink_figures() {
    local light=$1 sink=$2 balanced=$3
    [[ $light =~ $NUMBER && $sink =~ $NUMBER && $balanced =~ $NUMBER ]] \
        || { echo "$BENCH: no sink figures from '$light', '$sink' and '$balanced'" >&2; return 1; }
    awk -v l="$light" -v s="$sink" -v b="$balanced" 'BEGIN {
        if (l <= 0 || b <= 0) { print "powerup: light " l " A or balanced sink " b " A is not positive" > "/dev/stderr"; exit 1 }
        name = sprintf("%.0fua", l * 1e6)
        error = s - b
        bound = 0.01 * b + 1e-6
        printf "sink_%s_ua = %.3f\nbalanced_sink_%s_ua = %.3f\n", name, s * 1e6, name, b * 1e6
        printf "sink_error_%s_ua = %.3f\nsink_bound_%s_ua = %.3f\n", name, error * 1e6, name, bound * 1e6
        printf "sink_share_%s_pct = %.2f\n", name, 100 * (error < 0 ? -error : error) / bound }'
}

# The name and magnitude of the largest magnitude, the first on a tie: stdin rows "name value"
worst_named() {
    awk -v number="$NUMBER" '
        NF != 2 || $1 !~ /^[a-z][a-z0-9_]*$/ || $2 !~ number { print "powerup: garbled row " $0 > "/dev/stderr"; bad = 1; exit }
        { v = $2 < 0 ? -$2 : $2; if (!n++ || v > top) { top = v; name = $1; kept = v } }
        END { if (bad || !n) exit 1; print name, kept }'
}

# SELF-TEST
self_test() {
    local dir status=0
    dir=$(mktemp -d)
    trap 'rm -rf "$dir"' RETURN

    # 100 uA of light, balanced at 135 uA: the bound is 2.35 uA, so 133.825 uA is 50% of it
    sink_figures 100e-6 133.825e-6 135e-6 > "$dir/short.txt"
    check short_sink "$(same "$(value sink_100ua_ua "$dir/short.txt")" 133.825)"
    check short_error "$(same "$(value sink_error_100ua_ua "$dir/short.txt")" -1.175)"
    check short_bound "$(same "$(value sink_bound_100ua_ua "$dir/short.txt")" 2.350)"
    check short_share "$(same "$(value sink_share_100ua_pct "$dir/short.txt")" 50.00)"
    sink_figures 1e-3 1.0585e-3 1.035e-3 > "$dir/over.txt"
    check over_error "$(same "$(value sink_error_1000ua_ua "$dir/over.txt")" 23.500)"
    check over_share "$(same "$(value sink_share_1000ua_pct "$dir/over.txt")" 207.05)"
    sink_figures 100e-6 0 135e-6 > "$dir/off.txt"
    check off_share "$(same "$(value sink_share_100ua_pct "$dir/off.txt")" 5744.68)"
    check figures_garbled "$(fails sink_figures 100e-6 1.3x-4 135e-6)"
    check figures_no_balance "$(fails sink_figures 100e-6 1e-4 '')"
    check figures_zero_balance "$(fails sink_figures 100e-6 1e-4 0)"

    check named_negative_last "$(same "$(printf 'grp 1.5\nref -7.25\nsg 3\n' | worst_named)" "ref 7.25")"
    check named_negative_first "$(same "$(printf 'ref -7.25\ngrp 1.5\nsg 3\n' | worst_named)" "ref 7.25")"
    check named_positive_middle "$(same "$(printf 'grp -2\nnlg 4.5\nsg 3\n' | worst_named)" "nlg 4.5")"
    check named_tie_first "$(same "$(printf 'pdiv -2\nd1 2\n' | worst_named)" "pdiv 2")"
    check named_garbled "$(fails worst_named <<< $'grp 1\nref 2.x')"
    check named_no_name "$(fails worst_named <<< $'grp 1\n2.5')"
    check named_bad_name "$(fails worst_named <<< $'grp 1\nx.dc 2')"
    check named_empty "$(fails worst_named < /dev/null)"
    check named_light_last "$(same "$(printf 'light_100ua 12.5\nlight_500ua 3\nlight_1000ua 80.25\n' | worst_named)" "light_1000ua 80.25")"
    check named_light_first "$(same "$(printf 'light_1000ua 80.25\nlight_500ua 3\nlight_100ua 12.5\n' | worst_named)" "light_1000ua 80.25")"
    return $status
}

if [[ ${1:-} == --self-test ]]; then
    self_test
    exit
fi

# SETUP
OUT=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
bench_inputs
run_folder "$OUT" || fail "no run folder in $OUT"
START=$(date +%s)

# SEQUENCE
# Every supply, the bias reference and the light ramp from 0 in 10 ns. girta_logic's reset holds
# preset high from the start, PRESET (32 words) ends 40.96 ns after the ramp and FAST (125 words)
# 160 ns later, where the sink is read.
RAMP=${POWERUP_RAMP_S:-10e-9}
MAX_STEP=${POWERUP_MAX_STEP_S:-50e-12}
[[ $RAMP =~ $NUMBER && $MAX_STEP =~ $NUMBER ]] || fail "POWERUP_RAMP_S and POWERUP_MAX_STEP_S must be numbers of seconds"
PRESET_END=$(calc "$RAMP + 40.96e-9")
FAST_END=$(calc "$PRESET_END + 160e-9")
LIGHTS="100e-6 500e-6 1e-3"

# Nodes read at the end of preset against the powered chip's preset operating point, as name and
# node: the bias and filter nodes of the loop and the replica reference, then the stage-1 outputs,
# which preset ties together on the 0.3 uA tail and the integrating capacitor.
BIAS_NODES="ref:ref pdiv:xdc.pdiv grp:xdc.grp nld:xdc.nld nlg:xdc.nlg sg:xdc.sg avg:xdc.avg rflt:xdc.rflt"
STAGE1_NODES="d1:xdc.d1 o1:xdc.o1"
NODES="$BIAS_NODES $STAGE1_NODES"
VECTORS=$(for pair in $NODES; do printf ' v(%s)' "${pair#*:}"; done)

deck() {
    local light=$1 name=$2
    cat <<DECK
GIRTA front end from power-up through preset and fast mode, $name
.include $HEADER
.include $NETLIST
* As in the wakedata decks. With the defaults the run stopped on a time step too small at the end
* of preset at ss and 0 C.
.options reltol=3e-4 rshunt=1e12 klu method=gear

* SUPPLIES, BIAS AND LIGHT
* DC values give the powered chip's normal-mode balance, the ramps the transient from 0.
Vdd vdd 0 dc {vdd} pwl(0 0 $RAMP {vdd})
Vdds vdds 0 dc {vdd} pwl(0 0 $RAMP {vdd})
Iref 0 iref dc 20e-6 pwl(0 0 $RAMP 20e-6)
Rref iref 0 {100e6*rfactor}
Xbias iref nb_tia nb_cml nb_ota vdd 0 bias

* PHOTODIODE, TRACE AND PAD
* The trace is its DC resistance, about 1 ohm, since nothing here moves at its 30 ps.
Ipd 0 pd dc $light pwl(0 0 $RAMP $light)
Cpd pd 0 0.3e-12
Rtrace pd in 1
Cpad in 0 {150e-15*cfactor}
Cwin in 0 {cwire*cfactor}

* FRONT END
Xtia in tout nb_tia vdd 0 tia_rgc
Xrep ref nb_tia vdd 0 tia_replica
Vsink in sinkd 0
Xdc tout ref fast mid preset sinkd nb_ota vdd 0 dc_loop
Xs2d tout ref mute s2p s2n nb_cml vdd 0 s2d
Xpa s2p s2n outp outn nb_cml vdd 0 postamp

* SLICER LOADS
Vclk clk 0 0
Xd0 outp outn clk 0 0 0 0 0 0 d0p d0n vdds 0 slicer
Xd1 outp outn clk 0 0 0 0 0 0 d1p d1n vdds 0 slicer
Xe0 outp outn clk 0 0 0 0 0 0 e0p e0n vdds 0 slicer
Xe1 outp outn clk 0 0 0 0 0 0 e1p e1n vdds 0 slicer
* A demux12 input on each slicer's p output, as in the lane, taken as 1 fF. Unloaded, the output
* latches came up balanced and their resolution on the rising supply stopped the run on a time
* step too small.
Cd0 d0p 0 1f
Cd1 d1p 0 1f
Ce0 e0p 0 1f
Ce1 e1p 0 1f
.nodeset v(xd0.sp)=0.6 v(xd0.sn)=0 v(xd1.sp)=0.6 v(xd1.sn)=0 v(xe0.sp)=0.6 v(xe0.sn)=0 v(xe1.sp)=0.6 v(xe1.sn)=0

* CONTROLS
* Preset rises with the supply, as girta_logic's reset drives it.
Vpreset preset 0 dc 0 pwl(0 0 $RAMP {vdd} $PRESET_END {vdd} $(calc "$PRESET_END + 20e-12") 0)
Vfast fast 0 dc 0 pwl(0 0 $PRESET_END 0 $(calc "$PRESET_END + 20e-12") {vdd})
Vmid mid 0 0
Vmute mute 0 0

.control
set wr_singlescale
set wr_vecnames
op
let balanced = i(vsink)
let offset = v(tout) - v(ref)
echo "balanced_sink_a = \$&balanced"
echo "balanced_tout_ref_v = \$&offset"
alter vpreset dc = $VDD
op
let preset = i(vsink)
echo "preset_sink_a = \$&preset"
$(for pair in $NODES; do printf 'let node = v(%s)\necho "preset_%s_v = $&node"\n' "${pair#*:}" "${pair%%:*}"; done)
save i(vsink) v(tout)$VECTORS
tran 10p $FAST_END 0 $MAX_STEP
let sink = i(vsink)
let tout_ref = v(tout) - v(ref)
wrdata $name.txt sink tout_ref$VECTORS
echo "powerup_end $name"
.endc
.end
DECK
}

for light in $LIGHTS; do
    name=light_$(awk -v l="$light" 'BEGIN { printf "%.0fua", l * 1e6 }')
    deck "$light" "$name" > "$RUN/$name.sp"
    simulate "$name"
done

# FIGURES
for light in $LIGHTS; do
    name=light_$(awk -v l="$light" 'BEGIN { printf "%.0fua", l * 1e6 }')
    balanced=$(value balanced_sink_a "$RUN/$name.log") || fail "no balanced sink in $name"
    offset=$(value balanced_tout_ref_v "$RUN/$name.log") || fail "no balanced offset in $name"
    sink=$(sample_at "$RUN/$name.txt" 2 "$FAST_END") || fail "no sink at the end of fast mode in $name"
    tout_ref=$(sample_at "$RUN/$name.txt" 3 "$FAST_END") || fail "no TIA output at the end of fast mode in $name"
    sink_figures "$light" "$sink" "$balanced" > "$RUN/$name.figures" || fail "no sink figures in $name"
    cat "$RUN/$name.figures"
    awk -v v="$tout_ref" -v b="$offset" -v n="${name#light_}" 'BEGIN {
        printf "tout_ref_%s_mv = %.3f\nbalanced_tout_ref_%s_mv = %.3f\n", n, v * 1e3, n, b * 1e3 }'
    echo "$name $(value "sink_share_${name#light_}_pct" "$RUN/$name.figures")" >> "$RUN/shares.txt"

    # END OF PRESET
    column=4
    for pair in $NODES; do
        node=${pair%%:*}
        here=$(sample_at "$RUN/$name.txt" $column "$PRESET_END") || fail "no $node at the end of preset in $name"
        there=$(value "preset_${node}_v" "$RUN/$name.log") || fail "no preset operating point of $node in $name"
        echo "$node $(calc "($here - $there) * 1e3")"
        column=$((column + 1))
    done > "$RUN/$name.preset"
    awk -v n="${name#light_}" '{ printf "preset_%s_%s_mv = %.3f\n", $1, n, $2 }' "$RUN/$name.preset"
    for group in bias stage1; do
        [[ $group == bias ]] && pairs=$BIAS_NODES || pairs=$STAGE1_NODES
        names=$(for pair in $pairs; do printf '%s ' "${pair%%:*}"; done)
        worst=$(awk -v names="$names" 'BEGIN { n = split(names, list, " "); for (k = 1; k <= n; k++) keep[list[k]] = 1 }
            keep[$1]' "$RUN/$name.preset" | worst_named) || fail "no worst $group node at the end of preset in $name"
        awk -v g="$group" -v n="${name#light_}" -v w="${worst#* }" 'BEGIN { printf "preset_%s_worst_%s_mv = %.3f\n", g, n, w }'
        echo "end of preset at ${name#light_}: worst $group node ${worst% *}"
    done
    here=$(sample_at "$RUN/$name.txt" 2 "$PRESET_END") || fail "no sink at the end of preset in $name"
    there=$(value preset_sink_a "$RUN/$name.log") || fail "no preset sink in $name"
    awk -v h="$here" -v t="$there" -v n="${name#light_}" 'BEGIN {
        printf "preset_sink_%s_ua = %.3f\npreset_sink_error_%s_ua = %.3f\n", n, h * 1e6, n, (h - t) * 1e6 }'
done
worst=$(worst_named < "$RUN/shares.txt") || fail "no worst share in $RUN/shares.txt"
echo "sink_error_pct = ${worst#* }"
light=${worst% *}
light=${light#light_}
echo "worst_light_ua = ${light%ua}"
awk -v t="$FAST_END" 'BEGIN { printf "fast_end_ns = %.2f\n", t * 1e9 }'
cat "$RUN"/*.cpu | awk '{ s += $1 + $2 } END { printf "powerup_cpu_s = %.0f\n", s }'
echo "powerup_wall_s = $(( $(date +%s) - START ))"
