#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."
source benches/ngspice.sh
part=$(pwd)/benches/clk_to_q.inc
dir=$(mktemp -d)
trap 'rm -rf "$dir"' EXIT
printf 'set num_threads=1\n' > "$dir/.spiceinit"
status=0

# IDEAL WAVEFORMS
# clk_hs crosses 0.35 V rising at 110 ps + n*640 ps and falling 320 ps later. Output K crosses
# rising RISE1 ps after the rising edge at 1390 ps and RISE2 ps after the one at 2670 ps, and
# falling FALL1 and FALL2 ps after those at 2030 and 3310 ps, with 20 ps ramps:
# output K RISE1 FALL1 RISE2 FALL2 [FIRST EDGE].
clock='Vck clk_hs 0 pulse(0 0.7 100p 20p 20p 300p 640p)'
output() {
    local k=$1 from=${6:-1390}
    awk -v k="$k" -v r1="$2" -v f1="$3" -v r2="$4" -v f2="$5" -v s="$from" 'BEGIN {
        printf "Vq%d q%d 0 pwl(0 0", k, k
        c = s + r1; printf " %gp 0 %gp 0.7", c - 10, c + 10
        c = s + 640 + f1; printf " %gp 0.7 %gp 0", c - 10, c + 10
        c = s + 1280 + r2; printf " %gp 0 %gp 0.7", c - 10, c + 10
        c = s + 1920 + f2; printf " %gp 0.7 %gp 0", c - 10, c + 10
        printf ")\n"
    }'
}
deck() {
    local name=$1; shift
    {
        echo "clk_hs to q on ideal waveforms"
        echo "$clock"
        printf '%s\n' "$@"
        printf '.control\ntran 1p 4n 0 1p\nlet delay_level = 0.35\nlet delay_from = 1n\n.endc\n'
        echo ".include $part"
        echo ".end"
    } > "$dir/$name.sp"
}
run() { ( cd "$dir" && ngspice -b "$1.sp" > "$1.log" 2>&1 ); }
figure() { value "$1" "$dir/$2.log" 2> /dev/null || echo none; }

# KNOWN DELAYS, THE SMALLER ONE FIRST AND LAST
deck first "$(output 0 40 40 30 40)" "$(output 1 40 40 40 40)" "$(output 2 40 40 40 40)" "$(output 3 40 45 40 40)"
deck last "$(output 0 40 40 45 40)" "$(output 1 40 40 40 40)" "$(output 2 40 40 40 40)" "$(output 3 40 30 40 40)"
for name in first last; do
    run $name
    code=$?
    check "${name}_runs" "$( [ $code -eq 0 ] && ! grep -E -q "$SPICE_ERRORS" "$dir/$name.log" && echo pass || echo fail)"
    check "${name}_min_30ps" "$(near "$(figure clk_to_q_min_ps $name)" 30 0.5)"
    check "${name}_max_45ps" "$(near "$(figure clk_to_q_max_ps $name)" 45 0.5)"
done
check first_min_at_q0_rising "$(grep -q '^minimum at q0 rising, maximum at q3 falling' "$dir/first.log" && echo pass || echo fail)"
check last_min_at_q3_falling "$(grep -q '^minimum at q3 falling, maximum at q0 rising' "$dir/last.log" && echo pass || echo fail)"

# BROKEN INPUTS, EACH A NON-ZERO EXIT AND NO FIGURE
deck missing_output "$(output 0 40 40 30 40)" "$(output 1 40 40 40 40)" "$(output 2 40 40 40 40)"
deck flat_clock "$(output 0 40 40 30 40)" "$(output 1 40 40 40 40)" "$(output 2 40 40 40 40)" "$(output 3 40 45 40 40)"
sed -i 's/pulse(0 0.7/pulse(0 0.3/' "$dir/flat_clock.sp"
deck falling_launch "$(output 0 40 40 30 40)" "$(output 1 40 40 40 40)" "$(output 2 30 30 30 30 1710)" "$(output 3 40 45 40 40)"
deck stuck_output "$(output 0 40 40 30 40)" "Vq1 q1 0 0.7" "$(output 2 40 40 40 40)" "$(output 3 40 45 40 40)"
deck no_level "$(output 0 40 40 30 40)" "$(output 1 40 40 40 40)" "$(output 2 40 40 40 40)" "$(output 3 40 45 40 40)"
sed -i '/delay_level = /d' "$dir/no_level.sp"
for name in missing_output flat_clock falling_launch stuck_output no_level; do
    run $name
    code=$?
    check "${name}_fails" "$( [ $code -ne 0 ] && [ "$(figure clk_to_q_min_ps $name)" = none ] \
        && [ "$(figure clk_to_q_max_ps $name)" = none ] && echo pass || echo fail)"
done

exit $status
