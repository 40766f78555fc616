# SCAN, IN MHZ
FMAX_START_MHZ=2800
FMAX_STEP_MHZ=800
FMAX_TOP_MHZ=20400
FMAX_BOTTOM_MHZ=1200
FMAX_HALVINGS=5

# The probe prints 1 where the divider divides and 0 where it does not, and anything else
# or a non-zero exit stops the search
fmax_verdict() {
    local answer
    answer=$("$1" "$2") || { echo "fmax: the probe failed at $2 MHz" >&2; return 1; }
    case $answer in
        0 | 1) echo "$answer" ;;
        *) echo "fmax: the probe printed '$answer' at $2 MHz" >&2; return 1 ;;
    esac
}

# Upper edge of the dividing range in MHz, or 0 where it divides nowhere down to the bottom
fmax_search() {
    local probe=$1 pass=0 fail=0 frequency answer middle halving

    # COARSE SCAN
    # Up from the start to the first miss, or down from it to the first hit
    answer=$(fmax_verdict "$probe" "$FMAX_START_MHZ") || return 1
    if [ "$answer" -eq 1 ]; then
        pass=$FMAX_START_MHZ
        frequency=$((FMAX_START_MHZ + FMAX_STEP_MHZ))
        while [ "$frequency" -le "$FMAX_TOP_MHZ" ]; do
            answer=$(fmax_verdict "$probe" "$frequency") || return 1
            if [ "$answer" -eq 0 ]; then
                fail=$frequency
                break
            fi
            pass=$frequency
            frequency=$((frequency + FMAX_STEP_MHZ))
        done
        if [ "$fail" -eq 0 ]; then
            echo "fmax: divides up to $FMAX_TOP_MHZ MHz, the top of the scan, so its edge is not found" >&2
            return 1
        fi
    else
        fail=$FMAX_START_MHZ
        frequency=$((FMAX_START_MHZ - FMAX_STEP_MHZ))
        while [ "$frequency" -ge "$FMAX_BOTTOM_MHZ" ]; do
            answer=$(fmax_verdict "$probe" "$frequency") || return 1
            if [ "$answer" -eq 1 ]; then
                pass=$frequency
                break
            fi
            fail=$frequency
            frequency=$((frequency - FMAX_STEP_MHZ))
        done
        if [ "$pass" -eq 0 ]; then
            echo 0
            return 0
        fi
    fi

    # HALVINGS
    for ((halving = 0; halving < FMAX_HALVINGS; halving++)); do
        middle=$(((pass + fail) / 2))
        answer=$(fmax_verdict "$probe" "$middle") || return 1
        if [ "$answer" -eq 1 ]; then
            pass=$middle
        else
            fail=$middle
        fi
    done
    echo "$pass"
}
