#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${SIGNOFF_DIR:?}"
tool=$root/build/bin/rgc_compare
source "$root/benches/ngspice.sh"
[ -x "$tool" ] || { echo "rgc.sh: $tool is missing; run make first" >&2; exit 1; }
bench_inputs
mkdir -p "$SIGNOFF_DIR"
cd "$SIGNOFF_DIR"

fail() {
    echo "rgc.sh: $*" >&2
    exit 1
}

# CORNER
# Read from the header, so that the deck and the equations see the same values.
param() {
    local value
    value=$(sed -n "s/^\.param $1 *= *\([^ ]*\).*/\1/p" "$HEADER" | tail -n 1)
    [ -n "$value" ] || fail "no .param $1 in $HEADER"
    echo "$value"
}
vdd=$(param vdd)
rfactor=$(param rfactor)
cfactor=$(param cfactor)
cwire=$(param cwire)
temp=$(sed -n 's/^\.temp *\([^ ]*\).*/\1/p' "$HEADER" | tail -n 1)
[ -n "$temp" ] || fail "no .temp in $HEADER"
process=${SIGNOFF_PROCESS:-$(sed -n 's/.*7nm_\([A-Z][A-Z]\)\.pm.*/\1/p' "$HEADER" | head -n 1 | tr 'A-Z' 'a-z')}
[ -n "$process" ] || fail "no process in $HEADER"

# TIA SIZES
# Values are taken from the tia_rgc subcircuit itself, without its rfactor.
sizes=$(awk '
    tolower($1) == ".subckt" && $2 == "tia_rgc" { inside = 1; next }
    tolower($1) == ".ends" { inside = 0 }
    !inside { next }
    $1 ~ /^[Rr](s|b|1|3|f)$/ {
        value = $4
        gsub(/[{}]/, "", value)
        sub(/\*.*/, "", value)
        print "--" tolower($1), value
    }
    $1 ~ /^[Nn]m(b|1|3)$/ {
        for (i = 6; i <= NF; i++)
            if ($i ~ /^nfin=/) { sub(/^nfin=/, "", $i); print "--fins-" tolower(substr($1, 2)), $i }
    }' "$NETLIST")
for option in --rs --rb --r1 --r3 --rf --fins-mb --fins-m1 --fins-m3; do
    [ "$(grep -c -- "^$option " <<< "$sizes")" -eq 1 ] || fail "$option not found once in tia_rgc of $NETLIST"
done

# DECK
# The signoff deck with its cell includes replaced by the header and the netlist.
deck=$root/benches/rgc_tia.sp
if grep -i '^\.include' "$deck" | grep -v -q '^\.include circuits/'; then
    fail "$deck includes more than cells"
fi
{
    head -n 1 "$deck"
    echo ".include $HEADER"
    echo ".include $NETLIST"
    tail -n +2 "$deck" | grep -v -i '^\.include circuits/'
} > rgc_tia.sp

spice_init .
export SPICE_USERINIT_DIR=$PWD

# SIMULATION
# An aborted ngspice run can exit 0, so the deck's closing echo is required.
spice_run "$PWD" rgc_tia || fail "the TIA run failed"
grep -q '^rgc_tia done' rgc_tia.log || fail "the deck did not finish, see $PWD/rgc_tia.log"
figure() {
    value "$1" rgc_tia.log || fail "no number for $1 in $PWD/rgc_tia.log"
}

zt=$(figure zt_dbohm)
pole=$(figure pole_ghz)
noise=$(figure noise_pa)
vin=$(figure vin_v)
vb=$(figure vb_v)
v2=$(figure v2_v)
vout=$(figure vout_v)

# EQUATIONS AND COMPARISON
# shellcheck disable=SC2086
"$tool" --nmos "$root/char/nmos_lvt.csv" $sizes \
    --process "$process" --vdd "$vdd" --temp "$temp" --rfactor "$rfactor" --cfactor "$cfactor" --cwire "$cwire" \
    --sim-zt-dbohm "$zt" --sim-pole-ghz "$pole" --sim-noise-pa "$noise" \
    --sim-vin "$vin" --sim-vb "$vb" --sim-v2 "$v2" --sim-vout "$vout" > rgc_compare.txt \
    || fail "rgc_compare failed"
cat rgc_compare.txt
