# Each state holds a trim code, a control voltage and a pump state: "up" opens both
# DN switches so vctrl takes UP alone, "net" steers both sides into vctrl (the reset
# overlap), "idle" steers both into the idle node. A measurement averages the held
# source's current over 30 ns ending 2 ns before the state ends, and the 30 ns
# before that as a check that the state has settled.

function state(end, code, control, mode, tag) {
    count++
    state_end[count] = end; state_code[count] = code
    state_control[count] = control; state_mode[count] = mode; state_tag[count] = tag
}

function level(signal, k,    mode, bit) {
    mode = state_mode[k]
    if (signal == "up" || signal == "dn") return (mode == "idle" ? "0" : "{vdd}")
    if (signal == "upb") return (mode == "idle" ? "{vdd}" : "0")
    if (signal == "dnb") return (mode == "net" ? "0" : "{vdd}")
    if (signal == "hold") return state_control[k]
    bit = substr(signal, 5) + 0
    return (int(state_code[k] / 2 ^ bit) % 2 ? "{vdd}" : "0")
}

# Power-up ramp over 100 ns, then a 1 ns edge into each new level
function waveform(signal,    k, text, now, next_level) {
    now = level(signal, 1)
    text = "0 0 100n " now
    for (k = 2; k <= count; k++) {
        next_level = level(signal, k)
        if (next_level != now) {
            text = text sprintf(" %dn %s %dn %s", state_end[k - 1], now, state_end[k - 1] + 1, next_level)
            now = next_level
        }
    }
    return text
}

function every_state(    code, j) {
    # UP at every code and 0.85 V
    state(600, 0, 0.85, "up", "UP 0 0.85")
    for (code = 1; code < 16; code++)
        state(600 + 200 * code, code, 0.85, "up", "UP " code " 0.85")

    # the operating code over the control window, the first state longer for the code change
    end = 3600
    for (j = 1; j <= 3; j++) {
        end += (j == 1 ? 400 : 300)
        state(end, trim, controls[j], "net", "NET " trim " " controls[j])
        end += 100
        state(end, trim, controls[j], "up", "UP " trim " " controls[j])
    }

    # pump idle
    end += 300
    state(end, trim, 0.85, "idle", "IDLE " trim " 0.85")
}

# A mismatch sample takes UP at the operating code alone, which the detector-pump gain reads
function sample_states(    j) {
    for (j = 1; j <= 3; j++) {
        end = 300 + 300 * j
        state(end, trim, controls[j], "up", "UP " trim " " controls[j])
    }
}

BEGIN {
    if (trim !~ /^[0-9]+$/ || trim > 15 || sample !~ /^[01]$/ || out_measures == "") {
        print "currents.awk: set trim (0 to 15), sample (0 or 1) and out_measures" > "/dev/stderr"
        exit 1
    }

    split("0.5 0.85 1.2", controls, " ")
    if (sample == 1)
        sample_states()
    else
        every_state()

    split("up upb dn dnb trim0 trim1 trim2 trim3 hold", signals, " ")
    for (s = 1; s <= 9; s++)
        printf "s|@%s@|%s|\n", toupper(signals[s]), waveform(signals[s])
    printf "s|@STOP@|%dn|\n", end

    for (k = 1; k <= count; k++) {
        printf "meas tran late%d avg i(Vhold) from=%dn to=%dn\n", k, state_end[k] - 32, state_end[k] - 2 > out_measures
        printf "meas tran early%d avg i(Vhold) from=%dn to=%dn\n", k, state_end[k] - 62, state_end[k] - 32 > out_measures
        printf "echo %s $&late%d $&early%d\n", state_tag[k], k, k > out_measures
    }
}
