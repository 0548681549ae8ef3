#!/usr/bin/env bash
# The photocurrent, bit list and control lines that girta_model wake writes for a transistor run,
# and the bit list of lane_stimulus, on the synthetic tables.
set -u
cd "$(dirname "$0")/.." || exit 1
source benches/ngspice.sh
MODEL=build/bin/girta_model
STIMULUS=build/bin/lane_stimulus
status=0
for tool in $MODEL $STIMULUS; do
    [[ -x $tool ]] || { echo "FAIL stimulus_tools ($tool not built)"; exit 1; }
done
dir=$(mktemp -d)
trap 'rm -rf "$dir"' EXIT

# WAKE AT +200 PPM WITHOUT NOISE
# Bits then start exactly 80.016 ps apart, and the lines change on the sequencer's word counts.
$MODEL wake --char tests/cases/model_synthetic --ppm 200 --no-noise --prbs-phase 5 --stimulus "$dir/pd.inc" \
    --bits "$dir/bits.txt" --stimulus-ns 400 --controls "$dir/controls.txt" > "$dir/wake.txt" 2> "$dir/wake.log"
written=$?
check wake_writes "$(same $written 0)"
if [[ $written != 0 ]]; then
    sed 's/^/  /' "$dir/wake.log"
    exit 1
fi
check bits_spacing "$(awk 'NR > 1 { if (NR > 2 && ((d = $1 - last - 80.016e-12) > 1e-15 || d < -1e-15)) bad = 1; last = $1; n++ }
    END { exit !(n > 4000 && !bad) }' "$dir/bits.txt" && echo pass || echo fail)"
check bits_first_after_start "$(awk 'NR == 2 { exit !($1 > 0 && $1 <= 80.016e-12) }' "$dir/bits.txt" && echo pass || echo fail)"
check bits_end_in_span "$(awk 'END { exit !($1 < 400e-9 && $1 > 399.9e-9) }' "$dir/bits.txt" && echo pass || echo fail)"

# Every ramp of the PWL starts on a bit whose value differs from the bit before, and no other
first=$(awk 'NR == 1 { sub(/.*PWL\(0 /, ""); print ($1 > 1e-4) ? 1 : 0 }' "$dir/pd.inc")
tr -d '+()' < "$dir/pd.inc" | tr ' ' '\n' | awk 'NF' | tail -n +6 | paste - - - - | awk 'NF == 4 { print $1, $4 }' \
    > "$dir/ramps.txt"
awk -v last="$first" 'NR > 1 { if ($2 != last) printf "%.10e %s\n", $1, ($2 ? "0.00015" : "5e-05"); last = $2 }' \
    "$dir/bits.txt" > "$dir/changes.txt"
check pwl_ramps_on_changes "$(cmp -s <(awk '{ printf "%.10e %s\n", $1, $2 }' "$dir/ramps.txt") "$dir/changes.txt" && echo pass || echo fail)"
check pwl_ramp_count "$(awk 'END { exit !(NR > 1000) }' "$dir/ramps.txt" && echo pass || echo fail)"
check pwl_levels "$(grep -q '^Ipd 0 pd PWL(0 \(0.00015\|5e-05\)$' "$dir/pd.inc" && echo pass || echo fail)"

# FAST lasts FAST_WORDS (125) and MID MID_WORDS of 1.28 ns; mute lasts the calibration
number() { [[ $1 =~ $NUMBER ]] && echo "$1" || echo "not-a-number"; }
row() { number "$(awk -v c="$1" '!/^#/ && $c == 1 { print $1; exit }' "$dir/controls.txt")"; }
after() { number "$(awk -v c="$1" '!/^#/ && $c == 1 { on = 1 } !/^#/ && on && $c == 0 { print $1; exit }' "$dir/controls.txt")"; }
mid_words=$(number "$($MODEL wake --char tests/cases/model_synthetic --ppm 200 --no-noise --read 0x0f | awk '$1 == "reg_0x0f" { print $3 }')")
check controls_start_in_preset "$(awk '!/^#/ { exit !($1 == 0 && $2 == 1 && $3 == 0) }' "$dir/controls.txt" && echo pass || echo fail)"
check controls_fast_length "$(near "$(calc "$(after 3) - $(row 3)")" 160 1e-3)"
check controls_mid_length "$(near "$(calc "$(after 4) - $(row 4)")" "$(calc "$mid_words * 1.28")" 1e-3)"
check controls_mid_after_fast "$(near "$(row 4)" "$(after 3)" 0)"
check controls_mute_on_calibration "$(near "$(row 5)" "$(calc "$(value step_calibrate_ns "$dir/wake.txt") + 0.64")" 0.65)"
check controls_mute_off_on_balance "$(near "$(after 5)" "$(calc "$(value step_balance_ns "$dir/wake.txt") + 0.64")" 0.65)"

# REFUSED
$MODEL wake --char tests/cases/model_synthetic --bits "$dir/b.txt" > /dev/null 2>&1
check bits_needs_stimulus "$(same $? 1)"
$MODEL wake --char tests/cases/model_synthetic --stimulus "$dir/none/pd.inc" --stimulus-ns 100 > /dev/null 2>&1
check stimulus_unwritable "$(same $? 1)"
$MODEL wake --char tests/cases/model_synthetic --stimulus "$dir/pd2.inc" > /dev/null 2>&1
check stimulus_needs_span "$(same $? 1)"

# LANE STIMULUS BIT LIST
# PRBS7 from all ones starts with seven ones and then a zero (x^7 + x^6 + 1).
$STIMULUS prbs --t0 2e-9 --ui 80e-12 --mean 0 --pp 100e-6 --bits 200 --list "$dir/list.txt" > "$dir/list.inc"
check list_writes "$(same $? 0)"
check list_rows "$(same "$(grep -vc '^#' "$dir/list.txt")" 200)"
check list_first "$(same "$(sed -n 2p "$dir/list.txt")" "2.000000e-09 1")"
check list_spacing "$(same "$(sed -n 3p "$dir/list.txt")" "2.080000e-09 1")"
check list_balance "$(same "$(awk 'NR > 1 && NR <= 128 { s += $2 } END { print s }' "$dir/list.txt")" 64)"
$STIMULUS pulse --list "$dir/pulse.txt" > /dev/null 2>&1
check list_needs_prbs "$(same $? 1)"
exit $status
