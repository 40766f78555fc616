function ramp(t, from, to) {
    # edge centred on t
    printf "+ %.6e %.4f %.6e %.4f\n", t - edge / 2, from, t + edge / 2, to > out
}

function level(name, value) {
    printf "V%s %s_source 0 %.4f\n", name, name, value > out
}

function bits(prefix, code,    i) {
    for (i = 0; i < 4; i++) {
        level(prefix i, (int(code / 2 ^ i) % 2) * vdd)
    }
}

# TIMING
BEGIN {
    period = 10e-9
    step_at = 2.0e-6
    step_ratio = 1.002
    dual_low = 1.5e-6
    stop = 3.5e-6
    edge = 50e-12
    release = 0.2e-6
    early = 1e-9
    logic_delay = 1e-9
    first_ref = 0.16e-6
    fit_from = 0.06e-6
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
    # STATIC CONTROLS
    bits("band", band)
    bits("trim", trim)
    level("plev0", 0)
    level("plev1", 0)
    level("pd", 0)

    if (mode == "prerun") {
        level("ref", 0)
        level("pump_en", 0)
        level("preset", vdd)
        level("dual", vdd)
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

    # REFERENCE
    rise = compared
    while (rise - period >= first_ref) rise -= period
    printf "Vref ref_source 0 PWL(0 0\n" > out
    while (rise < stop) {
        p = (rise >= step_at) ? period * step_ratio : period
        ramp(rise, 0, vdd)
        ramp(rise + p / 2, vdd, 0)
        rise += p
    }
    printf "+ )\n" > out

    # MODE CONTROLS
    printf "Vpump_en pump_en_source 0 PWL(0 0\n" > out
    ramp(control_at, 0, vdd)
    printf "+ )\n" > out
    printf "Vpreset preset_source 0 PWL(0 %.4f\n", vdd > out
    ramp(control_at, vdd, 0)
    printf "+ )\n" > out
    printf "Vdual dual_source 0 PWL(0 %.4f\n", vdd > out
    ramp(dual_low, vdd, 0)
    printf "+ )\n" > out

    if (out_plan != "") {
        printf "release_s %.6e\ncompared_s %.6e\nfeedback_predicted_s %.6e\nfeedback_period_s %.6e\n", \
            control_at, compared, feedback_first, slope > out_plan
    }
}
