#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${SIGNOFF_DIR:?}"
codes=${PI_CODES:-$(seq -s ' ' 0 63)}
tool=$root/build/bin/pi_inl
source "$root/benches/ngspice.sh"
[ -x "$tool" ] || { echo "pi.sh: $tool is missing; run make first" >&2; exit 1; }
for code in $codes; do
    [[ $code =~ ^[0-9]+$ ]] && [ "$code" -le 63 ] || { echo "pi.sh: bad code '$code' in PI_CODES" >&2; exit 1; }
done
bench_inputs
mkdir -p "$SIGNOFF_DIR"
cd "$SIGNOFF_DIR"

spice_init .
export SPICE_USERINIT_DIR=$PWD

has() { grep -qi "^\.subckt $1 " "$NETLIST"; }
half=$(awk -v v="$VDD" 'BEGIN { print v / 2 }')

# BIAS
if has bias; then
    bias="Iref vdd iref 20u
Xbias iref nb_tia nb nb_ota vdd 0 bias
Cw1 nb_tia 0 {cwire*cfactor}
Cw2 nb_ota 0 {cwire*cfactor}"
else
    bias="Iref vdd nb 20u
Nbias nb nb 0 0 nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}"
fi

# LOADS
# Each clock drives one slicer and one divider input, as in the lane. Without the real cells,
# an inverter of about the same gate fins stands in.
if has slicer; then
    slicers="Vsp sp 0 0.52
Vsn sn 0 0.50
Xs0 sp sn out 0 0 0 0 0 0 s0p s0n vdd 0 slicer
Xs1 sp sn outb 0 0 0 0 0 0 s1p s1n vdd 0 slicer"
else
    slicers="Ns0n s0 out 0 0 nmos_lvt nfin=8
Ns0p s0 out vdd vdd pmos_lvt nfin=8
Ns1n s1 outb 0 0 nmos_lvt nfin=8
Ns1p s1 outb vdd vdd pmos_lvt nfin=8"
fi
if has divider; then
    divider="Xdiv out outb dq dqb vdd 0 divider"
else
    divider="Nd0n dq out 0 0 nmos_lvt nfin=4
Nd0p dq out vdd vdd pmos_lvt nfin=4
Nd1n dqb outb 0 0 nmos_lvt nfin=4
Nd1p dqb outb vdd vdd pmos_lvt nfin=4"
fi

# CODE SCHEDULE
# One transient walks the codes. Code k is applied as k xor (k >> 1) at tb + start[k], where start
# advances by a period plus the nominal phase step, so each code's out edge comes about $lead ps
# after its own step: late enough to have settled, early enough to precede the next step.
# A first short run finds the out edge of the first code and sets tb.
period=160
lead=135
window=70
starts=()
previous=""
offset=0
for code in $codes; do
    if [ -n "$previous" ]; then
        offset=$(awk -v o="$offset" -v d=$(( (code - previous + 64) % 64 )) -v p=$period 'BEGIN { print o + p + 2.5 * d }')
    fi
    starts+=("$offset")
    previous=$code
done
sources=""
for bit in 0 1 2 3 4 5; do
    n=0
    for code in $codes; do
        level=$(( (code ^ (code >> 1)) >> bit & 1 ))
        volts=0
        [ "$level" -eq 1 ] && volts=$VDD
        if [ "$n" -eq 0 ]; then
            pwl="0 $volts"
        elif [ "$level" -ne "$last" ]; then
            pwl+=" {tb+${starts[n]}p} $previous_volts {tb+${starts[n]}p+10p} $volts"
        fi
        last=$level
        previous_volts=$volts
        n=$(( n + 1 ))
    done
    sources+="Vc$bit c$bit 0 pwl($pwl)"$'\n'
done

measures=""
n=0
for code in $codes; do
    if [ "$n" -eq 0 ]; then
        measures+="meas tran e0 when v(out)=$half rise=1 td=250p"$'\n'
    else
        measures+="let from = \$base + ${starts[n]}p + ${window}p"$'\n'
        measures+="meas tran e$n when v(out)=$half rise=1 td=\$&from"$'\n'
    fi
    measures+="echo edge $code \$&tin \$&e$n"$'\n'
    n=$(( n + 1 ))
done

cat > pi.sp <<DECK
* pi edge table
.include $HEADER
.include $NETLIST
.include $root/benches/quadclk.inc
.param tb=1n

Vdd vdd 0 {vdd}
$bias
Xclk i q ib qb quadclk
$sources
Xpi i q ib qb c0 c1 c2 c3 c4 c5 pp pn nb vdd 0 pi
Xbuf pp pn out outb nb vdd 0 cml2cmos
$slicers
$divider
.save v(i) v(ib) v(out)

.control
tran 1p 420p 0 1p
meas tran first when v(out)=$half rise=1 td=250p
let base = first - ${lead}p
let stop = base + ${starts[-1]}p + 300p
set base = "\$&base"
set stop = "\$&stop"
destroy all
alterparam tb=\$base
reset
tran 1p \$stop 0 1p
meas tran tin when v(i)=v(ib) rise=1 td=50p
$measures
.endc
.end
DECK

spice_run "$PWD" pi || { echo "pi.sh: the edge table run failed" >&2; exit 1; }

# TABLE
# Edge times are folded into one period after the input crossing; pi_inl unwraps them.
awk -v codes="$codes" -v period=$period '
    BEGIN { n = split(codes, want, " ") }
    $1 == "edge" && $3 ~ /^[0-9.eE+-]+$/ && $4 ~ /^[0-9.eE+-]+$/ {
        edge = ($4 - $3) * 1e12
        got[$2] = edge - period * int(edge / period)
    }
    END {
        for (i = 1; i <= n; i++) {
            if (!(want[i] in got)) { print "pi.sh: no edge for code " want[i] > "/dev/stderr"; bad = 1; continue }
            printf "%d %.3f\n", want[i], got[want[i]] > "pi_raw.txt"
        }
        exit bad
    }' pi.log || { echo "pi.sh: see $PWD/pi.log" >&2; exit 1; }
sort -n -o pi_raw.txt pi_raw.txt

if [ -z "${PI_CODES:-}" ]; then
    "$tool" pi_raw.txt --unwrapped pi_table.txt | grep -E '^(inl_deg|dnl_lsb) = '
else
    "$tool" pi_raw.txt --unwrapped pi_table.txt 2> /dev/null
fi
