# Tuning table "level,vctrl_v,freq_hz" with a header: the frequency at vctrl v, straight between
# the two points about it, or from the end pair beyond the table. vctrl and frequency must rise.
NR == 1 { next }
NF != 3 || $2 !~ /^[0-9.]+([eE][-+]?[0-9]+)?$/ || $3 !~ /^[0-9.]+([eE][-+]?[0-9]+)?$/ { bad = 1; exit 1 }
n > 0 && !($2 > vctrl[n] && $3 > freq[n]) { bad = 1; exit 1 }
{ n++; vctrl[n] = $2 + 0; freq[n] = $3 + 0 }
END {
    if (bad || n < 2) exit 1
    k = 1
    while (k < n - 1 && vctrl[k + 1] < v) k++
    f = freq[k] + (v - vctrl[k]) * (freq[k + 1] - freq[k]) / (vctrl[k + 1] - vctrl[k])
    if (!(f > 0)) exit 1
    printf "%.6e\n", f
}
