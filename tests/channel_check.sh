#!/usr/bin/env bash
# Pulse response of the package trace against the inverse FFT of its own S21.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
name=channel_pulse_vs_ifft
checker=$root/build/bin/channel_check

fail() {
    echo "FAIL $name ($*)"
    exit 1
}

[ -x "$checker" ] || fail "$checker not built (run make)"
command -v ngspice >/dev/null || fail "ngspice not found"

mkdir -p "$root/build"
run=$(mktemp -d "$root/build/channel_check.XXXXXX") || fail "no run folder"
cd "$run" || fail "cannot enter $run"
ln -s "$root/benches" benches
printf 'set num_threads=1\nset ng_nomodcheck\n' > .spiceinit

# SIMULATIONS
for deck in channel_s21 channel_pulse; do
    ngspice -b "benches/$deck.sp" > "$deck.log" 2>&1 || fail "ngspice failed on $deck, see $run/$deck.log"
    if grep -qiE '^(error|.*fatal)' "$deck.log"; then
        fail "ngspice reported an error on $deck, see $run/$deck.log"
    fi
done

# COMPARISON
# Pulse and grid as written in benches/channel_pulse.sp and benches/channel_s21.sp.
"$checker" --s21 channel_s21.dat --tran channel_pulse.dat --stop 2e-9 --fstop 400e9 \
    --amplitude 1 --delay 20e-12 --edge 5e-12 --width 80e-12 --limit 0.02 --name "$name" \
    > check.log 2>&1
status=$?
grep -q "^\(PASS\|FAIL\) $name" check.log || fail "checker printed no verdict, see $run/check.log"
grep -v "^PASS\|^FAIL" check.log | sed 's/^/  /'
grep "^PASS\|^FAIL" check.log
if [ $status -ne 0 ]; then
    echo "  kept $run"
    exit 1
fi
cd "$root" && rm -rf "$run"
exit 0
