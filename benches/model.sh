#!/bin/bash
set -euo pipefail

ROOT=$PWD
RUN=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
BIN=$ROOT/build/bin
MODEL=$BIN/girta_model
[[ -x $MODEL ]] || { echo "model: $MODEL is missing, run make first" >&2; exit 1; }
mkdir -p "$RUN"
RUN=$(cd "$RUN" && pwd)

# MISMATCH
# One fixed die at every corner: delvtrand of 15 mV over the root of the fin count on every
# FinFET of the four slicers (each its own copy), the s2d, the postamp and the DC loop. The
# characterisation measures its offsets, and the lane bench runs the same netlist.
SEED=${MISMATCH_SEED:-1}
SIGMA=0.015
[[ -x $BIN/mismatch ]] || { echo "model: $BIN/mismatch is missing, run make first" >&2; exit 1; }
"$BIN/mismatch" --netlist "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}" --seed $SEED --sigma $SIGMA \
    --cells "slicer=slicer_d0,slicer_d1,slicer_e0,slicer_e1 s2d postamp dc_loop" \
    --out "$RUN/netlist_mismatch.sp" --list "$RUN/mismatch_devices.txt" > "$RUN/mismatch.txt" \
    || { echo "model: the mismatch netlist failed" >&2; exit 1; }
echo "mismatch_seed = $SEED"
echo "mismatch_sigma_mv = $(awk -v s=$SIGMA 'BEGIN { print s * 1e3 }')"
sed -n 's/^mismatch_devices = /mismatch_devices = /p' "$RUN/mismatch.txt"

# CHARACTERISATION AT THIS CORNER
SIGNOFF_NETLIST=$RUN/netlist_mismatch.sp bash "$ROOT/benches/char.sh" "$RUN/char" > "$RUN/char.txt" 2> "$RUN/char.log" \
    || { cat "$RUN/char.log" >&2; echo "model: characterisation failed" >&2; exit 1; }
cat "$RUN/char.txt"

# RGC EQUATIONS BESIDE NGSPICE
( export SIGNOFF_DIR=$RUN/rgc; bash "$ROOT/benches/rgc.sh" ) > "$RUN/rgc.txt" 2> "$RUN/rgc.log" \
    || { cat "$RUN/rgc.log" >&2; echo "model: the RGC comparison failed" >&2; exit 1; }
cat "$RUN/rgc.txt"

# COLD START AT +200 AND -200 PPM, PRBS31
# The data phase at power-up is arbitrary, so each offset starts at eight data phases across the
# 160 ps clock period. Every step time is printed for the first phase, the wake-up time for all.
wakes=()
for ppm in 200 -200; do
    for shift in 0 20 40 60 80 100 120 140; do
        name=wake_${ppm/-/m}_${shift}ps
        "$MODEL" wake --char "$RUN/char" --ppm $ppm --shift ${shift}e-12 --pattern prbs31 --trace "$RUN/$name.trace" \
            > "$RUN/$name.txt" 2> "$RUN/$name.log" || { cat "$RUN/$name.log" >&2; echo "model: $name failed" >&2; exit 1; }
        if [[ $shift == 0 ]]; then
            sed -E "s/^([a-z0-9_]+) = /${name}_\1 = /" "$RUN/$name.txt"
        else
            sed -E -n "s/^(wakeup_ns|fail) = /${name}_\1 = /p" "$RUN/$name.txt"
        fi
        wakes+=("$RUN/$name.txt")
    done
done
awk -v name=wakeup_ns -f "$ROOT/benches/worst.awk" "${wakes[@]}"

# STRETCH ROWS, MODEL ESTIMATES
"$MODEL" jtol --char "$RUN/char" --sj-hz 5e6 --bits 1000000 > "$RUN/jtol.txt" 2> "$RUN/jtol.log" \
    || { cat "$RUN/jtol.log" >&2; echo "model: jitter tolerance failed" >&2; exit 1; }
"$MODEL" ber --char "$RUN/char" --pp 50e-6 > "$RUN/ber.txt" 2> "$RUN/ber.log" \
    || { cat "$RUN/ber.log" >&2; echo "model: BER estimate failed" >&2; exit 1; }
sed -E '/^jtol_uipp = /!s/^([a-z0-9_]+) = /jtol_\1 = /' "$RUN/jtol.txt"
sed -E '/^ber_log10 = /!s/^([a-z0-9_]+) = /ber_\1 = /' "$RUN/ber.txt"
