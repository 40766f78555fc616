# Varactor cells of samdip_vco in a netlist, printed as "slow tune": cells with the source, drain
# and well on vslow, and cells with them on tune, the gate on outp or outn. Every cell of both
# groups must be the same device, since the slow gain is taken from the tuning curve by their ratio.
function cell(name) {
    if (name == "") { bad = 1; exit 1 }
    if (device == "") device = name
    if (name != device) { bad = 1; exit 1 }
}

{ $0 = tolower($0); sub(/[ \t]*\$.*/, "") }
$1 == ".subckt" { inside = ($2 == "samdip_vco"); found = found || inside; next }
$1 == ".ends" { inside = 0; next }
!inside || $1 !~ /^x/ || NF < 6 || ($3 != "outp" && $3 != "outn") { next }
$2 == $4 && $2 == $5 && ($2 == "vslow" || $2 == "tune") {
    rest = $6
    for (k = 7; k <= NF; k++) rest = rest " " $k
    cell(rest)
    count[$2]++
}
END {
    if (bad || !found || !(count["vslow"] > 0) || !(count["tune"] > 0)) exit 1
    print count["vslow"], count["tune"]
}
