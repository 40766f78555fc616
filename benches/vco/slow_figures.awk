# Slow-path figures from the drift and integrator logs, in that order on the command line.
# Every expected line must be there with numbers, else the script fails.
function bad(message) { print "vco: " message > "/dev/stderr"; failed = 1; exit 1 }
function number(value) { return value ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ }

$1 == "SLOWGAIN" { if (!number($2) || !number($3)) bad("garbled " $0); gain[$2 + 0 > 0] = $3; ngain++ }
$1 == "HOLD" && NF == 7 {
    for (k = 2; k <= 7; k++) if (!number($k)) bad("garbled " $0)
    nhold++
    if (nhold == 1 || $7 < margin) margin = $7
    vslow[$2] = $6
}
$1 == "SPAN" {
    for (k = 2; k <= 7; k++) if (!number($k)) bad("garbled " $0)
    if ($6 + 0 < 0.8) low[$2] = $7; else high[$2] = $7
    nspan++
}
$1 == "KEPT" { if (!number($5)) bad("garbled " $0); kept[$2] = $5; nkept++ }
$1 == "RATE" { if (!number($2) || !number($3)) bad("garbled " $0); rate[$2 + 0 > 0] = $3; nrate++ }
$1 == "SLEW" {
    if (!number($2) || !number($3)) bad("garbled " $0)
    value = $3 < 0 ? -$3 : $3
    if (nslew++ == 0 || value > slew) slew = value
}
$1 == "NOISE" { if (!number($2) || !number($3)) bad("garbled " $0); noise10k = $2; noise1m = $3; nnoise++ }
$1 == "HOLD" && NF == 4 {
    for (k = 2; k <= 4; k++) if (!number($k)) bad("garbled " $0)
    tap = $2; settle = $3; pdcurrent = $4; nsettle++
}
$1 == "OFFSET" {
    for (k = 2; k <= 4; k++) if (!number($k)) bad("garbled " $0)
    offset[$2 + 0, $3] = $4; levels[$3] = 1; noffset++
}

END {
    if (failed) exit 1
    if (ngain != 2 || nhold != 2 || nspan != 4 || nkept != 2 || nrate != 2 || nslew != 2 || nnoise != 1 || nsettle != 1 || noffset != 9)
        bad("expected 2 gain, 2 hold, 4 span, 2 band, 2 rate, 2 slew, 1 noise, 1 settling and 9 offset results")
    if (gain[1] <= gain[0]) bad("the frequency did not rise with vslow")
    if (rate[1] <= rate[0]) bad("vslow did not rise faster with vctrl above mid")
    printf "slow_gain_mhz_per_v = %.1f\n", (gain[1] - gain[0]) / 0.1 / 1e6
    printf "drift_margin_mv = %.1f\n", margin
    printf "drift_band_cold = %d\ndrift_band_hot = %d\n", kept[0], kept[1]
    printf "drift_vslow_hot_v = %.4f\ndrift_vslow_cold_v = %.4f\n", vslow[0], vslow[1]
    printf "slow_span_cold_pct = %.2f\nslow_span_hot_pct = %.2f\n", 100 * (high[0] / low[0] - 1), 100 * (high[1] / low[1] - 1)
    printf "slow_time_us = %.0f\n", 0.08 / (rate[1] - rate[0]) * 1e6
    printf "slow_slew_v_per_s = %.1f\n", slew
    printf "slow_noise_10k_nv = %.2f\nslow_noise_1m_nv = %.4f\n", 1e9 * noise10k, 1e9 * noise1m
    printf "slow_mid_v = %.4f\nslow_min_v = 0.3\nslow_max_v = 1.3\n", tap
    printf "slow_settle_mv = %.2f\nslow_pd_current_na = %.2f\n", settle, pdcurrent
    n = 0
    for (key in offset) {
        split(key, part, SUBSEP)
        value = offset[key] < 0 ? -offset[key] : offset[key]
        if (n++ == 0 || value > worst) worst = value
    }
    shift = 0
    for (v in levels) {
        if (!((27, v) in offset) || !((105, v) in offset)) bad("no offset at 27 and 105 C for vslow " v)
        d = offset[105, v] - offset[27, v]
        if (d < 0) d = -d
        if (d > shift) shift = d
    }
    printf "slow_offset_mv = %.2f\nslow_offset_temp_shift_mv = %.2f\n", worst, shift
}
