#!/usr/bin/env bash
# Known-answer checks of the report parse in benches/flow.sh, on the canned runs in tests/cases/flow.
set -u
cd "$(dirname "$0")/.."

err_file=$(mktemp)
trap 'rm -f "$err_file"' EXIT

status=0
for folder in tests/cases/flow/*/; do
    name=flow_$(basename "$folder")
    out=$(bash benches/flow.sh --figures "$folder" 2> "$err_file")
    code=$?
    err=$(cat "$err_file")

    # A case with expected.txt must give exactly those lines. One with failure.txt must exit 1,
    # print no figure, and name the cause that the file holds.
    if [[ -f $folder/expected.txt ]]; then
        if (( code == 0 )) && [[ $out == "$(cat "$folder/expected.txt")" ]]; then
            echo "PASS $name"
        else
            echo "FAIL $name (exit $code)"
            diff <(echo "$out") "$folder/expected.txt" | sed 's/^/  /'
            status=1
        fi
    elif [[ -f $folder/failure.txt ]]; then
        cause=$(cat "$folder/failure.txt")
        if (( code == 1 )) && [[ -z $out && $err == *"$cause"* ]]; then
            echo "PASS $name"
        else
            echo "FAIL $name (exit $code, stdout '$out', stderr '$err')"
            status=1
        fi
    else
        echo "FAIL $name (no expected.txt or failure.txt)"
        status=1
    fi
done
exit $status
