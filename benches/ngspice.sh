# Shared by the command benches: one ngspice run in batch mode, checked.
# An aborted run can exit 0, so the log is searched for errors as well.
SPICE_ERRORS="^(Error|ERROR)|[Aa]borted|Timestep too small|Unable to open|no such vector"

# spice_run FOLDER NAME: runs FOLDER/NAME.sp into NAME.log with its CPU time in NAME.cpu, and
# prints the first error and returns 1 on a failed run
spice_run() {
    local folder=$1 name=$2
    if ! ( cd "$folder" && /usr/bin/time -f "%U %S" -o "$name.cpu" ngspice -b "$name.sp" > "$name.log" 2>&1 ); then
        echo "ngspice failed on $name, see $folder/$name.log" >&2
        return 1
    fi
    if grep -E -q "$SPICE_ERRORS" "$folder/$name.log"; then
        echo "$name failed: $(grep -E -m1 "$SPICE_ERRORS" "$folder/$name.log"), see $folder/$name.log" >&2
        return 1
    fi
}
