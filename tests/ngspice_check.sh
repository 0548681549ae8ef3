#!/usr/bin/env bash
# Tests of spice_run in benches/ngspice.sh: a clean deck passes, a missing include and a control
# script on a missing vector fail even where ngspice exits 0.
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
