# Shared by the command benches: one ngspice run in batch mode, checked.
# An aborted run can exit 0, so the log is searched for errors as well.
SPICE_ERRORS="^(Error|ERROR)|[Aa]borted|Timestep too small|Unable to open|no such vector"
NUMBER='^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$'

# value NAME FILE: the number of the last "NAME = number" line in FILE; a missing file or a
# missing or garbled number prints why and returns 1
value() {
    local name=$1 file=$2 found
    [[ -s $file ]] || { echo "$file is missing or empty" >&2; return 1; }
    found=$(awk -v name="$name" '$1 == name && $2 == "=" { v = $3 } END { print v }' "$file")
    [[ $found =~ $NUMBER ]] || { echo "no number for $name in $file" >&2; return 1; }
    echo "$found"
}

# bench_inputs: HEADER and NETLIST as absolute paths and VDD, from what signoff gives a command
# bench; a missing one stops the bench
bench_inputs() {
    HEADER=$(realpath "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}")
    NETLIST=$(realpath "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}")
    VDD=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
}

# spice_init FOLDER: ngspice settings for the runs in FOLDER, one thread and the kit's models
spice_init() {
    [[ -d $1 ]] || { echo "spice_init: no folder $1" >&2; return 1; }
    cat > "$1/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
INIT
}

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

# Calls run_seed for seeds 1 to COUNT, at most PARALLEL at once, and fails on the first that fails:
# each_seed COUNT PARALLEL FOLDER
each_seed() {
    local count=$1 parallel=$2 folder=$3 running=0 seed
    for ((seed = 1; seed <= count; seed++)); do
        if (( running >= parallel )); then
            wait -n || fail "a seed failed, see $folder"
            running=$((running - 1))
        fi
        run_seed $seed &
        running=$((running + 1))
    done
    while (( running > 0 )); do
        wait -n || fail "a seed failed, see $folder"
        running=$((running - 1))
    done
}

# mismatch_tool: MISMATCH, the fixed-seed mismatch netlist writer that make builds, or the bench
# stops
mismatch_tool() {
    MISMATCH=$ROOT/build/bin/mismatch
    [[ -x $MISMATCH ]] || fail "$MISMATCH is missing, run make first"
}

# run_folder OUT: OUT made absolute, and RUN, its run folder, emptied and given the ngspice
# settings; returns 1 when a folder cannot be made
run_folder() {
    mkdir -p "$1" || return 1
    OUT=$(cd "$1" && pwd) || return 1
    RUN=$OUT/run
    rm -rf "$RUN"
    mkdir -p "$RUN" && spice_init "$RUN"
}

# simulate NAME: runs RUN/NAME.sp through the bench's own fail, which also stops a run whose
# control script did not echo "BENCH_end NAME" at its end
simulate() {
    local name=$1
    spice_run "$RUN" "$name" || fail "$name failed"
    grep -q "^${BENCH:?BENCH is not set}_end $name" "$RUN/$name.log" \
        || fail "$name stopped before the end of its script, see $RUN/$name.log"
}

# lane_die_tables FOLDER CHAR: the lane's one fixed die and its characterisation, for the model
# and wakedata benches alike. delvtrand of 15 mV over the root of the fin count goes on every
# FinFET of the four slicers (each its own copy), the s2d, the postamp and the DC loop, drawn
# from MISMATCH_SEED (default 1) into FOLDER/netlist_mismatch.sp, and the tables go to CHAR with
# char.txt and char.log in FOLDER. The DC loop's seed runs draw their own mismatch, so they take
# the netlist without the lane's. Returns 1 with the reason on stderr.
LANE_DIE_SIGMA=0.015
lane_die_tables() {
    local folder=$1 char=$2 mismatch=$ROOT/build/bin/mismatch
    [[ -x $mismatch ]] || { echo "$mismatch is missing, run make first" >&2; return 1; }
    "$mismatch" --netlist "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}" --seed "${MISMATCH_SEED:-1}" \
        --sigma $LANE_DIE_SIGMA --cells "slicer=slicer_d0,slicer_d1,slicer_e0,slicer_e1 s2d postamp dc_loop" \
        --out "$folder/netlist_mismatch.sp" --list "$folder/mismatch_devices.txt" > "$folder/mismatch.txt" \
        || { echo "the mismatch netlist failed" >&2; return 1; }
    CHAR_BASE_NETLIST=$SIGNOFF_NETLIST SIGNOFF_NETLIST=$folder/netlist_mismatch.sp bash "$ROOT/benches/char.sh" "$char" \
        > "$folder/char.txt" 2> "$folder/char.log" || { cat "$folder/char.log" >&2; echo "characterisation failed" >&2; return 1; }
}

# sample_at FILE COLUMN TIME: a column of a wrdata file interpolated at a time inside the run
sample_at() {
    local file=$1 column=$2 at=$3
    [[ -s $file ]] || fail "$file is missing or empty"
    [[ $column =~ ^([2-9]|[1-9][0-9])$ && $at =~ $NUMBER ]] || fail "bad sample: column $column at $at"
    awk -v bench="${BENCH:-bench}" -v number="$NUMBER" -v c="$column" -v at="$at" -v file="$file" '
        NR == 1 && $1 !~ number { next }
        NF < c || $1 !~ number || $c !~ number { print bench ": " file " line " NR " is garbled" > "/dev/stderr"; bad = 1; exit }
        seen && $1 + 0 <= t0 { print bench ": " file " line " NR ": time does not rise" > "/dev/stderr"; bad = 1; exit }
        seen && $1 >= at { printf "%.9e\n", y0 + ($c - y0) * (at - t0) / ($1 - t0); found = 1; exit }
        !seen && $1 > at { print bench ": " file " starts after " at " s" > "/dev/stderr"; bad = 1; exit }
        { seen = 1; t0 = $1; y0 = $c }
        END {
            if (bad) exit 1
            if (!found) { print bench ": " file " ends before " at " s" > "/dev/stderr"; exit 1 }
        }' "$file"
}

# calc EXPRESSION: an awk expression, printed to seven digits
calc() { awk "BEGIN { printf \"%.6e\", $1 }"; }

# SELF-TEST HELPERS
# The checks print pass or fail for check, which prints the verdict line and sets the calling
# self-test's status to 1 on a fail.
check() { if [[ $2 == pass ]]; then echo "PASS $1"; else echo "FAIL $1"; status=1; fi; }
same() { [[ $1 == "$2" ]] && echo pass || echo fail; }
near() {
    [[ $1 =~ $NUMBER && $2 =~ $NUMBER ]] || { echo fail; return; }
    awk -v a="$1" -v b="$2" -v tol="$3" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(d <= tol) }' && echo pass || echo fail
}
fails() { if ( "$@" ) > /dev/null 2>&1; then echo fail; else echo pass; fi; }
