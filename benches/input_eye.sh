#!/usr/bin/env bash
set -euo pipefail

# The model's eye over the input node sweep: the lane bench stopped after its 0 ppm model run,
# with the characterisation's pad and wire scaled and the photodiode changed.
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$root/benches/corner.sh"
corner=${1:-ss}
out=$(realpath -m "${2:-$root/build/input_eye/$corner}")
points=("1 0.2" "1 0.3" "1 0.4" "2 0.3" "3 0.3")   # pad and wire scale, photodiode pF
parallel=${INPUT_EYE_JOBS:-3}

figure() {
    local value
    value=$(awk -v n="$2" '$1 == n && $2 == "=" { v = $3 } END { print v }' "$1")
    [[ $value =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || { echo "input_eye: no $2 in $1" >&2; return 1; }
    echo "$value"
}

cd "$root"
cwire=$(corner_param "$corner" cwire) || exit 1
rm -rf "$out"
mkdir -p "$out"

# RUNS
# signoff exits 1 here because the lane rows get no figures, so each run is judged by its log.
running=0
for point in "${points[@]}"; do
    read -r scale diode <<< "$point"
    name=x${scale}_pd$diode
    ( CHAR_INPUT_SCALE=$scale CHAR_PHOTODIODE_F=${diode}e-12 LANE_STOP=model \
        signoff sim signoff/girta.toml lane --corner "$corner" --at "cwire=$cwire" --out "$out/$name" > "$out/$name.txt" 2>&1 || true ) &
    running=$(( running + 1 ))
    if (( running >= parallel )); then
        wait -n || true
        running=$(( running - 1 ))
    fi
done
wait

# TABLE
table=$out/table.txt
printf "%-6s %-6s %-10s %-10s %-8s %s\n" scale pd_pf eye_mv margin_ps code zt_mid_ohm | tee "$table"
for point in "${points[@]}"; do
    read -r scale diode <<< "$point"
    name=x${scale}_pd$diode
    logs=("$out/$name"/spec/lane/*/command.log)
    [ ${#logs[@]} -eq 1 ] && [ -s "${logs[0]}" ] || { echo "input_eye: no lane log for $name, see $out/$name.txt" >&2; exit 1; }
    log=${logs[0]}
    printf "%-6s %-6s %-10s %-10s %-8s %s\n" "$scale" "$diode" "$(figure "$log" model_eye_mv)" "$(figure "$log" model_margin_ps)" \
        "$(figure "$log" pi_code)" "$(figure "$log" zt_mid_ohm)" | tee -a "$table"
done
