#!/usr/bin/env bash
set -u
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

# FILTERS OF KNOWN THRESHOLDS
# Behavioural comparators, each with its hysteresis held by a 1 ns delay of its output
echo ".param vdd=1.8" > "$work/header.spice"
filter() {
    local name=$1 low=$2 high=$3
    cat > "$work/$name.spice" <<NETLIST
.subckt samdip_lf vdd vss vctrl preset plev0 plev1 pd $low $high
Bl vlow_out vss V = v(vctrl,vss) < (v(ld,vss) > 0.9 ? 0.62 : 0.60) ? 1.8 : 0
Rl vlow_out ld 1k
Cl ld vss 1p
Bh vhigh_out vss V = v(vctrl,vss) > (v(hd,vss) > 0.9 ? 1.08 : 1.10) ? 1.8 : 0
Rh vhigh_out hd 1k
Ch hd vss 1p
.ends samdip_lf
NETLIST
}
filter good vlow_out vhigh_out
filter swapped vhigh_out vlow_out
filter stuck vlow_out vhigh_stuck

expect_fail() {
    local what=$1
    shift
    if "$@" > "$work/out.txt" 2>&1; then
        echo "FAIL: $what was accepted"
        failures=$((failures + 1))
    else
        echo "ok: $what fails"
    fi
}

# KNOWN ANSWER
if bash "$here/window.sh" "$work/header.spice" "$work/good.spice" 1.8 "$work/good" > "$work/good.txt" 2>&1; then
    if awk '{ want["window_low_v"] = 0.60; want["window_low_clear_v"] = 0.62; want["window_high_v"] = 1.10
              want["window_high_clear_v"] = 1.08 }
            $1 in want && $2 == "=" { d = $3 - want[$1]; if (d < 0) d = -d; if (d > 0.002) exit 1; n++ }
            END { exit n == 4 ? 0 : 1 }' "$work/good.txt"; then
        echo "ok: four trip points within 2 mV"
    else
        echo "FAIL: trip points off:"; cat "$work/good.txt"
        failures=$((failures + 1))
    fi
else
    echo "FAIL: the known filter did not measure:"; cat "$work/good.txt"
    failures=$((failures + 1))
fi

# WRONG INPUTS
expect_fail "outputs swapped" bash "$here/window.sh" "$work/header.spice" "$work/swapped.spice" 1.8 "$work/swapped"
expect_fail "vhigh never rising" bash "$here/window.sh" "$work/header.spice" "$work/stuck.spice" 1.8 "$work/stuck"
expect_fail "a missing netlist" bash "$here/window.sh" "$work/header.spice" "$work/none.spice" 1.8 "$work/none"
expect_fail "a supply that is not a number" bash "$here/window.sh" "$work/header.spice" "$work/good.spice" 1.8V "$work/bad"

[ "$failures" -eq 0 ] && echo "test_window: all passed" || echo "test_window: $failures failed"
exit $((failures > 0))
