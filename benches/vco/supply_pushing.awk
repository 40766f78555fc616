# Supply pushing from two runs at the operating point, lines of
# SUPPLY vdd_v freq_hz tail_v tank_cm_v swing_v, one run below and one above the corner's supply
function bad(message) { print "vco: " message > "/dev/stderr"; failed = 1; exit 1 }
function number(value) { return value ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ }

$1 == "SUPPLY" {
    if (NF != 6) bad("garbled " $0)
    for (k = 2; k <= 6; k++) if (!number($k)) bad("garbled " $0)
    if ($2 <= 0 || $3 <= 0) bad("garbled " $0)
    n++
    supply[n] = $2; freq[n] = $3; tail[n] = $4; common[n] = $5; swing[n] = $6
}

END {
    if (failed) exit 1
    if (n != 2) bad("expected 2 supply runs, got " n + 0)
    low = supply[1] < supply[2] ? 1 : 2
    high = 3 - low
    step = supply[high] - supply[low]
    if (step < 1e-3) bad("the two supply runs are less than 1 mV apart")
    printf "supply_pushing_mhz_per_v = %.1f\n", (freq[high] - freq[low]) / step / 1e6
    printf "supply_tank_cm_per_v = %.3f\n", (common[high] - common[low]) / step
    printf "supply_tail_vds_v = %.4f\nsupply_swing_v = %.4f\n", tail[low], swing[low]
}
