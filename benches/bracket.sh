# bracket_band TABLE TARGET MEASURE sets band to the band that BAND picks at the mid
# preset: of the bands at or above TARGET (Hz) the nearest, and the nearest of all
# where none reaches it. MEASURE is called with the bands that TABLE (band,freq_hz
# lines) still lacks and must append one line for each.
#
# The frequency falls with the code and 1/f^2 is nearly straight in it, so bands 3
# and 12 predict the crossing. The pair either side of it is then measured and
# confirmed, moving one band at a time where the prediction missed. With a falling
# curve this is the band a search of all 16 gives, so every measured band must run
# slower than the one below it.
bracket_band() {
    local table=$1 target=$2 measure=$3 lower verdict step
    band=""
    [ -f "$table" ] || : > "$table"

    # PREDICTION
    bracket_measure "$table" "$measure" 3 12 || return 1
    lower=$(awk -v a="$(bracket_freq "$table" 3)" -v b="$(bracket_freq "$table" 12)" -v f="$target" 'BEGIN {
        x = 3 + 9 * (1 / f^2 - 1 / a^2) / (1 / b^2 - 1 / a^2)
        x = int(x >= 0 ? x : -1)
        print (x < 0 ? 0 : x > 14 ? 14 : x) }')

    # CONFIRMATION
    for step in $(seq 16); do
        bracket_measure "$table" "$measure" "$lower" $((lower + 1)) || return 1
        verdict=$(awk -v high="$(bracket_freq "$table" "$lower")" -v low="$(bracket_freq "$table" $((lower + 1)))" \
            -v f="$target" -v b="$lower" 'BEGIN {
                if (high < f) print (b == 0 ? "band 0" : "down")
                else if (low >= f) print (b == 14 ? "band 15" : "up")
                else print "band", b }')
        case "$verdict" in
            down) lower=$((lower - 1)) ;;
            up) lower=$((lower + 1)) ;;
            band*) band=${verdict#band }; break ;;
        esac
    done
    if [ -z "$band" ]; then
        echo "bracket_band: no band brackets $target Hz, see $table" >&2
        return 1
    fi

    sort -t, -k1,1n "$table" | awk -F, '$1 ~ /^[0-9]+$/ {
            if (n++ && !($2 < last)) { print "band " $1 " does not run below band " code; exit 1 }
            code = $1; last = $2 }' >&2 \
        || { echo "bracket_band: the frequency does not fall with the band code, see $table" >&2; return 1; }
}

# bracket_measure TABLE MEASURE BAND...: runs MEASURE on the bands TABLE lacks
bracket_measure() {
    local table=$1 measure=$2 todo=() b
    shift 2
    for b in "$@"; do
        grep -q "^$b," "$table" || todo+=("$b")
    done
    [ ${#todo[@]} -gt 0 ] || return 0
    "$measure" "${todo[@]}" || return 1
    for b in "${todo[@]}"; do
        bracket_freq "$table" "$b" > /dev/null || return 1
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
