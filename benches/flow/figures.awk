function fail(message) {
    print "flow: " message > "/dev/stderr"
    failed = 1
    exit 1
}

function number(text) {
    return text ~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/
}

BEGIN {
    if (ARGC != 3) fail("usage: figures.awk ROUTE_METRICS CORNER_REPORT")
    wanted = split(corners, names, " ")
    if (!wanted) fail("no corners named")
}

# DETAILED ROUTE
# The router runs again after antenna repair and writes the count again, so the last
# one is the layout's.
FILENAME == ARGV[1] && /"detailedroute__route__drc_errors"[[:space:]]*:/ {
    value = $0
    sub(/.*"detailedroute__route__drc_errors"[[:space:]]*:[[:space:]]*/, "", value)
    sub(/[[:space:]]*,?[[:space:]]*$/, "", value)
    if (value !~ /^[0-9]+$/) fail("unparsed route metric in " FILENAME ": " $0)
    violations = value
}

# SLACK BY CORNER
# A slack this large is OpenSTA's infinity, which means no path was checked.
FILENAME == ARGV[2] && NF > 0 {
    if (NF != 6 || $1 != "corner" || $3 != "setup_slack" || $5 != "hold_slack" || !number($4) || !number($6))
        fail("unparsed line in " FILENAME ": " $0)
    if ($2 in setup) fail("corner " $2 " given twice in " FILENAME)
    if ($4 > 1e6 || $4 < -1e6 || $6 > 1e6 || $6 < -1e6) fail("no path checked at corner " $2)
    setup[$2] = $4 + 0
    hold[$2] = $6 + 0
}

END {
    if (failed) exit 1
    if (violations == "") fail("no detailedroute__route__drc_errors in " ARGV[1])
    for (k = 1; k <= wanted; k++) {
        corner = names[k]
        if (!(corner in setup)) fail("no corner " corner " in " ARGV[2])
        if (k == 1 || setup[corner] < setup_worst) setup_worst = setup[corner]
        if (k == 1 || hold[corner] < hold_worst) hold_worst = hold[corner]
    }
    for (corner in setup) {
        known = 0
        for (k = 1; k <= wanted; k++) if (names[k] == corner) known = 1
        if (!known) fail("unexpected corner " corner " in " ARGV[2])
    }
    printf "route_violations = %d\n", violations
    printf "setup_slack_ns = %.4f\n", setup_worst
    printf "hold_slack_ns = %.4f\n", hold_worst
}
