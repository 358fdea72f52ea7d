# ----------------------------------------------------------------------------
# times.awk   CPU minutes of a shell from the output of its times builtin
# ----------------------------------------------------------------------------

# Usage: awk -v wall=SECONDS -f .ci/times.awk FILE
# FILE holds the two lines of bash's times: the shell's user and system time,
# then those of every process it waited for, each as 1m2.345s. It prints the
# sum of all four in minutes beside the wall minutes, and exits 1 on any
# other input.

function seconds(text,    part) {
    if (text !~ /^[0-9]+m[0-9]+(\.[0-9]+)?s$/)
        bad = 1
    split(text, part, "m")
    sub("s", "", part[2])
    return part[1] * 60 + part[2]
}

NF == 2 { total += seconds($1) + seconds($2); lines++; next }
{ bad = 1 }

END {
    if (lines != 2 || bad || wall !~ /^[0-9]+$/) {
        print "times.awk: cannot read the shell's times"
        exit 1
    }
    printf "%-14s %7.1f CPU min %7.1f min wall\n", "whole .ci/run", total / 60, wall / 60
}
