#!/bin/bash
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
RUN=${SIGNOFF_DIR:-$ROOT/build/logicbench/run}
MODEL=$ROOT/build/bin/girta_model
TABLES=$ROOT/tests/cases/model_synthetic
CASES=$ROOT/tests/cases/logic/cases.txt
MISSES=$ROOT/tests/known_misses

fail() { echo "logic: $*" >&2; exit 1; }

[[ -x $MODEL ]] || fail "$MODEL is missing, run make first"
[[ -d $TABLES ]] || fail "no synthetic tables in $TABLES"
[[ -s $CASES ]] || fail "no case list in $CASES"
mkdir -p "$RUN"

NUMBER='^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$'

# true when "GOT OP WANT" holds
holds() {
    awk -v got="$1" -v op="$2" -v want="$3" 'BEGIN {
        if (op == "=")       ok = got == want
        else if (op == "<")  ok = got < want
        else if (op == "<=") ok = got <= want
        else if (op == ">")  ok = got > want
        else                 ok = got >= want
        exit ok ? 0 : 1
    }'
}

trim() { sed -e 's/^[[:space:]]*//' -e 's/[[:space:]]*$//' <<< "$1"; }

# CASES
# A case named in tests/known_misses that misses is printed as a listed miss and counted apart.
failures=0
listed=0
cases=0
line_number=0
while IFS= read -r line || [[ -n $line ]]; do
    line_number=$((line_number + 1))
    [[ $line =~ ^[[:space:]]*(#|$) ]] && continue
    IFS='|' read -r name options expected extra <<< "$line"
    name=$(trim "$name")
    options=$(trim "${options:-}")
    expected=$(trim "${expected:-}")
    [[ -z ${extra:-} && $name =~ ^[A-Za-z0-9_]+$ && -n $options && -n $expected ]] ||
        fail "$CASES:$line_number: not a 'name | options | expectations' line"

    # RUN THE MODEL
    read -r -a arguments <<< "$options"
    status=0
    "$MODEL" wake --char "$TABLES" "${arguments[@]}" > "$RUN/$name.out" 2> "$RUN/$name.err" || status=$?
    if (( status != 0 )); then
        cat "$RUN/$name.err" >&2
        fail "case $name: girta_model exited with status $status"
    fi
    unparsed=$(grep -vE '^#|^[a-z_0-9x]+ = [^ ]+$' "$RUN/$name.out" || true)
    [[ -z $unparsed ]] || fail "case $name: unparsed model output: $(head -1 <<< "$unparsed")"
    cases=$((cases + 1))

    # COMPARE
    verdict=PASS
    got_list=()
    IFS=',' read -r -a checks <<< "$expected"
    for check in "${checks[@]}"; do
        read -r figure op want rest <<< "$check"
        [[ -n $figure && -z ${rest:-} && $op =~ ^(=|<|<=|>|>=)$ && $want =~ $NUMBER ]] ||
            fail "$CASES:$line_number: cannot read the expectation '$(trim "$check")'"
        values=$(awk -v name="$figure" '$1 == name && $2 == "=" { print $3 }' "$RUN/$name.out")
        if [[ -z $values ]]; then
            got_list+=("$figure absent")
            verdict=MISS
            continue
        fi
        [[ $(wc -l <<< "$values") == 1 ]] || fail "case $name: $figure printed more than once"
        [[ $values =~ $NUMBER ]] || fail "case $name: $figure is '$values', not a number"
        got_list+=("$figure $values")
        holds "$values" "$op" "$want" || verdict=MISS
    done
    if [[ $verdict == MISS ]] && [[ -f $MISSES ]] && grep -q "^$name " "$MISSES"; then
        verdict="MISS, listed: $(grep -m1 "^$name " "$MISSES" | cut -d' ' -f2-)"
        listed=$((listed + 1))
    elif [[ $verdict == MISS ]]; then
        failures=$((failures + 1))
    fi
    got=$(printf '%s, ' "${got_list[@]}")
    echo "case $name: expected $expected; got ${got%, }; $verdict"
done < "$CASES"
(( cases > 0 )) || fail "no case in $CASES"

# RESET TEST
status=0
SIGNOFF_DIR=$RUN/reset bash "$ROOT/benches/logic_reset.sh" > "$RUN/reset.out" 2>&1 || status=$?
if (( status != 0 )); then
    cat "$RUN/reset.out" >&2
    fail "the reset test exited with status $status"
fi
unknown=$(awk '$1 == "unknown_bits" && $2 == "=" { print $3 }' "$RUN/reset.out")
[[ $unknown =~ ^[0-9]+$ ]] || fail "the reset test printed no unknown_bits count"

echo "failures = $failures"
echo "listed_misses = $listed"
echo "cases = $cases"
echo "unknown_bits = $unknown"
