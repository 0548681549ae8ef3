#!/bin/bash
set -euo pipefail

ROOT=$PWD
RUN=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
HEADER=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
NETLIST=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
VDD=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
BIN=$ROOT/build/bin
PI_SH=${LANE_PI_SH:-$ROOT/benches/pi.sh}

# TIMING
UI=80e-12
T0=0.8e-9                               # PRBS launch after the lead-in at the mean
FIRST=$(awk -v t0=$T0 'BEGIN { print t0 + 2.2e-9 }')   # first clk_hs read holding no lead-in bit
WORDS=${LANE_WORDS:-33}                 # 33 or 34 reads, 256 bits at least even when wrapped
TSTOP=$(awk -v f=$FIRST -v w=$WORDS 'BEGIN { printf "%.4e", f + w * 640e-12 }')
SENT=$(awk -v t0=$T0 -v s=$TSTOP -v ui=$UI 'BEGIN { printf "%d", (s - t0) / ui + 2 }')
PULSE_AT=0.2e-9
PULSE_STOP=0.9e-9

# SLICER AND DEMUX TIMING
# Aperture: the slicer's effective sampling instant after its clock's rising edge at vdd/2. It is
# not measured yet, so 0 stands in and the data slicers sample at the pulse peak's clock edge.
# Read: clk_hs rising + 340 ps, the middle of the window in which all sixteen streams hold.
APERTURE_PS=${LANE_APERTURE_PS:-0}
READ_PS=${LANE_READ_PS:-340}

# SETTINGS FOR HAND RUNS
PI_CODES_CHAR=${LANE_PI_CODES:-"0 4 8 12 16 20 24 28 32 36 40 44 48 52 56 60"}
SHIFT_PS=${LANE_SHIFT_PS:-0}            # moves the data phase, to show the code follows

for tool in lane_stimulus lane_eval; do
    [[ -x $BIN/$tool ]] || { echo "lane: $BIN/$tool is missing, run make first" >&2; exit 1; }
done
mkdir -p "$RUN"
RUN=$(cd "$RUN" && pwd)
cat > "$RUN/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
INIT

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

# Deck of the whole lane: name, stimulus file, stop time, code, wrdata vectors
lane_deck() {
    local name=$1 stimulus=$2 stop=$3 code=$4 vectors=$5
    local edge=$(( (code + 16) % 64 ))
    {
        echo "GIRTA lane, $name"
        echo ".include $HEADER"
        echo ".include $NETLIST"
        echo ".include $ROOT/benches/trace.inc"
        echo ".include $ROOT/benches/quadclk.inc"
        echo ".include $ROOT/circuits/lane.sp"
        echo
        echo "* SUPPLIES"
        echo "* Vlane and Vsampler feed the lane alone, so their currents are the lane's energy."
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
        for slicer in td0_ td1_ te0_ te1_; do pins $slicer 0 0 0 0 0 0; done
        pins dc_ 0 0
        echo "Rmute mute 0 1k"
        echo
        echo "Xlane in iref i q ib qb"
        echo "+ cd0 cd1 cd2 cd3 cd4 cd5 ce0 ce1 ce2 ce3 ce4 ce5"
        echo "+ td0_0 td0_1 td0_2 td0_3 td0_4 td0_5 td1_0 td1_1 td1_2 td1_3 td1_4 td1_5"
        echo "+ te0_0 te0_1 te0_2 te0_3 te0_4 te0_5 te1_0 te1_1 te1_2 te1_3 te1_4 te1_5"
        echo "+ dc_0 dc_1 mute"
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
        echo "tran 0.5p $stop 0 1p"
        echo "wrdata $name.txt $vectors"
        echo ".endc"
        echo ".end"
    } > "$RUN/$name.sp"
}

# Front end as wired in the lane, loaded by the four slicers with their clocks low
pulse_deck() {
    local name=$1 stimulus=$2 stop=$3
    {
        echo "GIRTA lane front end, $name"
        echo ".include $HEADER"
        echo ".include $NETLIST"
        echo ".include $ROOT/benches/trace.inc"
        echo
        echo "Vlane vdd 0 {vdd}"
        echo "Iref 0 iref dc 20e-6"
        cat "$stimulus"
        echo "Cpd pd 0 0.3e-12"
        echo "Xtrace pd in trace"
        echo "Cpad in 0 {150e-15*cfactor}"
        echo "Cw1 in 0 {cwire*cfactor}"
        echo
        echo "Xbias iref nb_tia nb_cml nb_ota vdd 0 bias"
        echo "Xtia in tout nb_tia vdd 0 tia_rgc"
        echo "Xrep ref nb_tia vdd 0 tia_replica"
        echo "Xdc tout ref lo lo in nb_ota vdd 0 dc_loop"
        echo "Xs2d tout ref lo s2p s2n nb_cml vdd 0 s2d"
        echo "Xpa s2p s2n pop pon nb_cml vdd 0 postamp"
        echo "Rlo lo 0 1k"
        for slicer in d0 d1 e0 e1; do
            echo "X$slicer pop pon lo lo lo lo lo lo lo ${slicer}p ${slicer}n vdd 0 slicer"
        done
        echo
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "save v(pop) v(pon)"
        echo "tran 0.5p $stop 0 1p"
        echo "wrdata $name.txt v(pop) v(pon)"
        echo ".endc"
        echo ".end"
    } > "$RUN/$name.sp"
}

# Runs a deck in the run folder; fails on any error or a run short of its stop time
simulate() {
    local name=$1 stop=$2
    ( cd "$RUN" && /usr/bin/time -f "%U %S" -o $name.cpu ngspice -b $name.sp > $name.log 2>&1 ) || { echo "lane: ngspice failed on $name, see $RUN/$name.log" >&2; exit 1; }
    if grep -E -q "^(Error|ERROR)|[Aa]borted|Timestep too small|Unable to open" "$RUN/$name.log"; then
        echo "lane: $name failed: $(grep -E -m1 "^(Error|ERROR)|[Aa]borted|Timestep too small|Unable to open" "$RUN/$name.log")" >&2
        exit 1
    fi
    local last
    last=$(tail -n 1 "$RUN/$name.txt" 2>/dev/null | awk '{ print $1 }')
    if [[ -z $last ]] || ! awk -v l="$last" -v s="$stop" 'BEGIN { exit !(l >= 0.999 * s) }'; then
        echo "lane: $name stopped at ${last:-nothing} s, short of $stop s" >&2
        exit 1
    fi
}

# 1. CHARACTERISATION
if [[ -n ${LANE_CODE:-} ]]; then
    echo "code = $LANE_CODE" > "$RUN/code.txt"
else
    "$BIN/lane_stimulus" pulse --t0 $PULSE_AT --ui $UI --stop $PULSE_STOP > "$RUN/pulse.inc"
    pulse_deck pulse "$RUN/pulse.inc" $PULSE_STOP
    simulate pulse $PULSE_STOP

    mkdir -p "$RUN/pi"
    ( export SIGNOFF_DIR=$RUN/pi PI_CODES="$PI_CODES_CHAR"; bash "$PI_SH" ) > "$RUN/pi.log" 2>&1 \
        || { echo "lane: the interpolator table failed, see $RUN/pi.log" >&2; exit 1; }
    [[ -s $RUN/pi/pi_table.txt ]] || { echo "lane: $RUN/pi/pi_table.txt is missing" >&2; exit 1; }

    "$BIN/lane_eval" code --wave "$RUN/pulse.txt" --pos "v(pop)" --neg "v(pon)" --launch $PULSE_AT --t0 $T0 --ui $UI \
        --table "$RUN/pi/pi_table.txt" --scale 1e-12 --aperture ${APERTURE_PS}e-12 --shift ${SHIFT_PS}e-12 > "$RUN/code.txt"
fi
CODE=$(awk '$1 == "code" { print $3 }' "$RUN/code.txt")
[[ -n $CODE ]] || { echo "lane: no code chosen" >&2; exit 1; }
if [[ ${LANE_STOP:-} == char ]]; then
    cat "$RUN/code.txt"
    exit 0
fi

# 2. LANE TRANSIENT
"$BIN/lane_stimulus" prbs --t0 $T0 --ui $UI --ramp 20e-12 --mean 100e-6 --pp 100e-6 --bits $SENT --stop $TSTOP > "$RUN/prbs.inc"
STREAMS="v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7)"
STREAMS="$STREAMS v(ein0) v(ein1) v(ein2) v(ein3) v(ein4) v(ein5) v(ein6) v(ein7) v(clk_hs)"
lane_deck lane "$RUN/prbs.inc" $TSTOP $CODE "$STREAMS v(xlane.pop) v(xlane.pon) v(xlane.ck0) v(xlane.ck180) i(vlane) i(vsampler)"
simulate lane $TSTOP
awk -v stop=$TSTOP -v ui=$UI 'END { cpu = $1 + $2
    printf "cpu_s = %.1f\nsimulated_bits = %.1f\ncpu_s_per_bit = %.3f\n", cpu, stop / ui, cpu / (stop / ui) }' "$RUN/lane.cpu" > "$RUN/cpu.txt"

# 3. EVALUATION
"$BIN/lane_eval" lane --wave "$RUN/lane.txt" --vdd $VDD --ui $UI --from $FIRST --read-delay ${READ_PS}e-12 \
    --aperture ${APERTURE_PS}e-12 --supply "i(vlane) i(vsampler)" 2> "$RUN/eval.log" || { cat "$RUN/eval.log" >&2; exit 1; }
echo "pi_code = $CODE"
