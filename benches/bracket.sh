# bracket_band TABLE TARGET MEASURE sets band to the band that BAND picks at the mid
# preset: of the bands at or above TARGET (Hz) the nearest, and the nearest of all
# where none reaches it. MEASURE is called with the bands that TABLE (band,freq_hz
# lines) still lacks and must append one line for each. The functions' own variables
# all begin with bracket_, so that MEASURE sees the caller's.
#
# The frequency falls with the code and 1/f^2 is nearly straight in it, so bands 3
# and 12 predict the crossing. The pair either side of it is then measured and
# confirmed, moving one band at a time where the prediction missed. With a falling
# curve this is the band a search of all 16 gives, so every measured band must run
# slower than the one below it.
bracket_band() {
    local bracket_table=$1 bracket_target=$2 bracket_command=$3 bracket_lower bracket_verdict bracket_round
    band=""
    [ -f "$bracket_table" ] || : > "$bracket_table"

    # PREDICTION
    bracket_measure "$bracket_table" "$bracket_command" 3 12 || return 1
    bracket_lower=$(awk -v a="$(bracket_freq "$bracket_table" 3)" -v b="$(bracket_freq "$bracket_table" 12)" \
        -v f="$bracket_target" 'BEGIN {
        x = 3 + 9 * (1 / f^2 - 1 / a^2) / (1 / b^2 - 1 / a^2)
        x = int(x >= 0 ? x : -1)
        print (x < 0 ? 0 : x > 14 ? 14 : x) }')

    # CONFIRMATION
    for bracket_round in $(seq 16); do
        bracket_measure "$bracket_table" "$bracket_command" "$bracket_lower" $((bracket_lower + 1)) || return 1
        bracket_verdict=$(awk -v high="$(bracket_freq "$bracket_table" "$bracket_lower")" \
            -v low="$(bracket_freq "$bracket_table" $((bracket_lower + 1)))" -v f="$bracket_target" -v b="$bracket_lower" 'BEGIN {
                if (high < f) print (b == 0 ? "band 0" : "down")
                else if (low >= f) print (b == 14 ? "band 15" : "up")
                else print "band", b }')
        case "$bracket_verdict" in
            down) bracket_lower=$((bracket_lower - 1)) ;;
            up) bracket_lower=$((bracket_lower + 1)) ;;
            band*) band=${bracket_verdict#band }; break ;;
        esac
    done
    if [ -z "$band" ]; then
        echo "bracket_band: no band brackets $bracket_target Hz, see $bracket_table" >&2
        return 1
    fi

    sort -t, -k1,1n "$bracket_table" | awk -F, '$1 ~ /^[0-9]+$/ {
            if (n++ && !($2 < last)) { print "band " $1 " does not run below band " code; exit 1 }
            code = $1; last = $2 }' >&2 \
        || { echo "bracket_band: the frequency does not fall with the band code, see $bracket_table" >&2; return 1; }
}

# bracket_measure TABLE MEASURE BAND...: runs MEASURE on the bands TABLE lacks
bracket_measure() {
    local bracket_table=$1 bracket_command=$2 bracket_todo=() bracket_code
    shift 2
    for bracket_code in "$@"; do
        grep -q "^$bracket_code," "$bracket_table" || bracket_todo+=("$bracket_code")
    done
    [ ${#bracket_todo[@]} -gt 0 ] || return 0
    "$bracket_command" "${bracket_todo[@]}" || return 1
    for bracket_code in "${bracket_todo[@]}"; do
        bracket_freq "$bracket_table" "$bracket_code" > /dev/null || return 1
    done
}

# bracket_freq TABLE BAND: the band's one frequency in TABLE, a positive number
bracket_freq() {
    awk -F, -v b="$2" '$1 == b { f = $2; n++ }
        END { if (n != 1 || f !~ /^[0-9.]+([eE][-+]?[0-9]+)?$/ || !(f > 0)) exit 1; print f }' "$1" \
        || { echo "bracket_band: band $2 has no single frequency in $1" >&2; return 1; }
}

# bracket_runs TABLE: how many bands TABLE holds
bracket_runs() {
    grep -c '^[0-9][0-9]*,' "$1"
}
