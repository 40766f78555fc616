#!/bin/bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
top="$root/analog/samdip_top.spice"

blocks=" "
for arg in "$@"; do
    case "$arg" in
        all) blocks=" bias vco divq c2c div16 pfd cp lf " ;;
        bias|vco|divq|c2c|div16|pfd|cp|lf) blocks="$blocks$arg " ;;
        *) echo "usage: make_top.sh [all | bias vco divq c2c div16 pfd cp lf]..." >&2
           echo "writes samdip_top with the named blocks behavioural" >&2
           exit 2 ;;
    esac
done

awk -v blocks="$blocks" '
    # instance lines end in their cell name
    /^x/ && $NF ~ /^samdip_/ {
        cell = $NF
        sub(/^samdip_/, "", cell)
        if (index(blocks, " " cell " ") > 0) $NF = $NF "_beh"
    }
    { print }
' "$top"
