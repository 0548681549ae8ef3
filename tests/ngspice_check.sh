#!/usr/bin/env bash
# Tests of benches/ngspice.sh: spice_run passes a clean deck and fails a missing include and a
# control script on a missing vector even where ngspice exits 0. value reads a figure or fails,
# and spice_init writes the settings or fails on a missing folder.
set -u
cd "$(dirname "$0")/.."
source benches/ngspice.sh
dir=$(mktemp -d)
trap 'rm -rf "$dir"' EXIT
printf 'set num_threads=1\n' > "$dir/.spiceinit"

check() { if [ "$2" = "$3" ]; then echo "PASS $1"; else echo "FAIL $1 (got $2, want $3)"; fi; }
outcome() { spice_run "$dir" "$1" 2> /dev/null && echo pass || echo fail; }

printf 'divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n' > "$dir/good.sp"
printf 'missing include\n.include %s/absent.inc\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n' "$dir" > "$dir/include.sp"
printf 'missing vector\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet x = nothere * 2\nprint x\n.endc\n.end\n' > "$dir/vector.sp"

check spice_run_clean_deck "$(outcome good)" pass
check spice_run_cpu_written "$( [ -s "$dir/good.cpu" ] && echo yes || echo no)" yes
check spice_run_missing_include_fails "$(outcome include)" fail
check spice_run_missing_vector_fails "$(outcome vector)" fail
check spice_run_missing_deck_fails "$(outcome absent)" fail

# value: the last of repeated figures, and a missing file or a garbled number fails
printf 'eye_mv = 12.5\nmargin_ps = 3e1\neye_mv = -4.25e-1\nbad = 1.2.3\nword = abc\n' > "$dir/figures.txt"
check value_last_of_repeated "$(value eye_mv "$dir/figures.txt" 2> /dev/null)" -4.25e-1
check value_exponent "$(value margin_ps "$dir/figures.txt" 2> /dev/null)" 3e1
check value_garbled_fails "$(value bad "$dir/figures.txt" 2> /dev/null && echo pass || echo fail)" fail
check value_word_fails "$(value word "$dir/figures.txt" 2> /dev/null && echo pass || echo fail)" fail
check value_absent_name_fails "$(value nothere "$dir/figures.txt" 2> /dev/null && echo pass || echo fail)" fail
check value_missing_file_fails "$(value eye_mv "$dir/absent.txt" 2> /dev/null && echo pass || echo fail)" fail

# spice_init: one thread and the kit's models, and a missing folder fails
mkdir "$dir/init"
spice_init "$dir/init"
check spice_init_one_thread "$(grep -c '^set num_threads=1$' "$dir/init/.spiceinit")" 1
check spice_init_models "$(grep -c '^osdi .*bsimcmg.osdi$' "$dir/init/.spiceinit")" 1
check spice_init_missing_folder_fails "$(spice_init "$dir/absent" 2> /dev/null && echo pass || echo fail)" fail

# calc, and the self-test helpers as the benches use them
check calc_known "$(calc "3 / 8 + 1e-3")" 3.760000e-01
check helper_check_sets_status "$(bash -c 'source benches/ngspice.sh; status=0; check x fail > /dev/null; echo $status')" 1
check helper_same "$(same 2.5 2.5) $(same 2.5 2.50)" "pass fail"
check helper_near "$(near 1.0 1.05 0.1) $(near 1.0 1.2 0.1)" "pass fail"
check helper_fails "$(fails false) $(fails true)" "pass fail"

# run_folder: an absolute output folder and an emptied run folder with the settings
mkdir -p "$dir/out/run"
touch "$dir/out/run/stale.log"
( cd "$dir" && run_folder out && echo "$OUT $RUN" ) > "$dir/folders.txt"
check run_folder_absolute "$(cat "$dir/folders.txt")" "$dir/out $dir/out/run"
check run_folder_emptied "$(ls "$dir/out/run" | wc -l) $(grep -c '^set num_threads=1$' "$dir/out/run/.spiceinit")" "0 1"

# simulate: the bench's own end line is needed, and a missing one stops the bench
printf 'ended\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho "demo_end ended"\n.endc\n.end\n' > "$dir/ended.sp"
printf 'not ended\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho "other_end unended"\n.endc\n.end\n' > "$dir/unended.sp"
ran() { ( RUN=$dir BENCH=demo; fail() { exit 1; }; simulate "$1" ) > /dev/null 2>&1 && echo pass || echo fail; }
check simulate_end_line "$(ran ended)" pass
check simulate_no_end_line_fails "$(ran unended)" fail
check simulate_missing_deck_fails "$(ran absent)" fail
check mismatch_tool_missing_fails "$( ( ROOT=$dir; fail() { exit 1; }; mismatch_tool ) 2> /dev/null && echo pass || echo fail)" fail
