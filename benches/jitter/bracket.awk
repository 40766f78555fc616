# Bisection bands, "band frequency" a line and sorted by band: the frequency must fall with the
# code, and two neighbours must lie either side of 3.2 GHz unless the nearest band is an end one.
$1 !~ /^[0-9]+$/ || $2 !~ /^[0-9.]+([eE][-+]?[0-9]+)?$/ { bad = 1; exit 1 }
NR > 1 && $2 >= last { bad = 1; exit 1 }
NR > 1 && $1 == band + 1 && last >= 3.2e9 && $2 < 3.2e9 { bracket = 1 }
{ band = $1; last = $2; if (NR == 1) { lowest = $1; first = $2 } }
END {
    if (bad || NR == 0) exit 1
    if (!bracket && !(last >= 3.2e9 && band == 15) && !(first < 3.2e9 && lowest == 0)) exit 1
}
