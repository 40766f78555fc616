# Tail-current noise density from an ASCII raw file of ngspice .noise with one output per source.
# The input noise is the Norton current at the tail, and the sources of the tail current (the
# bias block, the mirror, its filter and the tail itself) are scaled by the same transimpedance.
# Writes offset_hz,value_a2_per_hz to csv and prints the density at 100 kHz, 1 MHz and 10 MHz.

function fail(message) {
    print "tail_noise: " message > "/dev/stderr"
    failed = 1
    exit 1
}

function source(label) {
    if (label ~ /\.msky130_fd_pr__[a-z0-9_]+\./ || label ~ /_(thermal|1overf)$/)
        return 0
    return label ~ /^onoise[._][a-z]+\.xbias\./ ||
           label ~ /^onoise[._][a-z]+\.xvco\.(xmdiode|xmpd|xmpdgate|xrfilter|xmfast|xmtail|xcfilter[0-9]*)\./
}

/^No\. Variables:/ { count = $3 }
/^No\. Points:/ { points = $3 }
/^Variables:/ { section = "variables"; next }
/^Values:/ { section = "values"; row = -1; next }
section == "variables" { label[$1] = $2; next }
section == "values" && NF > 0 {
    if (NF == 2) { row++; column = 0; value[row, 0] = $2 }
    else if (NF == 1) { column++; value[row, column] = $1 }
    else fail("unparsed line " NR)
    if ($NF !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) fail("no number on line " NR)
    next
}

END {
    if (failed) exit 1
    if (count == 0 || points == 0 || row + 1 != points) fail("no complete noise table")
    for (n = 0; n < count; n++) {
        if (label[n] == "frequency") frequency = n
        else if (label[n] == "inoise_spectrum") input = n
        else if (label[n] == "onoise_spectrum") output = n
        else if (source(label[n])) used[n] = 1
    }
    if (frequency == "" || input == "" || output == "") fail("frequency, inoise_spectrum or onoise_spectrum missing")
    if (length(used) == 0) fail("no tail-current source in the table")

    print "offset_hz,value_a2_per_hz" > csv
    for (r = 0; r < points; r++) {
        if (value[r, output] <= 0) fail("zero output noise at row " r)
        gain = value[r, input] / value[r, output]
        total = 0
        for (n in used) total += value[r, n] ^ 2
        density = total * gain ^ 2
        printf "%.6g,%.6e\n", value[r, frequency], density > csv
        f = value[r, frequency]
        for (target = 1e5; target <= 1e7; target *= 10)
            if (f > 0.9999 * target && f < 1.0001 * target) found[target] = sqrt(density)
    }
    if (!(1e5 in found) || !(1e6 in found) || !(1e7 in found)) fail("100 kHz, 1 MHz or 10 MHz missing")
    printf "%s_100k = %.4f\n%s_1m = %.4f\n%s_10m = %.4f\n", name, 1e9 * found[1e5], name, 1e9 * found[1e6], name, 1e9 * found[1e7]
}
