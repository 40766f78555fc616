function ramp(t, from, to) {
    # edge centred on t
    if (form == "alter") {
        if (t - edge / 2 <= pause) {
            printf "stimulus: an edge at %.6e s falls before the pause at %s s\n", t, pause > "/dev/stderr"
            exit 2
        }
        printf " %.6e %.4f %.6e %.4f", t - edge / 2, from, t + edge / 2, to > out
    } else {
        printf "+ %.6e %.4f %.6e %.4f\n", t - edge / 2, from, t + edge / 2, to > out
    }
}

function pwl_begin(name, start) {
    if (form == "alter")
        printf "alter @v%s[pwl] = [ 0 %s", name, start > out
    else
        printf "V%s %s_source 0 PWL(0 %s\n", name, name, start > out
}

function pwl_end() {
    printf (form == "alter" ? " ]\n" : "+ )\n") > out
}

function level(name, value) {
    if (form == "alter") return
    printf "V%s %s_source 0 %.4f\n", name, name, value > out
}

function bits(prefix, code,    i) {
    for (i = 0; i < 4; i++) {
        level(prefix i, (int(code / 2 ^ i) % 2) * vdd)
    }
}

# TIMING
# The acquire start is the loop deck's: presets held, the reference 1 ns early,
# dual mode until 1.5 us and a period step at 2.0 us. The track start, for runs
# that begin in lock, keeps the detector in tracking, the preset switch open and
# the reference steady; early, release, first_ref, fit_from, stop and the preset
# level (low, mid or high) can be given.
# With form=alter the loop stimulus comes as ngspice alter commands for a run paused
# at pause (s). They change the PWL sources alone, since the static levels are those
# of the pre-run, and every edge must fall after the pause.
BEGIN {
    period = 10e-9
    step_ratio = 1.002
    edge = 50e-12
    logic_delay = 1e-9
    if (start == "") start = "acquire"
    if (start != "acquire" && start != "track") {
        print "stimulus: start must be acquire or track" > "/dev/stderr"
        bad = 1
        exit 2
    }
    tracking = start == "track"
    if (early == "") early = 1e-9
    if (release == "") release = 0.2e-6
    if (first_ref == "") first_ref = 0.16e-6
    if (fit_from == "") fit_from = 0.06e-6
    if (stop == "") stop = 3.5e-6
    if (preset_level == "") preset_level = "mid"
    if (preset_level != "low" && preset_level != "mid" && preset_level != "high") {
        print "stimulus: preset_level must be low, mid or high" > "/dev/stderr"
        bad = 1
        exit 2
    }
    if (form != "" && form != "alter" || form == "alter" && (mode != "loop" || pause == "")) {
        print "stimulus: form=alter needs mode=loop and a pause time" > "/dev/stderr"
        bad = 1
        exit 2
    }
    dual_low = 1.5e-6
    step_at = tracking ? 1 : 2.0e-6
    out = "/dev/stdout"
    count = 0
}

# feedback rising edges of the pre-run, one a line
/^[ \t]*[-+0-9.eE]+[ \t]*$/ {
    if ($1 >= fit_from) {
        count++
        fb[count] = $1 + 0
    }
}

END {
    if (bad) exit 2

    # STATIC CONTROLS
    bits("band", band)
    bits("trim", trim)
    level("plev0", preset_level == "low" ? vdd : 0)
    level("plev1", preset_level == "high" ? vdd : 0)
    level("pd", 0)

    if (mode == "prerun") {
        level("ref", 0)
        level("pump_en", 0)
        level("preset", tracking ? 0 : vdd)
        level("dual", tracking ? 0 : vdd)
        exit 0
    }

    if (count < 4) {
        print "stimulus: too few feedback edges in the pre-run" > "/dev/stderr"
        exit 2
    }

    # FEEDBACK EDGE FIT
    sx = 0; sy = 0; sxx = 0; sxy = 0
    for (k = 1; k <= count; k++) {
        sx += k; sy += fb[k]; sxx += k * k; sxy += k * fb[k]
    }
    slope = (count * sxy - sx * sy) / (count * sxx - sx * sx)
    offset = (sy - slope * sx) / count

    # FIRST COMPARED EDGE
    # The logic raises pump_en just after a reference rising edge, the detector
    # releases on the falling edge after it, and the next rising edge is the
    # first one compared, placed early against the predicted feedback edge.
    k = int((release + early + period - offset) / slope)
    while (offset + slope * k < release + early + period) k++
    feedback_first = offset + slope * k
    compared = feedback_first - early
    control_at = compared - period + logic_delay

    if (form == "alter") printf "*ng_script\n.control\n" > out

    # REFERENCE
    rise = compared
    while (rise - period >= first_ref) rise -= period
    pwl_begin("ref", "0")
    while (rise < stop) {
        p = (rise >= step_at) ? period * step_ratio : period
        ramp(rise, 0, vdd)
        ramp(rise + p / 2, vdd, 0)
        rise += p
    }
    pwl_end()

    # MODE CONTROLS
    pwl_begin("pump_en", "0")
    ramp(control_at, 0, vdd)
    pwl_end()
    if (tracking) {
        level("preset", 0)
        level("dual", 0)
    } else {
        pwl_begin("preset", sprintf("%.4f", vdd))
        ramp(control_at, vdd, 0)
        pwl_end()
        pwl_begin("dual", sprintf("%.4f", vdd))
        ramp(dual_low, vdd, 0)
        pwl_end()
    }
    if (form == "alter") printf "echo loop stimulus loaded\n.endc\n" > out

    if (out_plan != "") {
        printf "release_s %.6e\ncompared_s %.6e\nfeedback_predicted_s %.6e\nfeedback_period_s %.6e\n", \
            control_at, compared, feedback_first, slope > out_plan
    }
}
