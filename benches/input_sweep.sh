#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$root/benches/corner.sh"
corner=${1:-ss}
out=$(realpath -m "${2:-$root/build/input_sweep/$corner}")
scales=(1 2 3)  # pad and wire capacitance at the TIA input, times nominal
diodes=(0.2 0.3 0.4)  # photodiode capacitance, pF
source "$root/benches/ngspice.sh"

# figure FILE NAME: the last "NAME = value" of an ngspice log, or a failure
figure() {
    local value
    value=$(awk -v n="$2" '$1 == n && $2 == "=" { v = $3 } END { print v }' "$1")
    [[ $value =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || { echo "input_sweep: no $2 in $1" >&2; return 1; }
    echo "$value"
}

# SIGNOFF'S OWN RUN
# It gives the deck with its header and cells, and the figures that the nominal point must repeat.
# signoff exits 1 when a row is missed, so the run is judged by its log instead.
# cwire is pinned to the corner's own value, or signoff would add the doubled-wire run.
rm -rf "$out"
mkdir -p "$out"
cd "$root"
cwire=$(corner_param "$corner" cwire) || exit 1
signoff sim signoff/girta.toml frontend --corner "$corner" --at "cwire=$cwire" --out "$out/signoff" > "$out/signoff.txt" 2>&1 || true
folders=("$out"/signoff/spec/frontend/*/)
[ ${#folders[@]} -eq 1 ] && [ -d "${folders[0]}" ] || { echo "input_sweep: expected one frontend run, see $out/signoff.txt" >&2; exit 1; }
reference=${folders[0]%/}
spiceinit=$out/signoff/spice/.spiceinit
for file in "$reference/run.sp" "$reference/cells.spice" "$reference/run.log" "$spiceinit"; do
    [ -s "$file" ] || { echo "input_sweep: signoff left no $file, see $out/signoff.txt" >&2; exit 1; }
done
nominal_zt=$(figure "$reference/run.log" zt_dbohm)
nominal_bw=$(figure "$reference/run.log" bw_ghz)
nominal_noise=$(figure "$reference/run.log" noise_pa)

# SWEEP
table=$out/table.txt
printf "%-6s %-6s %-9s %-7s %-9s %s\n" scale pd_pf zt_dbohm bw_ghz noise_pa peaking_db | tee "$table"
for scale in "${scales[@]}"; do
    for diode in "${diodes[@]}"; do
        point=$out/x${scale}_pd$diode
        mkdir -p "$point"
        cp "$reference/cells.spice" "$spiceinit" "$point/"
        # Each of the three capacitors must be found exactly once, or the deck has changed under the sweep.
        awk -v s="$scale" -v pd="$diode" '
            $1 == "Cpd" { $4 = pd "e-12"; hits["Cpd"]++ }
            $1 == "Cpad" || $1 == "Cwin" { v = $4; gsub(/[{}]/, "", v); $4 = "{" s "*(" v ")}"; hits[$1]++ }
            { print }
            END { exit !(hits["Cpd"] == 1 && hits["Cpad"] == 1 && hits["Cwin"] == 1) }
        ' "$reference/run.sp" > "$point/run.sp" || { echo "input_sweep: Cpd, Cpad or Cwin not found once in $reference/run.sp" >&2; exit 1; }
        SPICE_USERINIT_DIR=$point spice_run "$point" run
        zt=$(figure "$point/run.log" zt_dbohm)
        bw=$(figure "$point/run.log" bw_ghz)
        noise=$(figure "$point/run.log" noise_pa)
        # Older decks print only the highest point (pk), newer ones the peaking itself.
        if ! peaking=$(figure "$point/run.log" peaking_db 2> /dev/null); then
            peak=$(figure "$point/run.log" pk)
            peaking=$(awk -v p="$peak" -v z="$zt" 'BEGIN { print p - z }')
        fi
        printf "%-6s %-6s %-9.3f %-7.3f %-9.3f %.2f\n" "${scale}x" "$diode" "$zt" "$bw" "$noise" "$peaking" | tee -a "$table"

        if [ "$scale" = 1 ] && [ "$diode" = 0.3 ]; then
            awk -v a="$zt $bw $noise" -v b="$nominal_zt $nominal_bw $nominal_noise" 'BEGIN {
                split(a, x, " "); split(b, y, " ")
                for (i = 1; i <= 3; i++) if ((x[i] - y[i]) ^ 2 > (1e-4 * y[i]) ^ 2) exit 1
            }' || { echo "input_sweep: nominal point $zt $bw $noise differs from signoff's $nominal_zt $nominal_bw $nominal_noise" >&2; exit 1; }
        fi
    done
done
