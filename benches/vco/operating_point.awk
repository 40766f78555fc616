# Operating band and its 3.2 GHz control voltage from bands.csv (band,vctrl,freq_hz), with -v vdd.
# BAND keeps the nearest band at or above 3.2 GHz at the mid preset, and the nearest of all when
# none reaches it. Each band's curve is piecewise linear through its points, as in the loop model.
function bad(message) { print "vco: " message > "/dev/stderr"; failed = 1; exit 1 }
function number(value) { return value ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ }

# k is the segment below x on the points of band b, the end segments extended
function segment(b, x, axis,    k) {
    for (k = 1; k < points - 1; k++)
        if (x < (axis == "v" ? v[k] : f[b, k])) break
    return k - 1
}
function at(b, x,    k) {
    k = segment(b, x, "v")
    return f[b, k] + (f[b, k + 1] - f[b, k]) * (x - v[k]) / (v[k + 1] - v[k])
}
function solve(b, y,    k) {
    k = segment(b, y, "f")
    return v[k] + (v[k + 1] - v[k]) * (y - f[b, k]) / (f[b, k + 1] - f[b, k])
}

BEGIN {
    FS = ","
    target = 3.2e9
    if (!number(vdd) || vdd <= 0) bad("no supply given")
    mid = 0.47 * vdd    # the preset ladder's mid tap
}
NR == 1 { if ($0 != "band,vctrl,freq_hz") bad("header is not band,vctrl,freq_hz"); next }
{
    if (NF != 3 || $1 !~ /^[0-9]+$/ || $1 > 15 || !number($2) || !number($3) || $3 <= 0) bad("garbled row: " $0)
    if (($1 + 0, $2 + 0) in freq) bad("band " $1 " given twice at vctrl " $2)
    freq[$1 + 0, $2 + 0] = $3 + 0
    level[$2 + 0] = 1
    band[$1 + 0] = 1
    rows++
}

END {
    if (failed) exit 1
    if (NR == 0) bad("empty band table")
    points = 0
    for (x in level) v[points++] = x + 0
    for (i = 1; i < points; i++)
        for (j = i; j > 0 && v[j - 1] > v[j]; j--) { t = v[j]; v[j] = v[j - 1]; v[j - 1] = t }
    bands = 0
    for (b in band) bands++
    if (points < 2 || bands != 16 || rows != 16 * points) bad("expected 16 bands at the same two or more control voltages")
    for (b = 0; b < 16; b++)
        for (k = 0; k < points; k++) {
            if (!((b, v[k]) in freq)) bad("band " b " has no point at vctrl " v[k])
            f[b, k] = freq[b, v[k]]
            if (k > 0 && f[b, k] <= f[b, k - 1]) bad("band " b " does not rise with vctrl")
        }

    best = -1; above = -1
    for (b = 0; b < 16; b++) {
        offset = at(b, mid) - target
        miss = offset < 0 ? -offset : offset
        if (best < 0 || miss < best_miss) { best = b; best_miss = miss }
        if (offset >= 0 && (above < 0 || offset < above_miss)) { above = b; above_miss = offset }
    }
    kept = above >= 0 ? above : best
    printf "supply_band = %d\nsupply_vctrl_v = %.4f\n", kept, solve(kept, target)
}
