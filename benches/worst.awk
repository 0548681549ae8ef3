# Largest value of the figure "name = number" over every file given; exits 1 when a file lacks it
# or holds it garbled, so a missing run never reads as the best case.
BEGIN { if (name == "") { print "worst.awk: no -v name=FIGURE" > "/dev/stderr"; bad = 1; exit 1 } }
FNR == 1 { files++ }
$1 == name && $2 == "=" {
    if ($3 !~ /^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/ || NF != 3) {
        print "worst.awk: " FILENAME " line " FNR ": garbled " name > "/dev/stderr"
        bad = 1
        exit 1
    }
    found[FILENAME]++
    if (!(seen++) || $3 + 0 > worst) worst = $3 + 0
}
END {
    if (bad) exit 1
    for (i = 1; i < ARGC; i++)
        if (found[ARGV[i]] != 1) {
            print "worst.awk: " ARGV[i] ": " name " appears " found[ARGV[i]] + 0 " times, not once" > "/dev/stderr"
            exit 1
        }
    printf "%s = %.6g\n", name, worst
}
