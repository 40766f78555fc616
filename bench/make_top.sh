#!/bin/bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
top="$root/analog/samdip_top.spice"

fast=0
blocks=" "
for arg in "$@"; do
    case "$arg" in
        all) blocks=" bias vco divq c2c div16 pfd cp lf " ;;
        fast) fast=1 ;;
        bias|vco|divq|c2c|div16|pfd|cp|lf) blocks="$blocks$arg " ;;
        *) echo "usage: make_top.sh [all | bias vco divq c2c div16 pfd cp lf]... [fast]" >&2
           echo "writes samdip_top with the named blocks behavioural; fast folds the oscillator," >&2
           echo "both dividers and the buffers into one phase integrator" >&2
           exit 2 ;;
    esac
done

awk -v blocks="$blocks" -v fast="$fast" '
    # instance lines end in their cell name
    /^x/ && $NF ~ /^samdip_/ {
        cell = $NF
        sub(/^samdip_/, "", cell)
        if (fast && cell ~ /^(vco|divq|c2c|div16)$/) {
            if (cell == "vco") {
                print "xvcofb vdd vss vctrl band0 band1 band2 band3 ib_vco pd fbclk samdip_vcofb_beh"
                print "Rclki clk_i vss 1meg"
                print "Rclkq clk_q vss 1meg"
                for (n = split("ib_divq ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3", spare, " "); n > 0; n--)
                    print "R" spare[n] " " spare[n] " vss 30k"
            }
            next
        }
        if (index(blocks, " " cell " ") > 0) $NF = $NF "_beh"
    }
    fast && /^(XMdummy|Cw(outp|outn|ip|in|qp|qn|clkfb|clkdummy|ibdivq|ibc2c))/ { next }
    { print }
' "$top"
