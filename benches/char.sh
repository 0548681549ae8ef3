#!/bin/bash
set -euo pipefail

ROOT=$PWD

source "$ROOT/benches/ngspice.sh"

fail() { echo "char: $*" >&2; exit 1; }

# MEASUREMENTS
# Each reads whitespace columns, skips the header that wr_vecnames writes, and fails on a
# garbled number, a short file or a figure that cannot be found.

# Rows of numbers only, with the column count checked
rows() {
    local file=$1 columns=$2
    [[ -s $file ]] || fail "$file is missing or empty"
    awk -v n="$columns" -v number="$NUMBER" -v file="$file" '
        NR == 1 && $1 !~ number { next }
        $1 ~ /^#/ { next }
        NF != n { print "char: " file " line " NR ": " NF " columns, not " n > "/dev/stderr"; bad = 1; exit }
        { for (i = 1; i <= NF; i++) if ($i !~ number) { print "char: " file " line " NR ": garbled number " $i > "/dev/stderr"; bad = 1; exit } print }
        END { exit bad }' "$file"
}

# First rising crossing of level in a column after a time: time value column level after
first_rise() {
    rows "$1" "$2" | awk -v c="$3" -v level="$4" -v after="$5" '
        $1 >= after && seen && previous < level && $c >= level {
            printf "%.6e\n", t0 + (level - previous) * ($1 - t0) / ($c - previous); found = 1; exit
        }
        $1 >= after { seen = 1 }
        { t0 = $1; previous = $c }
        END { if (!found) exit 1 }'
}

# Low -3 dB point, interpolated above the last frequency that is more than 3 dB under the
# top of the sweep: file of frequency and dB
low_cutoff() {
    rows "$1" 2 | awk '
        BEGIN { n = 0 }
        { f[n] = $1; z[n] = $2; n++ }
        END {
            if (n < 3) exit 1
            mid = z[n - 1]; m = -1
            for (k = 0; k < n; k++) if (z[k] < mid - 3) m = k
            if (m < 0 || m >= n - 1) exit 1
            printf "%.6e\n", f[m] + (f[m + 1] - f[m]) * (mid - 3 - z[m]) / (z[m + 1] - z[m])
        }'
}

# Rms of a noise density by the trapezoid rule, and its average density over the band:
# file from to; the sweep must start and stop exactly on the band's edges
noise_rms() {
    rows "$1" 2 | awk -v from="$2" -v to="$3" '
        BEGIN { n = 0 }
        { f[n] = $1; s[n] = $2; n++ }
        END {
            if (n < 3) exit 1
            if (f[0] < from * (1 - 1e-6) || f[0] > from * (1 + 1e-6)) exit 2
            if (f[n - 1] < to * (1 - 1e-6) || f[n - 1] > to * (1 + 1e-6)) exit 2
            for (k = 1; k < n; k++) total += 0.5 * (s[k] ^ 2 + s[k - 1] ^ 2) * (f[k] - f[k - 1])
            printf "%.6e %.6e\n", sqrt(total), sqrt(total / (f[n - 1] - f[0]))
        }'
}

# Time from the step until a current stays within a band of its value at the end of the run,
# interpolated between samples: file step band
settle_time() {
    rows "$1" 2 | awk -v step="$2" -v band="$3" '
        BEGIN { n = 0 }
        { t[n] = $1; i[n] = $2; n++ }
        END {
            if (n < 3) exit 1
            last = i[n - 1]; m = -1
            for (k = 0; k < n; k++) if ((i[k] - last) > band || (last - i[k]) > band) m = k
            if (m < 0 || m >= n - 2 || t[m] < step) exit 1
            a = i[m] - last; b = i[m + 1] - last
            if (a < 0) { a = -a; b = -b }
            printf "%.6e\n", t[m] + (t[m + 1] - t[m]) * (a - band) / (a - b) - step
        }'
}

# Natural cubic spline through measured points, evaluated at every integer from first to last:
# stdin "x y" rows in rising x
spline() {
    awk -v first="$1" -v last="$2" '
        BEGIN { n = 0 }
        { x[n] = $1; y[n] = $2; n++ }
        END {
            if (n < 3) exit 1
            for (k = 0; k < n - 1; k++) { h[k] = x[k + 1] - x[k]; if (h[k] <= 0) exit 1 }
            c[0] = 0; c[n - 1] = 0; u[0] = 0; z[0] = 0
            for (k = 1; k < n - 1; k++) {
                r = 3 * ((y[k + 1] - y[k]) / h[k] - (y[k] - y[k - 1]) / h[k - 1])
                l = 2 * (x[k + 1] - x[k - 1]) - h[k - 1] * u[k - 1]
                u[k] = h[k] / l
                z[k] = (r - h[k - 1] * z[k - 1]) / l
            }
            for (k = n - 2; k >= 1; k--) c[k] = z[k] - u[k] * c[k + 1]
            if (first < x[0] || last > x[n - 1]) exit 1
            j = 0
            for (q = first; q <= last; q++) {
                while (j < n - 2 && q > x[j + 1]) j++
                b = (y[j + 1] - y[j]) / h[j] - h[j] * (2 * c[j] + c[j + 1]) / 3
                d = (c[j + 1] - c[j]) / (3 * h[j])
                dx = q - x[j]
                printf "%d %.6e\n", q, y[j] + b * dx + c[j] * dx ^ 2 + d * dx ^ 3
            }
        }'
}

# Transimpedance rows on the grid k * 20 MHz, k = 1..5000: file
zt_grid() {
    rows "$1" 3 | awk -v file="$1" '
        { k++; f = k * 20e6; d = $1 - f; if (d < 0) d = -d
          if (d > 1e-6 * f) { print "char: " file " row " k " is at " $1 " Hz, not " f > "/dev/stderr"; exit 1 } }
        END { if (k != 5000) { print "char: " file " has " k " rows, not 5000" > "/dev/stderr"; exit 1 } }'
}

# Largest magnitude over the magnitude at 100 MHz, in dB: file of f, real, imaginary
peaking() {
    rows "$1" 3 | awk '
        { m = sqrt($2 ^ 2 + $3 ^ 2); if (m > top) top = m }
        $1 > 99.9e6 && $1 < 100.1e6 { mid = m }
        END { if (mid > 0) printf "%.4f\n", 20 * log(top / mid) / log(10); else exit 1 }'
}

# Interpolator table of codes 0 to 63 in order: file
pi_rows() {
    rows "$1" 2 | awk -v file="$1" '
        $1 != n { print "char: " file " row " n + 1 " is code " $1 > "/dev/stderr"; bad = 1; exit }
        { n++ }
        END { if (!bad && n != 64) { print "char: " file " has " n " codes, not 64" > "/dev/stderr"; bad = 1 } exit bad }'
}

# SELF-TEST
# Known answers for the measurements above, run with --self-test.
self_test() {
    local dir status=0
    dir=$(mktemp -d)
    trap 'rm -rf "$dir"' RETURN

    awk 'BEGIN { print "time v(a) v(b)"; for (k = 0; k <= 200; k++) { t = k * 1e-12; printf "%e %e %e\n", t, (t - 50e-12) * 1e10, 0.7 - (t - 80e-12) * 1e10 } }' > "$dir/ramp.txt"
    check first_rise_ramp "$(near "$(first_rise "$dir/ramp.txt" 3 2 0.35 0)" 85e-12 1e-15)"
    check first_rise_after "$(first_rise "$dir/ramp.txt" 3 2 0.35 100e-12 > /dev/null && echo fail || echo pass)"
    check first_rise_falling "$(first_rise "$dir/ramp.txt" 3 3 0.35 0 > /dev/null && echo fail || echo pass)"

    awk 'BEGIN { for (k = 0; k <= 120; k++) { f = 100 * 10 ^ (k / 20); printf "%e %e\n", f, 20 * log(f / sqrt(f * f + 3e5 ^ 2)) / log(10) } }' > "$dir/highpass.txt"
    check low_cutoff_first_order "$(near "$(low_cutoff "$dir/highpass.txt")" 3e5 3e3)"
    awk 'BEGIN { for (k = 0; k <= 120; k++) printf "%e 60\n", 100 * 10 ^ (k / 20) }' > "$dir/flat.txt"
    check low_cutoff_none "$(low_cutoff "$dir/flat.txt" > /dev/null && echo fail || echo pass)"

    awk 'BEGIN { for (k = 0; k < 1000; k++) printf "%e 2e-11\n", 1e6 + k * (8.75e9 - 1e6) / 999 }' > "$dir/white.txt"
    check noise_white_average "$(near "$(noise_rms "$dir/white.txt" 1e6 8.75e9 | awk '{ print $2 }')" 2e-11 1e-16)"
    check noise_white_rms "$(near "$(noise_rms "$dir/white.txt" 1e6 8.75e9 | awk '{ print $1 }')" "$(calc "2e-11 * sqrt(8.749e9)")" 1e-9)"
    check noise_short_band "$(noise_rms "$dir/white.txt" 1e6 1e10 > /dev/null && echo fail || echo pass)"

    awk 'BEGIN { print "time i(vsink)"; for (k = 0; k <= 4000; k++) { t = k * 50e-12; i = t < 5e-9 ? 0 : 100e-6 * (1 - exp(-(t - 5e-9) / 20e-9)); printf "%e %e\n", t, i } }' > "$dir/rise.txt"
    check settle_exponential "$(near "$(settle_time "$dir/rise.txt" 5e-9 5e-6)" "$(calc "20e-9 * log(100 / 5)")" 0.05e-9)"
    awk 'BEGIN { for (k = 0; k <= 4000; k++) { t = k * 50e-12; i = t < 5e-9 ? 100e-6 : 100e-6 * exp(-(t - 5e-9) / 40e-9); printf "%e %e\n", t, i } }' > "$dir/fall.txt"
    check settle_falling "$(near "$(settle_time "$dir/fall.txt" 5e-9 5e-6)" "$(calc "40e-9 * log(1e-4 / (5e-6 + 1e-4 * exp(-195 / 40)))")" 0.05e-9)"

    check spline_line "$(printf '%s\n' '-31 -62' '-11 -22' '0 0' '11 22' '31 62' | spline -31 31 | awk '{ d = $2 - 2 * $1; if (d < 0) d = -d; if (d > 1e-9) bad = 1 } END { print (NR == 63 && !bad) ? "pass" : "fail" }')"
    check spline_points "$(printf '%s\n' '-31 -40' '-11 -16' '0 0.5' '11 17' '31 41' | spline -31 31 | awk '$1 == -11 && $2 == -16 || $1 == 0 && $2 == 0.5 || $1 == 31 && $2 == 41 { n++ } END { print n == 3 ? "pass" : "fail" }')"
    check spline_unordered "$(printf '%s\n' '0 0' '-31 -40' '31 41' | spline -31 31 > /dev/null && echo fail || echo pass)"

    awk 'BEGIN { for (k = 1; k <= 5000; k++) { f = k * 20e6; g = (k == 250 ? 1.5 : 1); printf "%e %e %e\n", f, 600 * g, 800 * g } }' > "$dir/zt_late.txt"
    awk 'BEGIN { for (k = 1; k <= 5000; k++) { f = k * 20e6; g = (k == 2 ? 1.5 : 1); printf "%e %e %e\n", f, 800 * g, -600 * g } }' > "$dir/zt_early.txt"
    check zt_grid_good "$( (zt_grid "$dir/zt_late.txt") 2> /dev/null && echo pass || echo fail)"
    check peaking_late "$(near "$(peaking "$dir/zt_late.txt")" "$(calc "20 * log(1.5) / log(10)")" 1e-4)"
    check peaking_early "$(near "$(peaking "$dir/zt_early.txt")" "$(calc "20 * log(1.5) / log(10)")" 1e-4)"
    awk 'BEGIN { for (k = 1; k <= 5000; k++) printf "%e 1000 0\n", k * 20e6 * (k > 4000 ? 1.001 : 1) }' > "$dir/zt_shifted.txt"
    check zt_grid_shifted "$( (zt_grid "$dir/zt_shifted.txt") 2> /dev/null && echo fail || echo pass)"
    head -n 4999 "$dir/zt_late.txt" > "$dir/zt_short.txt"
    check zt_grid_short "$( (zt_grid "$dir/zt_short.txt") 2> /dev/null && echo fail || echo pass)"
    awk 'BEGIN { for (k = 0; k < 64; k++) printf "%d %.3f\n", k, 28 + 2.5 * k }' > "$dir/pi.txt"
    check pi_rows_good "$( (pi_rows "$dir/pi.txt") 2> /dev/null && echo pass || echo fail)"
    head -n 63 "$dir/pi.txt" > "$dir/pi_short.txt"
    check pi_rows_short "$( (pi_rows "$dir/pi_short.txt") 2> /dev/null && echo fail || echo pass)"
    awk '{ print ($1 == 10 ? 11 : ($1 == 11 ? 10 : $1)), $2 }' "$dir/pi.txt" > "$dir/pi_swapped.txt"
    check pi_rows_order "$( (pi_rows "$dir/pi_swapped.txt") 2> /dev/null && echo fail || echo pass)"

    printf 'time v(a)\n0 0.1\n1e-12 0.x\n' > "$dir/garbled.txt"
    check rows_garbled "$( (rows "$dir/garbled.txt" 2 > /dev/null) 2> /dev/null && echo fail || echo pass)"
    check rows_missing "$( (rows "$dir/none.txt" 2 > /dev/null) 2> /dev/null && echo fail || echo pass)"
    return $status
}

if [[ ${1:-} == --self-test ]]; then
    self_test
    exit
fi

OUT=${1:?usage: benches/char.sh OUTDIR}
bench_inputs
BIN=$ROOT/build/bin
for tool in lane_stimulus wake_levels; do
    [[ -x $BIN/$tool ]] || fail "$BIN/$tool is missing, run make first"
done
[[ -f $ROOT/benches/trace.inc && -f $ROOT/benches/pi.sh ]] || fail "run from the project root"
mkdir -p "$OUT"
OUT=$(cd "$OUT" && pwd)
RUN=$OUT/run
rm -rf "$RUN" "$OUT/pi"
mkdir -p "$RUN"
spice_init "$RUN"
HALF=$(calc "$VDD / 2")

# INPUT NODE SWEEP
# Hand runs of the input node sweep scale the pad and its wire and change the photodiode.
INPUT_SCALE=${CHAR_INPUT_SCALE:-1}
PHOTODIODE_F=${CHAR_PHOTODIODE_F:-0.3e-12}
[[ $INPUT_SCALE =~ $NUMBER && $PHOTODIODE_F =~ $NUMBER ]] || fail "CHAR_INPUT_SCALE and CHAR_PHOTODIODE_F must be numbers"

# MISMATCHED SLICERS
# A netlist from build/bin/mismatch holds each lane slicer as its own cell (slicer_d0 and so
# on), and each is then measured on its own. A plain netlist gives all four the same cell.
declare -A SLICER_CELL
MISMATCH=no
for slicer in d0 d1 e0 e1; do
    SLICER_CELL[$slicer]=slicer
    if grep -qi "^\.subckt slicer_$slicer " "$NETLIST"; then
        SLICER_CELL[$slicer]=slicer_$slicer
        MISMATCH=yes
    elif [[ $MISMATCH == yes ]]; then
        fail "the netlist holds some mismatched slicer copies but not slicer_$slicer"
    fi
done
START=$(date +%s)

# Runs a deck in the run folder; fails on any error, and on a control script that did not end
simulate() {
    local name=$1
    spice_run "$RUN" $name || fail "$name failed"
    ! grep -q "Using KLU" "$RUN/$name.log" || fail "$name ran under KLU, which breaks .noise"
    grep -q "^char_end $name" "$RUN/$name.log" || fail "$name stopped before the end of its script, see $RUN/$name.log"
}

# Last scale value of a data file against the stop of its sweep
reached() {
    local file=$1 stop=$2 last
    last=$(rows "$file" "$3" | tail -n 1 | awk '{ print $1 }')
    awk -v l="$last" -v s="$stop" 'BEGIN { exit !(l >= s * (1 - 1e-6)) }' || fail "$file stops at ${last:-nothing}, short of $stop"
}

# Front end as wired in the lane: pad, wire, bias, TIA, replica, DC loop, s2d, postamp.
# Vsink only reads the sink current. Slicers are added with their clocks and trims low.
front_end() {
    cat <<NET
Vlane vdd 0 {vdd}
Iref 0 iref dc 20e-6
Vfast fast 0 $1
Vmid mid 0 0
Vpreset preset 0 0
Vmute mute 0 0
Rlo lo 0 1k
Cpad in 0 {150e-15*cfactor*$INPUT_SCALE}
Cw1 in 0 {cwire*cfactor*$INPUT_SCALE}
Xbias iref nb_tia nb_cml nb_ota vdd 0 bias
Xtia in tout nb_tia vdd 0 tia_rgc
Xrep ref nb_tia vdd 0 tia_replica
Vsink in sinkd 0
Xdc tout ref fast mid preset sinkd nb_ota vdd 0 dc_loop
Xs2d tout ref mute s2p s2n nb_cml vdd 0 s2d
Xpa s2p s2n pop pon nb_cml vdd 0 postamp
NET
}
slicer_loads() {
    for slicer in d0 d1 e0 e1; do
        echo "X$slicer pop pon lo lo lo lo lo lo lo ${slicer}p ${slicer}n vdd 0 ${SLICER_CELL[$slicer]}"
    done
}

# Node voltages of an operating point as nodesets, so that later analyses start near it
nodesets() {
    awk '$2 == "=" && $1 !~ /#/ && $3 ~ /^[-+0-9.eE]+$/ { printf ".nodeset v(%s)=%s\n", $1, $3 }' "$1"
}

# INTERPOLATOR TABLE, ALONGSIDE
# It shares nothing with the front-end decks and takes about 40% of the CPU time, so it runs in
# one ngspice thread beside them and is read in step 4.
( unset PI_CODES; export SIGNOFF_DIR=$OUT/pi; /usr/bin/time -f "%U %S" -o "$RUN/pi.cpu" bash "$ROOT/benches/pi.sh" ) \
    > "$RUN/pi.log" 2>&1 &
PI_JOB=$!

# 1. FRONT END AT 100 UA
# A cold operating point costs seconds here, so the first is solved alone and seeds the rest.
frontend_deck() {
    local name=$1 nodeset=$2
    echo "GIRTA characterisation, front end at 100 uA"
    echo ".include $HEADER"
    echo ".include $NETLIST"
    echo ".include $ROOT/benches/trace.inc"
    echo "* KLU breaks .noise, so the sparse solver is named."
    echo ".options sparse"
    echo
    echo "Ipd 0 pd dc 100e-6 ac 1"
    echo "Cpd pd 0 $PHOTODIODE_F"
    echo "Xtrace pd in trace"
    front_end 0
    slicer_loads
    if [[ -n $nodeset ]]; then echo ".include $nodeset"; fi
    echo
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    if [[ -z $nodeset ]]; then
        cat <<CONTROL
op
let diff = v(pop) - v(pon)
let common = (v(pop) + v(pon))/2
let sink = i(vsink)
echo "offset_data_v = \$&diff"
echo "common_mode_v = \$&common"
echo "sink_settled_a = \$&sink"
print all > frontend_op.txt
CONTROL
    else
        cat <<CONTROL

* OPERATING POINTS
alter vmute dc = $VDD
op
let diff = v(pop) - v(pon)
echo "offset_mute_v = \$&diff"
alter vmute dc = 0
alter vpreset dc = $VDD
alter vfast dc = $VDD
op
let sink = i(vsink)
echo "preset_sink_fast_a = \$&sink"
alter vfast dc = 0
op
let sink = i(vsink)
echo "preset_sink_normal_a = \$&sink"
alter vpreset dc = 0

* TRANSIMPEDANCE
ac lin 5000 20e6 100e9
let zt = v(pop) - v(pon)
let zt_re = real(zt)
let zt_im = imag(zt)
wrdata zt_ac.txt zt_re zt_im

* LOW CUTOFF, NORMAL AND FAST MODE
ac dec 20 100 1e8
let zt_db = db(v(pop) - v(pon))
wrdata cutoff_normal.txt zt_db
alter vfast dc = $VDD
ac dec 20 100 1e8
let zt_db = db(v(pop) - v(pon))
wrdata cutoff_fast.txt zt_db
alter vfast dc = 0

* NOISE
* The output noise runs to 100 GHz on a decade grid, the input noise on a linear grid whose
* last point is exactly 8.75 GHz. Each run leaves its integrated plot current, and the
* spectra are in the plot before it.
noise v(pop,pon) Ipd dec 50 1e6 1e11
setplot previous
wrdata noise_out.txt onoise_spectrum
noise v(pop,pon) Ipd lin 1750 1e6 8.75e9
setplot previous
wrdata noise_in.txt inoise_spectrum
CONTROL
    fi
    echo "echo \"char_end $name\""
    echo ".endc"
    echo ".end"
}
frontend_deck frontend_op "" > "$RUN/frontend_op.sp"
simulate frontend_op
nodesets "$RUN/frontend_op.txt" > "$RUN/frontend_nodeset.inc"
[[ -s $RUN/frontend_nodeset.inc ]] || fail "no operating point in $RUN/frontend_op.txt"
frontend_deck frontend "$RUN/frontend_nodeset.inc" > "$RUN/frontend.sp"
simulate frontend

# TABLES FROM THE FRONT END
log=$RUN/frontend.log
oplog=$RUN/frontend_op.log
reached "$RUN/zt_ac.txt" 100e9 3
zt_grid "$RUN/zt_ac.txt" || fail "the transimpedance grid is wrong"
{
    echo "# f_hz re_ohm im_ohm: (v(pop) - v(pon)) / Ipd through the trace, DC loop closed at 100 uA, slicer clocks low"
    rows "$RUN/zt_ac.txt" 3 | awk '{ printf "%.6e %.6e %.6e\n", $1, $2, $3 }'
} > "$OUT/zt.txt"
zt_mid=$(rows "$RUN/zt_ac.txt" 3 | awk '$1 > 99.9e6 && $1 < 100.1e6 { print $2 }')
[[ $zt_mid =~ $NUMBER ]] || fail "no 100 MHz row in $RUN/zt_ac.txt"
peaking=$(peaking "$RUN/zt_ac.txt") || fail "no peaking from $RUN/zt_ac.txt"
out_noise=$(noise_rms "$RUN/noise_out.txt" 1e6 1e11) || fail "output noise: $RUN/noise_out.txt does not run from 1 MHz to 100 GHz"
in_noise=$(noise_rms "$RUN/noise_in.txt" 1e6 8.75e9) || fail "input noise: $RUN/noise_in.txt does not run from 1 MHz to 8.75 GHz"
noise_vrms=${out_noise%% *}
noise_pa=$(calc "${in_noise##* } * 1e12")
{
    echo "# zt_mid_ohm at 100 MHz; noise_vrms of v(pop,pon) from 1 MHz to 100 GHz; noise_pa in pA/rtHz, input-referred average from 1 MHz to 8.75 GHz"
    echo "# peaking_db: largest abs(zt) from 20 MHz to 100 GHz over abs(zt) at 100 MHz"
    echo "zt_mid_ohm = $zt_mid"
    echo "noise_vrms = $noise_vrms"
    echo "noise_pa = $noise_pa"
    echo "peaking_db = $peaking"
} > "$OUT/frontend.txt"

reached "$RUN/cutoff_normal.txt" 1e8 2
reached "$RUN/cutoff_fast.txt" 1e8 2
cutoff_normal=$(low_cutoff "$RUN/cutoff_normal.txt") || fail "no normal-mode low cutoff in $RUN/cutoff_normal.txt"
cutoff_fast=$(low_cutoff "$RUN/cutoff_fast.txt") || fail "no fast-mode low cutoff in $RUN/cutoff_fast.txt"
tau_normal=$(calc "1 / (2 * 3.141592653589793 * $cutoff_normal)")
tau_fast=$(calc "1 / (2 * 3.141592653589793 * $cutoff_fast)")
common_mode=$(value common_mode_v "$oplog")
sink_settled=$(value sink_settled_a "$oplog")
preset_fast=$(value preset_sink_fast_a "$log")
preset_normal=$(value preset_sink_normal_a "$log")
offset_data=$(value offset_data_v "$oplog")
offset_mute=$(value offset_mute_v "$log")

# Control lines of one AC run of the sink's share of the input current, to 10 GHz: file start_hz
loop_response() {
    printf 'ac dec 40 %s 1e10\nlet re = real(i(vsink))\nlet im = imag(i(vsink))\nwrdata %s.txt re im\n' "$2" "$1"
}

# 2. DC LOOP
# Low cutoffs in mid mode at 100 uA and in every mode at 1 mA, then the fast settle from 0 to
# 100 and 500 uA. The trace is left out, as in the dcloop bench, and so are the slicers behind
# the postamp, since neither is inside the loop. Each cutoff is read against the 100 MHz point,
# as in the front-end deck. Steps of up to 50 ps give the dcloop bench's 10 ps settle figures
# to 0.01 ns in a thirtieth of the time.
{
    echo "GIRTA characterisation, DC loop"
    echo ".include $HEADER"
    echo ".include $NETLIST"
    echo
    echo "Iavg 0 in dc 100e-6 ac 1"
    echo "Istep 0 in dc 0 pwl(0 0 5n 0 5.02n 100e-6)"
    echo "Cpd in 0 $PHOTODIODE_F"
    front_end 0
    cat <<CONTROL

.control
set wr_singlescale
set wr_vecnames

* LOW CUTOFFS
alter vmid dc = $VDD
ac dec 20 100 1e8
let zt_db = db(v(pop) - v(pon))
wrdata cutoff_mid.txt zt_db
alter vmid dc = 0
alter iavg dc = 1e-3
ac dec 20 100 1e8
let zt_db = db(v(pop) - v(pon))
wrdata cutoff_normal_1ma.txt zt_db
alter vmid dc = $VDD
ac dec 20 100 1e8
let zt_db = db(v(pop) - v(pon))
wrdata cutoff_mid_1ma.txt zt_db
alter vmid dc = 0
alter vfast dc = $VDD
ac dec 20 100 1e8
let zt_db = db(v(pop) - v(pon))
wrdata cutoff_fast_1ma.txt zt_db

* LOOP RESPONSES
* The sink's share of the input current in each mode, whose open loop the model fits
CONTROL
    loop_response loop_fast_1ma 1e5
    echo "alter iavg dc = 100e-6"
    loop_response loop_fast_100ua 1e5
    printf 'alter vfast dc = 0\nalter vmid dc = %s\n' "$VDD"
    loop_response loop_mid_100ua 1e3
    echo "alter iavg dc = 1e-3"
    loop_response loop_mid_1ma 1e3
    echo "alter vmid dc = 0"
    loop_response loop_normal_1ma 1e2
    echo "alter iavg dc = 100e-6"
    loop_response loop_normal_100ua 1e2
    echo "alter vfast dc = $VDD"
    cat <<CONTROL

* FAST SETTLE
alter iavg dc = 0
save i(vsink)
tran 1p 205n 0 50p
wrdata settle_100ua.txt i(vsink)
alter @istep[pwl] = [ 0 0 5n 0 5.02n 500e-6 ]
tran 1p 205n 0 50p
wrdata settle_500ua.txt i(vsink)
echo "char_end settle"
.endc
.end
CONTROL
} > "$RUN/settle.sp"
simulate settle
declare -A TAU
for mode in fast mid normal; do
    for current in 100ua 1ma; do
        reached "$RUN/loop_${mode}_$current.txt" 1e10 3
        cp "$RUN/loop_${mode}_$current.txt" "$OUT/loop_${mode}_$current.txt"
    done
done
for sweep in mid normal_1ma mid_1ma fast_1ma; do
    reached "$RUN/cutoff_$sweep.txt" 1e8 2
    cutoff=$(low_cutoff "$RUN/cutoff_$sweep.txt") || fail "no low cutoff in $RUN/cutoff_$sweep.txt"
    TAU[$sweep]=$(calc "1 / (2 * 3.141592653589793 * $cutoff)")
done
reached "$RUN/settle_100ua.txt" 205e-9 2
reached "$RUN/settle_500ua.txt" 205e-9 2
settle_100=$(settle_time "$RUN/settle_100ua.txt" 5e-9 5e-6) || fail "the sink does not settle within 5 uA in $RUN/settle_100ua.txt"
settle_500=$(settle_time "$RUN/settle_500ua.txt" 5e-9 5e-6) || fail "the sink does not settle within 5 uA in $RUN/settle_500ua.txt"
# DATA SHIFT
# With data the postamp's average sits off its DC output at the same sink current, which the
# muted calibration cannot see. The sink is balanced by the loop at each average, then held by
# a current source while PRBS7 at 100 uApp runs, since the normal loop moves it by well under
# 1 uA in 17 ns and its devices would triple the run. The level is the time average over one
# PRBS7 period from 4 ns after the data starts, as if ones and zeros were equal in number.
{
    echo "GIRTA characterisation, sink balanced for the data shift"
    echo ".include $HEADER"
    echo ".include $NETLIST"
    echo ".include $ROOT/benches/trace.inc"
    echo
    echo "Ipd 0 pd dc 100e-6"
    echo "Cpd pd 0 $PHOTODIODE_F"
    echo "Xtrace pd in trace"
    front_end 0
    slicer_loads
    echo ".include $RUN/frontend_nodeset.inc"
    echo
    echo ".control"
    for current in 100e-6 1e-3; do
        echo "alter ipd dc = $current"
        echo "op"
        echo "echo \"shift_sink_$current = \$&i(vsink)\""
    done
    echo "echo \"char_end shift_op\""
    echo ".endc"
    echo ".end"
} > "$RUN/shift_op.sp"
simulate shift_op
SHIFT_T0=2e-9
SHIFT_AT=$(calc "$SHIFT_T0 + 4e-9 + 127 * 40e-12")
"$BIN/lane_stimulus" prbs --t0 $SHIFT_T0 --ui 80e-12 --ramp 20e-12 --mean 0 --pp 100e-6 --bits 200 \
    --stop 17e-9 --list "$RUN/shift_bits.txt" > "$RUN/shift_data.inc" || fail "no stimulus for the data shift"
{
    echo "GIRTA characterisation, data shift at a held sink"
    echo ".include $HEADER"
    echo ".include $NETLIST"
    echo ".include $ROOT/benches/trace.inc"
    echo
    echo ".include $RUN/shift_data.inc"
    echo "Iavg 0 pd dc 100e-6"
    echo "Cpd pd 0 $PHOTODIODE_F"
    echo "Xtrace pd in trace"
    front_end 0 | sed 's/^Xdc .*/Ihold sinkd 0 dc 100e-6/'
    slicer_loads
    echo
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "save v(pop) v(pon)"
    for current in 100ua 1ma; do
        [[ $current == 1ma ]] && average=1e-3 || average=100e-6
        sink=$(value "shift_sink_$average" "$RUN/shift_op.log") || fail "no balanced sink at $average A in $RUN/shift_op.log"
        echo "alter iavg dc = $average"
        echo "alter ihold dc = $sink"
        echo "tran 1p 17n 0 10p"
        echo "let out = v(pop) - v(pon)"
        echo "wrdata shift_$current.txt out"
    done
    echo "echo \"char_end shift\""
    echo ".endc"
    echo ".end"
} > "$RUN/shift.sp"
simulate shift
declare -A SHIFT
for current in 100ua 1ma; do
    dc=$(rows "$RUN/shift_$current.txt" 2 | awk 'NR == 1 { print $2 }')
    [[ $dc =~ $NUMBER ]] || fail "no DC output in $RUN/shift_$current.txt"
    "$BIN/wake_levels" --wave "$RUN/shift_$current.txt" --bits "$RUN/shift_bits.txt" --ui 80e-12 --at "$SHIFT_AT" \
        --half-width 5.08e-9 --names shift > "$RUN/shift_$current.levels" || fail "no data level in $RUN/shift_$current.txt"
    level=$(value shift_balanced_v "$RUN/shift_$current.levels") || fail "no balanced level for $current"
    SHIFT[$current]=$(calc "($level - $dc) * 1e3")
done

{
    echo "# tau from the loop's low -3 dB point at 100 uA, or at 1 mA where named; settle times in ns, fast mode, within 5 uA"
    echo "# preset_sink_a is held with fast low, as the logic holds it; with fast asserted too the sink holds $preset_fast A."
    echo "# The settled sink carries $sink_settled A at 100 uA."
    echo "tau_normal_s = $tau_normal"
    echo "tau_fast_s = $tau_fast"
    echo "tau_mid_s = ${TAU[mid]}"
    echo "tau_normal_1ma_s = ${TAU[normal_1ma]}"
    echo "tau_fast_1ma_s = ${TAU[fast_1ma]}"
    echo "tau_mid_1ma_s = ${TAU[mid_1ma]}"
    echo "preset_sink_a = $preset_normal"
    echo "settle_100ua_ns = $(calc "$settle_100 * 1e9")"
    echo "settle_500ua_ns = $(calc "$settle_500 * 1e9")"
    echo "data_shift_100ua_mv = ${SHIFT[100ua]}"
    echo "data_shift_1ma_mv = ${SHIFT[1ma]}"
} > "$OUT/dcloop.txt"

# Steps that leaving fast and mid mode leave, on the fixed seeds of benches/dcseeds.sh. They
# need the netlist without the lane's mismatch, which the model bench passes as
# CHAR_BASE_NETLIST. A hand run on a plain netlist can leave it unset, and then SIGNOFF_NETLIST
# is used; build/bin/mismatch stops on a netlist whose DC loop already carries mismatch.
( export SIGNOFF_NETLIST=${CHAR_BASE_NETLIST:-$SIGNOFF_NETLIST}
  /usr/bin/time -f "%U %S" -o "$RUN/dcseeds.cpu" bash "$ROOT/benches/dcseeds_balance.sh" "$OUT/dcseeds" ) \
    > "$RUN/dcseeds.log" 2>&1 || fail "benches/dcseeds_balance.sh failed, see $RUN/dcseeds.log"
cp "$OUT/dcseeds/dcseeds.txt" "$OUT/dcseeds.txt"

# 3. SLICER
# Copies of one slicer share a clock edge and each bisects its own threshold. Trim codes in
# TRIM_CODES are measured and the rest follow a natural spline. Code 0 is run again with the
# opposite decision held, since the held state can move the threshold by a few tenths of a mV.
# The aperture copy sees a ramp of 2 mV/ps whose zero crossing is bisected against the clock,
# and the clock-to-output copy a fixed 50 mV.
TRIM_CODES=(-31 -21 -11 0 11 21 31)
CODES=("${TRIM_CODES[@]}" 0)
HELD=(low low low low low low low high)
CELLS=(slicer slicer slicer slicer slicer slicer slicer slicer)
HIGH=${#TRIM_CODES[@]}
declare -A INSTANCE
if [[ $MISMATCH == yes ]]; then
    for slicer in d0 d1 e0 e1; do
        INSTANCE[$slicer]=${#CODES[@]}
        CODES+=(0)
        HELD+=(low)
        CELLS+=("${SLICER_CELL[$slicer]}")
    done
fi
ZERO=-1
for k in "${!TRIM_CODES[@]}"; do
    (( TRIM_CODES[k] == 0 )) && ZERO=$k
done
(( ZERO >= 0 )) || fail "code 0 is not among the measured trim codes"
SLOPE=2e9
BISECTIONS=10
CLOCK_DELAY=20e-12
STOP=105e-12

# Trim pins as 0 or vdd: sign and magnitude of a code
trim_pins() {
    local code=$1 magnitude=${1#-} pins="" bit
    for bit in 0 1 2 3 4; do
        if (( (magnitude >> bit) & 1 )); then pins+=" hi"; else pins+=" 0"; fi
    done
    if (( code > 0 )); then echo "$pins hi"; else echo "$pins 0"; fi
}

# Slicer copy behind the postamp's load resistance, with its own inverter chain from the
# bench clock. The held decision is set during the operating point by a small current into
# the latch, which ends 5 ps in, long before the clock edge.
slicer_copy() {
    local name=$1 pins=$2 held=$3 cell=${4:-slicer}
    local fins
    for fins in 4 8; do
        local a=ckg b=ck1_$name
        [[ $fins == 8 ]] && { a=ck1_$name; b=ck_$name; }
        echo "Nn${fins}_$name $b $a 0 0 nmos_lvt nfin=$fins adej={$fins*7.29e-16} asej={$fins*7.29e-16} pdej={$fins*5.4e-8} psej={$fins*5.4e-8}"
        echo "Np${fins}_$name $b $a vdd vdd pmos_lvt nfin=$fins adej={$fins*7.29e-16} asej={$fins*7.29e-16} pdej={$fins*5.4e-8} psej={$fins*5.4e-8}"
        echo "Cw${fins}_$name $b 0 {cwire*cfactor}"
    done
    echo "Rp_$name sp_$name p_$name {220*rfactor}"
    echo "Rn_$name sn_$name n_$name {220*rfactor}"
    echo "X$name p_$name n_$name ck_$name$pins o_$name ob_$name vdd 0 $cell"
    if [[ $held == low ]]; then
        echo "Bh_$name x$name.sp 0 i = (time < 5p) ? 5u : 0"
        echo "Bl_$name 0 x$name.sn i = (time < 5p) ? 5u : 0"
    else
        echo "Bh_$name 0 x$name.sp i = (time < 5p) ? 5u : 0"
        echo "Bl_$name x$name.sn 0 i = (time < 5p) ? 5u : 0"
    fi
}

slicer_deck() {
    local name=$1 nodeset=$2
    echo "GIRTA characterisation, slicer threshold, trim, aperture and clock to output"
    echo ".include $HEADER"
    echo ".include $NETLIST"
    echo
    echo "Vdd vdd 0 {vdd}"
    echo "Vhi hi 0 {vdd}"
    echo "Vck ckr 0 pulse(0 {vdd} $CLOCK_DELAY 15p 15p 1n 2n)"
    echo "Rck ckr ckg 50"
    local k
    for k in "${!CODES[@]}"; do
        echo "Vp_t$k sp_t$k 0 $common_mode"
        echo "Vn_t$k sn_t$k 0 $common_mode"
        slicer_copy t$k "$(trim_pins ${CODES[k]})" ${HELD[k]} ${CELLS[k]}
    done
    echo "Vts ts 0 0"
    echo "Bp_ap sp_ap 0 v = $common_mode + 0.03*tanh($SLOPE*(time - v(ts))/0.06)"
    echo "Bn_ap sn_ap 0 v = $common_mode - 0.03*tanh($SLOPE*(time - v(ts))/0.06)"
    slicer_copy ap "$(trim_pins 0)" low
    echo "Vp_cq sp_cq 0 $(calc "$common_mode + 0.025")"
    echo "Vn_cq sn_cq 0 $(calc "$common_mode - 0.025")"
    slicer_copy cq "$(trim_pins 0)" low
    if [[ -n $nodeset ]]; then echo ".include $nodeset"; fi
    echo
    echo ".control"
    if [[ -z $nodeset ]]; then
        echo "op"
        echo "print all > slicer_op.txt"
    else
        local n=${#CODES[@]}
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "let lower = vector($n)*0 - 0.08"
        echo "let upper = vector($n)*0 + 0.08"
        echo "let level = vector($n)*0"
        echo "let early = $CLOCK_DELAY - 20p"
        echo "let late = $CLOCK_DELAY + 80p"
        echo "let tend = 1"
        echo "repeat $BISECTIONS"
        echo "  let middle = (lower + upper)/2"
        echo "  let vpos = $common_mode + middle/2"
        echo "  let vneg = $common_mode - middle/2"
        for k in "${!CODES[@]}"; do
            echo "  alter vp_t$k dc = vpos[$k]"
            echo "  alter vn_t$k dc = vneg[$k]"
        done
        echo "  let instant = (early + late)/2"
        echo "  alter vts dc = instant"
        echo "  tran 1p $STOP 0 1p"
        echo "  let last = length(time) - 1"
        echo "  if time[last] lt tend"
        echo "    let tend = time[last]"
        echo "  end"
        for k in "${!CODES[@]}"; do
            echo "  let level[$k] = v(o_t$k)[last]"
        done
        echo "  let ones = level gt $HALF"
        echo "  let upper = ones*middle + (1 - ones)*upper"
        echo "  let lower = ones*lower + (1 - ones)*middle"
        echo "  let ramp_level = v(o_ap)[last]"
        echo "  if ramp_level gt $HALF"
        echo "    let early = instant"
        echo "  else"
        echo "    let late = instant"
        echo "  end"
        echo "  wrdata slicer_wave.txt v(ck_ap) v(ck_cq) v(o_cq)"
        echo "  destroy all"
        echo "end"
        echo "let found = (lower + upper)/2"
        for k in "${!CODES[@]}"; do
            echo "let found$k = found[$k]"
            echo "echo \"threshold_$k = \$&found$k\""
        done
        echo "let crossing = (early + late)/2"
        echo "echo \"ramp_zero_s = \$&crossing\""
        echo "echo \"tran_end_s = \$&tend\""
    fi
    echo "echo \"char_end $name\""
    echo ".endc"
    echo ".end"
}

# The latch makes a cold operating point slow, so one is solved first and its node voltages
# seed every bisection step.
slicer_deck slicer_op "" > "$RUN/slicer_op.sp"
simulate slicer_op
nodesets "$RUN/slicer_op.txt" > "$RUN/slicer_nodeset.inc"
[[ -s $RUN/slicer_nodeset.inc ]] || fail "no operating point in $RUN/slicer_op.txt"
slicer_deck slicer "$RUN/slicer_nodeset.inc" > "$RUN/slicer.sp"
simulate slicer
log=$RUN/slicer.log
tend=$(value tran_end_s "$log")
awk -v l="$tend" -v s="$STOP" 'BEGIN { exit !(l >= s * 0.999) }' || fail "a slicer step stopped at $tend s, short of $STOP s"
thresholds=()
for k in "${!CODES[@]}"; do
    thresholds[k]=$(value threshold_$k "$log")
    awk -v t="${thresholds[k]}" 'BEGIN { exit !(t > -0.0799 && t < 0.0799) }' \
        || fail "the threshold at code ${CODES[k]} sits at the end of the +-80 mV search"
done
ramp_zero=$(value ramp_zero_s "$log")
awk -v t="$ramp_zero" -v lo="$CLOCK_DELAY" 'BEGIN { exit !(t > lo - 19.9e-12 && t < lo + 79.9e-12) }' \
    || fail "the aperture sits at the end of its search"
clock_edge=$(first_rise "$RUN/slicer_wave.txt" 4 2 "$HALF" 0) || fail "no clock edge in $RUN/slicer_wave.txt"
output_edge=$(first_rise "$RUN/slicer_wave.txt" 4 4 "$HALF" 0) || fail "the clock-to-output copy never switched in $RUN/slicer_wave.txt"
cq_clock=$(first_rise "$RUN/slicer_wave.txt" 4 3 "$HALF" 0) || fail "no clock edge in $RUN/slicer_wave.txt"

# Code 0 held low is the reference of the trim table and of the aperture ramp.
threshold=$(calc "(${thresholds[ZERO]} + ${thresholds[HIGH]}) / 2")
aperture=$(calc "$ramp_zero + ${thresholds[ZERO]} / $SLOPE - $clock_edge")
clk_to_q=$(calc "$output_edge - $cq_clock")
{
    echo "# aperture_s: the zero crossing of a 2 mV/ps differential ramp that splits the decisions,"
    echo "# after the slicer clock's rising vdd/2 crossing; clk_to_q_s: clock to outp at vdd/2 with 50 mV in"
    echo "aperture_s = $aperture"
    echo "clk_to_q_s = $clk_to_q"
} > "$OUT/slicer.txt"
{
    echo "# operating point at 100 uA DC, loop settled; slicer thresholds at trim 0 at the postamp's"
    echo "# common mode of $common_mode V. The plain slicer is measured with either decision held"
    echo "# (${thresholds[ZERO]} and ${thresholds[HIGH]} V) and their mean taken. A mismatched copy"
    echo "# is measured with its decision held low and moved by the same half difference."
    echo "# mismatched slicer copies: $MISMATCH"
    echo "offset_data_v = $offset_data"
    echo "offset_mute_v = $offset_mute"
    for slicer in d0 d1 e0 e1; do
        if [[ $MISMATCH == yes ]]; then
            echo "slicer_${slicer}_v = $(calc "${thresholds[INSTANCE[$slicer]]} + ($threshold - ${thresholds[ZERO]})")"
        else
            echo "slicer_${slicer}_v = $threshold"
        fi
    done
} > "$OUT/offsets.txt"
for k in "${!TRIM_CODES[@]}"; do
    echo "${TRIM_CODES[k]} $(calc "${thresholds[k]} - ${thresholds[ZERO]}")"
done > "$RUN/trim_measured.txt"
{
    echo "# code shift_v: threshold against code 0 at $common_mode V common mode"
    echo "# measured codes: ${TRIM_CODES[*]}; the others from a natural cubic spline in code"
    spline -31 31 < "$RUN/trim_measured.txt" || fail "no spline through $RUN/trim_measured.txt"
} > "$OUT/trim.txt"
[[ $(rows "$OUT/trim.txt" 2 | wc -l) == 63 ]] || fail "$OUT/trim.txt does not hold 63 codes"

# 4. INTERPOLATOR AND CLOCK
wait $PI_JOB || fail "benches/pi.sh failed, see $RUN/pi.log"
pi_rows "$OUT/pi/pi_table.txt" || fail "the interpolator table is incomplete"
{
    echo "# code time_ps: rising vdd/2 edge of ck0 after the bench clock's rising i = ib crossing, unwrapped"
    rows "$OUT/pi/pi_table.txt" 2
} > "$OUT/pi.txt"
tin=$(awk '$1 == "edge" { print $3; exit }' "$OUT/pi/pi.log")
[[ $tin =~ $NUMBER ]] || fail "no input crossing in $OUT/pi/pi.log"
awk -v t="$tin" '$1 == "edge" && $3 != t { exit 1 }' "$OUT/pi/pi.log" || fail "the input crossing differs between codes in $OUT/pi/pi.log"
{
    echo "tin_s = $(calc "$tin")"
    echo "period_s = 160e-12"
} > "$OUT/clock.txt"

# SUMMARY
for table in zt frontend dcloop offsets trim slicer pi clock; do
    [[ -s $OUT/$table.txt ]] || fail "$OUT/$table.txt was not written"
done
awk -v v="$zt_mid" 'BEGIN { printf "zt_mid_ohm = %.1f\n", v }'
awk -v v="$peaking" 'BEGIN { printf "peaking_db = %.2f\n", v }'
awk -v v="$noise_vrms" 'BEGIN { printf "noise_vrms = %.6f\n", v }'
awk -v v="$noise_pa" 'BEGIN { printf "noise_pa = %.2f\n", v }'
awk -v v="$tau_normal" 'BEGIN { printf "tau_normal_ns = %.1f\n", v * 1e9 }'
awk -v v="$tau_fast" 'BEGIN { printf "tau_fast_ns = %.2f\n", v * 1e9 }'
awk -v v="${TAU[mid]}" 'BEGIN { printf "tau_mid_ns = %.1f\n", v * 1e9 }'
awk -v v="${TAU[normal_1ma]}" 'BEGIN { printf "tau_normal_1ma_ns = %.1f\n", v * 1e9 }'
awk -v v="${TAU[fast_1ma]}" 'BEGIN { printf "tau_fast_1ma_ns = %.2f\n", v * 1e9 }'
awk -v v="${TAU[mid_1ma]}" 'BEGIN { printf "tau_mid_1ma_ns = %.1f\n", v * 1e9 }'
awk -v v="$preset_normal" 'BEGIN { printf "preset_sink_ua = %.3f\n", v * 1e6 }'
awk -v v="$preset_fast" 'BEGIN { printf "preset_sink_fast_ua = %.2f\n", v * 1e6 }'
awk -v v="$settle_100" 'BEGIN { printf "settle_100ua_ns = %.1f\n", v * 1e9 }'
awk -v v="$settle_500" 'BEGIN { printf "settle_500ua_ns = %.1f\n", v * 1e9 }'
awk -v v="${SHIFT[100ua]}" 'BEGIN { printf "data_shift_100ua_mv = %.3f\n", v }'
awk -v v="${SHIFT[1ma]}" 'BEGIN { printf "data_shift_1ma_mv = %.3f\n", v }'
awk -v v="$offset_data" 'BEGIN { printf "offset_data_mv = %.3f\n", v * 1e3 }'
awk -v v="$offset_mute" 'BEGIN { printf "offset_mute_mv = %.3f\n", v * 1e3 }'
awk -v v="$threshold" 'BEGIN { printf "slicer_threshold_mv = %.3f\n", v * 1e3 }'
awk '$1 == -31 { lo = $2 } $1 == 31 { hi = $2 } END { printf "trim_step_mv = %.3f\ntrim_range_mv = %.1f\n", (hi - lo) / 62 * 1e3, (hi - lo) * 1e3 }' "$RUN/trim_measured.txt"
awk -v v="$aperture" 'BEGIN { printf "aperture_ps = %.2f\n", v * 1e12 }'
awk -v v="$clk_to_q" 'BEGIN { printf "clk_to_q_ps = %.2f\n", v * 1e12 }'
awk -v v="$tin" 'BEGIN { printf "tin_ps = %.2f\n", v * 1e12 }'
cat "$RUN"/*.cpu | awk '{ s += $1 + $2 } END { printf "char_cpu_s = %.0f\n", s }'
echo "char_wall_s = $(( $(date +%s) - START ))"
