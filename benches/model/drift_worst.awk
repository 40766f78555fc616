# Worst drifted bandwidth, peaking and slow-path rails over the outputs of samdip-model drift,
# one file per pair; -v pairs=N gives how many files must come. Each file must print every
# figure once with a number.
function bad(message) { print "model: " message > "/dev/stderr"; failed = 1; exit 1 }
function number(value) { return value ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ }

FNR == 1 { files++ }
$2 == "=" && $1 ~ /^drift_(bw_mhz_min|bw_mhz_max|peaking_db|rails)$/ {
    if (!number($3)) bad("garbled " $0 " in " FILENAME)
    if (seen[FILENAME, $1]++) bad($1 " twice in " FILENAME)
    value = $3 + 0
    count[$1]++
    if ($1 == "drift_bw_mhz_min" && (count[$1] == 1 || value < low)) low = value
    if ($1 == "drift_bw_mhz_max" && (count[$1] == 1 || value > high)) high = value
    if ($1 == "drift_peaking_db" && (count[$1] == 1 || value > peaking)) peaking = value
    if ($1 == "drift_rails") rails += value
}

END {
    if (failed) exit 1
    if (!(pairs > 0) || files != pairs) bad("expected " pairs " drift outputs, read " files)
    if (count["drift_bw_mhz_min"] != pairs || count["drift_bw_mhz_max"] != pairs || count["drift_peaking_db"] != pairs \
        || count["drift_rails"] != pairs)
        bad("a drift output lacks drift_bw_mhz_min, drift_bw_mhz_max, drift_peaking_db or drift_rails")
    if (low > high) bad("drift_bw_mhz_min above drift_bw_mhz_max")
    printf "drift_bw_mhz_min = %.4f\ndrift_bw_mhz_max = %.4f\ndrift_peaking_db = %.4f\ndrift_rails = %d\n", low, high, peaking, rails
}
