# "SLOW f density" lines of the slow path's noise deck, the tag already gone, into rows of the
# sources table: 38 offsets from 10 kHz to 50.1 MHz, rising, with positive densities in V^2/Hz.
function bad() { failed = 1; exit 1 }

NF != 2 || $1 !~ /^[0-9.]+([eE][-+]?[0-9]+)?$/ || $2 !~ /^[0-9.]+([eE][-+]?[0-9]+)?$/ { bad() }
!($2 > 0) || (NR > 1 && !($1 > last)) { bad() }
NR == 1 && (($1 - 1e4) / 1e4 > 1e-6 || (1e4 - $1) / 1e4 > 1e-6) { bad() }
{ last = $1; rows[NR] = sprintf("%.6e,slow,slow_voltage,%.6e", $1, $2) }
END {
    if (failed || NR != 38 || last < 5e7) exit 1
    for (k = 1; k <= NR; k++) print rows[k]
}
