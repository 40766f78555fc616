# Kick phases in radians, one a line and sorted: n of them, with no gap in the cycle wider than
# three kick steps.
$1 !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ || $1 < 0 || $1 >= 6.2831853 { bad = 1; exit 1 }
NR == 1 { first = $1 }
NR > 1 && $1 - last > gap { gap = $1 - last }
{ last = $1; count++ }
END {
    if (bad || count != n) exit 1
    if (first + 6.2831853 - last > gap) gap = first + 6.2831853 - last
    if (gap > 3 * 6.2831853 / n) exit 1
}
