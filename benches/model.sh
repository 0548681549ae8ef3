#!/bin/bash
set -euo pipefail

ROOT=$PWD
RUN=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
BIN=$ROOT/build/bin
MODEL=$BIN/girta_model
[[ -x $MODEL ]] || { echo "model: $MODEL is missing, run make first" >&2; exit 1; }
mkdir -p "$RUN"
RUN=$(cd "$RUN" && pwd)

# LANE'S DIE AND ITS TABLES
# One fixed die at every corner (benches/ngspice.sh, lane_die_tables). The characterisation
# measures its offsets, and the lane bench runs the same netlist.
source "$ROOT/benches/ngspice.sh"
lane_die_tables "$RUN" "$RUN/char" || { echo "model: no tables of the lane's die" >&2; exit 1; }
echo "mismatch_seed = ${MISMATCH_SEED:-1}"
echo "mismatch_sigma_mv = $(awk -v s=$LANE_DIE_SIGMA 'BEGIN { print s * 1e3 }')"
sed -n 's/^mismatch_devices = /mismatch_devices = /p' "$RUN/mismatch.txt"
cat "$RUN/char.txt"

# RGC EQUATIONS BESIDE NGSPICE
( export SIGNOFF_DIR=$RUN/rgc; bash "$ROOT/benches/rgc.sh" ) > "$RUN/rgc.txt" 2> "$RUN/rgc.log" \
    || { cat "$RUN/rgc.log" >&2; echo "model: the RGC comparison failed" >&2; exit 1; }
cat "$RUN/rgc.txt"

# COLD STARTS
# Every combination of +200 and -200 ppm, 100 uA and 1 mA average (100 uApp), 16 PRBS31 start
# phases and each fixed seed's DC-loop steps. They run in one process at about 11 ms a wake
# (22 s for 32 seeds at ss), since a process of its own would spend 0.1 s reading the tables.
# The phases are spread evenly over the sequence, the first at its seed, and each takes one of
# eight data phases across the 160 ps clock period. A wake that never reaches READY counts the
# limit as its wake-up time and the DC error where it stopped.
"$MODEL" coldstart --char "$RUN/char" --ppm 200,-200 --mean 100e-6,1e-3 --pp 100e-6 --phases 16 --shifts 8 \
    --dc-seeds all --cases "$RUN/cold_starts.txt" > "$RUN/cold.txt" 2> "$RUN/cold.log" \
    || { cat "$RUN/cold.log" >&2; echo "model: the cold starts failed" >&2; exit 1; }
cat "$RUN/cold.txt"

# The worst wake-up again on its own, for its trace, and as a check on the sweep
figure() {
    local found
    found=$(awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$2")
    [[ $found =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || { echo "model: no single $1 in $2" >&2; return 1; }
    echo "$found"
}
worst_ppm=$(figure worst_ppm "$RUN/cold.txt")
worst_mean=$(figure worst_mean_a "$RUN/cold.txt")
worst_phase=$(figure worst_prbs_phase "$RUN/cold.txt")
worst_shift=$(figure worst_shift_s "$RUN/cold.txt")
worst_seed=$(figure worst_dc_seed "$RUN/cold.txt")
worst_wakeup=$(figure wakeup_ns "$RUN/cold.txt")
"$MODEL" wake --char "$RUN/char" --pattern prbs31 --pp 100e-6 --ppm "$worst_ppm" --mean "$worst_mean" --shift "$worst_shift" \
    --prbs-phase "$worst_phase" --dc-seed "$worst_seed" --trace "$RUN/worst_wake.trace" > "$RUN/worst_wake.txt" \
    2> "$RUN/worst_wake.log" || { cat "$RUN/worst_wake.log" >&2; echo "model: the worst wake failed" >&2; exit 1; }
alone=$(figure wakeup_ns "$RUN/worst_wake.txt")
[[ $alone == "$worst_wakeup" ]] || { echo "model: the worst wake-up gives $alone ns alone, $worst_wakeup ns in the sweep" >&2; exit 1; }
worst_start=$(figure start_cycles "$RUN/worst_wake.txt")
worst_words=$(figure wake_words "$RUN/worst_wake.txt")
worst_state=$(figure state "$RUN/worst_wake.txt")

# WAKE-UP FIRMWARE
# Its cases on this corner's tables, on the worst cold start's settings other than the ppm. The
# firmware's start write comes later than the model's, so every case is aligned at the model's
# start cycle and its sequencer meets the worst cold start's data, jitter and noise.
worst=(--mean "$worst_mean" --shift "$worst_shift" --prbs-phase "$worst_phase" --dc-seed "$worst_seed"
    --align-start-cycles "$worst_start")
bash "$ROOT/benches/firmware.sh" "$RUN/char" "$RUN/firmware" "${worst[@]}" > "$RUN/firmware.txt" \
    2> "$RUN/firmware.log" || { cat "$RUN/firmware.log" >&2; echo "model: the firmware cases failed" >&2; exit 1; }
cat "$RUN/firmware.txt"

# The cold start at the worst start's ppm must count the model's own wake words
case $worst_ppm in
    200) aligned_case=cold_plus_200ppm ;;
    -200) aligned_case=cold_minus_200ppm ;;
    *) echo "model: no firmware cold start at the worst start's $worst_ppm ppm" >&2; exit 1 ;;
esac
if [[ $worst_state == 8 ]]; then
    firmware_words=$(figure sequencer_words "$RUN/firmware/$aligned_case.txt")
    [[ $firmware_words == "$worst_words" ]] || { echo "model: the firmware's $aligned_case counts $firmware_words" \
        "wake words, the worst cold start $worst_words" >&2; exit 1; }
else
    echo "# the worst cold start never reached READY, so its wake words are not compared with the firmware's"
fi

# STRETCH ROWS, MODEL ESTIMATES
# Both run on the DC-loop seed with the sweep's largest DC error at READY, because that die
# starts its data furthest from balance and the BER estimate cannot see the error itself. A lane
# that never reaches READY gives 0 UIpp and a BER of one half, failing figures, not a stop.
dc_seed=$(figure ready_error_dc_seed "$RUN/cold.txt")
/usr/bin/time -f "%e %U %S" -o "$RUN/jtol.time" "$MODEL" jtol --char "$RUN/char" --sj-hz 5e6 --bits 1000000 \
    --ppm 0,200,-200 --dc-seed "$dc_seed" > "$RUN/jtol.txt" 2> "$RUN/jtol.log" \
    || { cat "$RUN/jtol.log" >&2; echo "model: jitter tolerance failed" >&2; exit 1; }
/usr/bin/time -f "%e %U %S" -o "$RUN/ber.time" "$MODEL" ber --char "$RUN/char" --pp 50e-6 --seeds 1,2,3,4,5,6,7,8,9,10 \
    --dc-seed "$dc_seed" > "$RUN/ber.txt" 2> "$RUN/ber.log" \
    || { cat "$RUN/ber.log" >&2; echo "model: BER estimate failed" >&2; exit 1; }
sed -E '/^jtol_uipp = /!s/^([a-z0-9_]+) = /jtol_\1 = /' "$RUN/jtol.txt"
sed -E '/^ber_log10 = /!s/^([a-z0-9_]+) = /ber_\1 = /' "$RUN/ber.txt"
for mode in jtol ber; do
    awk -v mode=$mode 'NF == 3 { printf "%s_wall_s = %.2f\n%s_cpu_s = %.2f\n", mode, $1, mode, $2 + $3; ok = 1 }
        END { exit !ok }' "$RUN/$mode.time" || { echo "model: no run time of $mode in $RUN/$mode.time" >&2; exit 1; }
done
