#!/bin/bash
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
RUN=${SIGNOFF_DIR:-$ROOT/build/logic/reset}

fail() { echo "logic_reset: $*" >&2; exit 1; }

for tool in iverilog vvp; do
    command -v $tool > /dev/null || fail "$tool is not installed"
done
shopt -s nullglob
SOURCES=("$ROOT"/rtl/*.sv)
(( ${#SOURCES[@]} > 0 )) || fail "no RTL under $ROOT/rtl"
mkdir -p "$RUN"

# BUILD
if ! iverilog -g2012 -o "$RUN/reset.vvp" -s logic_reset_tb "$ROOT/benches/logic_reset_tb.sv" "${SOURCES[@]}" \
        > "$RUN/compile.log" 2>&1; then
    cat "$RUN/compile.log" >&2
    fail "compile failed"
fi

# RUN
if ! vvp -n "$RUN/reset.vvp" > "$RUN/run.log" 2>&1; then
    cat "$RUN/run.log" >&2
    fail "simulation failed"
fi
if grep -qiE 'fatal|error' "$RUN/run.log"; then
    cat "$RUN/run.log" >&2
    fail "simulation reported an error"
fi

LINES=$(grep -cE '^unknown_bits = [0-9]+$' "$RUN/run.log" || true)
[[ $LINES == 1 ]] || { cat "$RUN/run.log" >&2; fail "no single unknown_bits line in the simulation output"; }
grep -E '^unknown_bits = [0-9]+$' "$RUN/run.log"
