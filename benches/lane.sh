#!/bin/bash
set -euo pipefail

ROOT=$PWD
RUN=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
BIN=$ROOT/build/bin
source "$ROOT/benches/ngspice.sh"
bench_inputs
PI_SH=${LANE_PI_SH:-$ROOT/benches/pi.sh}

# TIMING
UI=80e-12
T0=0.8e-9                               # PRBS launch after the lead-in at the mean
FIRST=$(awk -v t0=$T0 'BEGIN { print t0 + 2.2e-9 }')   # first clk_hs read holding no lead-in bit
WORDS=${LANE_WORDS:-33}                 # 33 or 34 reads, 256 bits at least even when wrapped
TSTOP=$(awk -v f=$FIRST -v w=$WORDS 'BEGIN { printf "%.4e", f + w * 640e-12 }')
SENT=$(awk -v t0=$T0 -v s=$TSTOP -v ui=$UI 'BEGIN { printf "%d", (s - t0) / ui + 2 }')

# DEMUX READ
# clk_hs rising + 340 ps, the middle of the window in which all sixteen streams hold.
READ_PS=${LANE_READ_PS:-340}

# SETTINGS FOR HAND RUNS
# A 2 ps step limit with KLU costs about half the CPU of 1 ps with Sparse, and moves the postamp
# by 0.09 mV at the sampling edges and the clock edges by 0.13 ps (doc/lane_speed.rst).
SHIFT_PS=${LANE_SHIFT_PS:-0}            # moves the data phase, to show the code follows
MAX_STEP=${LANE_MAX_STEP:-2p}           # transient step limit of the lane deck
OPTIONS=${LANE_OPTIONS:-klu}            # option line of the lane deck's control block

for tool in lane_stimulus lane_eval girta_model; do
    [[ -x $BIN/$tool ]] || { echo "lane: $BIN/$tool is missing, run make first" >&2; exit 1; }
done
mkdir -p "$RUN"
RUN=$(cd "$RUN" && pwd)
spice_init "$RUN"

# Gray code of the interpolator, c0 first, 1 or 0 a pin
gray() {
    local code=$(( $1 % 64 ))
    local g=$(( code ^ (code >> 1) ))
    echo $(( g & 1 )) $(( (g >> 1) & 1 )) $(( (g >> 2) & 1 )) $(( (g >> 3) & 1 )) $(( (g >> 4) & 1 )) $(( (g >> 5) & 1 ))
}

# Static CMOS levels from the bench through 1 kOhm, in the lane's port order
pins() {
    local prefix=$1; shift
    local index=0
    for bit in "$@"; do
        if [[ $bit == 1 ]]; then echo "R$prefix$index $prefix$index hi 1k"; else echo "R$prefix$index $prefix$index 0 1k"; fi
        index=$(( index + 1 ))
    done
}

# Slicer trim pins t0..t5 of a signed code: t5 the sign, t4..t0 the magnitude
trim() {
    local code=$1 sign=1
    if (( code <= 0 )); then
        sign=0
        code=$(( -code ))
    fi
    echo $(( code & 1 )) $(( (code >> 1) & 1 )) $(( (code >> 2) & 1 )) $(( (code >> 3) & 1 )) $(( (code >> 4) & 1 )) $sign
}

# Deck of the whole lane: name, stimulus file, stop time, code, trims of d0 d1 e0 e1, wrdata vectors
lane_deck() {
    local name=$1 stimulus=$2 stop=$3 code=$4 trims=$5 vectors=$6
    local edge=$(( (code + 16) % 64 ))
    {
        echo "GIRTA lane, $name"
        echo ".include $HEADER"
        echo ".include $RUN/netlist_mismatch.sp"
        echo ".include $ROOT/benches/trace.inc"
        echo ".include $ROOT/benches/quadclk.inc"
        echo ".include $RUN/lane_mismatch.sp"
        echo
        echo "* SUPPLIES"
        echo "* Vlane and Vsampler feed the lane alone, so their currents are the lane's energy."
        echo "* quadclk's own Vsup feeds the quadrature clock buffers, which are reported apart."
        echo "* The sampler is held at 0 V for the operating point and powered up in the lead-in."
        echo "Vlane vdd 0 {vdd}"
        echo "Vsampler vdds 0 pwl(0 0 100p 0 200p {vdd})"
        echo "Vhi hi 0 {vdd}"
        echo "Iref 0 iref dc 20e-6"
        echo
        echo "* PHOTODIODE AND TRACE"
        cat "$stimulus"
        echo "Cpd pd 0 0.3e-12"
        echo "Xtrace pd in trace"
        echo
        echo "* CLOCKS"
        echo "Xclk i q ib qb quadclk"
        echo
        echo "* LOGIC LEVELS"
        pins cd $(gray $code)
        pins ce $(gray $edge)
        local index=1
        for slicer in td0_ td1_ te0_ te1_; do
            pins $slicer $(trim $(echo $trims | cut -d' ' -f$index))
            index=$(( index + 1 ))
        done
        pins dc_ 0 0 0
        echo "Rmute mute 0 1k"
        echo
        echo "Xlane in iref i q ib qb"
        echo "+ cd0 cd1 cd2 cd3 cd4 cd5 ce0 ce1 ce2 ce3 ce4 ce5"
        echo "+ td0_0 td0_1 td0_2 td0_3 td0_4 td0_5 td1_0 td1_1 td1_2 td1_3 td1_4 td1_5"
        echo "+ te0_0 te0_1 te0_2 te0_3 te0_4 te0_5 te1_0 te1_1 te1_2 te1_3 te1_4 te1_5"
        echo "+ dc_0 dc_1 dc_2 mute"
        echo "+ din0 din1 din2 din3 din4 din5 din6 din7 ein0 ein1 ein2 ein3 ein4 ein5 ein6 ein7 clk_hs vdd vdds 0 lane"
        echo
        echo "* LOGIC INPUT LOADS"
        for stream in din0 din1 din2 din3 din4 din5 din6 din7 ein0 ein1 ein2 ein3 ein4 ein5 ein6 ein7 clk_hs; do
            echo "Cl$stream $stream 0 {1e-15*cfactor}"
        done
        echo
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "save $vectors"
        [[ -n $OPTIONS ]] && echo "option $OPTIONS"
        echo "tran 0.5p $stop 0 $MAX_STEP"
        echo "wrdata $name.txt $vectors"
        echo ".endc"
        echo ".end"
    } > "$RUN/$name.sp"
}

# Runs a deck in the run folder; fails on any error or a run short of its stop time
simulate() {
    local name=$1 stop=$2
    spice_run "$RUN" $name || { echo "lane: $name failed" >&2; exit 1; }
    local last
    last=$(tail -n 1 "$RUN/$name.txt" 2>/dev/null | awk '{ print $1 }')
    if [[ -z $last ]] || ! awk -v l="$last" -v s="$stop" 'BEGIN { exit !(l >= 0.999 * s) }'; then
        echo "lane: $name stopped at ${last:-nothing} s, short of $stop s" >&2
        exit 1
    fi
}

# 1. MODEL BENCH AND 0 PPM MODEL RUN
# The model bench characterises the blocks at this corner into char/ and wakes the model at
# +200 and -200 ppm. The 0 ppm run takes the deck's own stimulus, and girta_logic finds the
# interpolator code and the four trims that the transistor lane then runs on.
( export SIGNOFF_DIR=$RUN; bash "$ROOT/benches/model.sh" ) > "$RUN/model.txt" 2> "$RUN/model.log" \
    || { cat "$RUN/model.log" >&2; echo "lane: the model bench failed" >&2; exit 1; }
cat "$RUN/model.txt"
"$BIN/girta_model" lane --char "$RUN/char" --t0 $T0 --shift ${SHIFT_PS}e-12 --ui $UI --pp 100e-6 --mean 100e-6 \
    --from $FIRST --to $TSTOP > "$RUN/model_lane.txt" 2> "$RUN/model_lane.log" \
    || { cat "$RUN/model_lane.log" >&2; echo "lane: the 0 ppm model run failed" >&2; exit 1; }
CODE=$(value code "$RUN/model_lane.txt")
TRIMS=""
for slicer in d0 d1 e0 e1; do
    TRIMS="$TRIMS $(value trim_$slicer "$RUN/model_lane.txt")"
done
MODEL_EYE=$(value eye_mv "$RUN/model_lane.txt")
MODEL_MARGIN=$(value margin_ps "$RUN/model_lane.txt")
APERTURE=$(value aperture_s "$RUN/char/slicer.txt")
echo "pi_code = $CODE"
echo "# trims d0 d1 e0 e1:$TRIMS"
echo "model_eye_mv = $MODEL_EYE"
echo "model_margin_ps = $MODEL_MARGIN"
if [[ ${LANE_STOP:-} == model ]]; then
    exit 0
fi

# 2. LANE TRANSIENT
# The lane runs on the model bench's mismatched netlist, each slicer on its own copy.
[[ -s $RUN/netlist_mismatch.sp ]] || { echo "lane: no mismatch netlist from the model bench" >&2; exit 1; }
awk '$1 ~ /^X(d0|d1|e0|e1)$/ && $NF == "slicer" { $NF = "slicer_" substr($1, 2); n++ } { print } END { exit n != 4 }' \
    "$ROOT/circuits/lane.sp" > "$RUN/lane_mismatch.sp" || { echo "lane: circuits/lane.sp does not hold the four slicers" >&2; exit 1; }
T0_DECK=$(awk -v t=$T0 -v s=$SHIFT_PS 'BEGIN { printf "%.6e", t + s * 1e-12 }')
"$BIN/lane_stimulus" prbs --t0 $T0_DECK --ui $UI --ramp 20e-12 --mean 100e-6 --pp 100e-6 --bits $SENT --stop $TSTOP > "$RUN/prbs.inc"
STREAMS="v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7)"
STREAMS="$STREAMS v(ein0) v(ein1) v(ein2) v(ein3) v(ein4) v(ein5) v(ein6) v(ein7) v(clk_hs)"
lane_deck lane "$RUN/prbs.inc" $TSTOP $CODE "$TRIMS" \
    "$STREAMS v(xlane.pop) v(xlane.pon) v(xlane.ck0) v(xlane.ck180) i(vlane) i(vsampler) i(v.xclk.vsup)"
simulate lane $TSTOP
awk -v stop=$TSTOP -v ui=$UI 'END { cpu = $1 + $2
    printf "cpu_s = %.1f\nsimulated_bits = %.1f\ncpu_s_per_bit = %.3f\n", cpu, stop / ui, cpu / (stop / ui) }' "$RUN/lane.cpu" > "$RUN/cpu.txt"

# 3. EVALUATION
echo "# energy_pj: Vlane and Vsampler (front end, interpolators, clock buffers, sampler), without the logic or the bench's quadrature clock buffers, which are quadclk_energy_pj"
"$BIN/lane_eval" lane --wave "$RUN/lane.txt" --vdd $VDD --ui $UI --from $FIRST --read-delay ${READ_PS}e-12 \
    --aperture $APERTURE --supply "i(vlane) i(vsampler)" --clock-supply "i(v.xclk.vsup)" \
    --model-eye-mv $MODEL_EYE --model-margin-ps $MODEL_MARGIN \
    2> "$RUN/eval.log" || { cat "$RUN/eval.log" >&2; exit 1; }
cat "$RUN/cpu.txt"
