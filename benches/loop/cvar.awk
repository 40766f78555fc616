# Capacitance that the oscillator's vctrl pin shows while the tank runs, from two
# records alike but for a step of the control voltage: the change of the mean charge
# into the pin over the change of the mean vctrl, each taken against the held record,
# whose own slow wander then drops out. Each mean is over whole oscillator cycles, so
# the second harmonic that the varactors push onto vctrl drops out too.
# Files: the stepped record, then the held one. Settings: step_at, settle, from (s).

function fail(message) {
    print "cvar: " message > "/dev/stderr"
    failed = 1
    exit 1
}

# mean of x over a to b in record r, linear between samples
function window_mean(x, r, a, b,    k, slope, t0, t1, total) {
    total = 0
    for (k = 2; k <= n[r]; k++) {
        if (T[r, k] <= a || T[r, k - 1] >= b) continue
        slope = (x[r, k] - x[r, k - 1]) / (T[r, k] - T[r, k - 1])
        t0 = T[r, k - 1] < a ? a : T[r, k - 1]
        t1 = T[r, k] > b ? b : T[r, k]
        total += (x[r, k - 1] + slope * (0.5 * (t0 + t1) - T[r, k - 1])) * (t1 - t0)
    }
    return total / (b - a)
}

# Mean of vctrl and of the pin's charge over whole cycles before and after the step
function means(r,    k, crossing, before, after, first_before, last_before, first_after, last_after) {
    if (n[r] < 3) fail("no record in " name[r])
    before = 0; after = 0
    for (k = 2; k <= n[r]; k++) {
        if (!(D[r, k - 1] < 0 && D[r, k] >= 0)) continue
        crossing = T[r, k - 1] - D[r, k - 1] * (T[r, k] - T[r, k - 1]) / (D[r, k] - D[r, k - 1])
        if (crossing >= from && crossing <= step_at) {
            if (!before) first_before = crossing
            last_before = crossing
            before++
        } else if (crossing >= settle) {
            if (!after) first_after = crossing
            last_after = crossing
            after++
        }
    }
    if (before <= least_cycles || after <= least_cycles)
        fail("fewer than " least_cycles " oscillator cycles before or after the step in " name[r])
    rise_v[r] = window_mean(V, r, first_after, last_after) - window_mean(V, r, first_before, last_before)
    rise_q[r] = window_mean(Q, r, first_after, last_after) - window_mean(Q, r, first_before, last_before)
}

BEGIN {
    number = "^[-+]?([0-9]+\\.?[0-9]*|\\.[0-9]+)([eE][-+]?[0-9]+)?$"
    least_cycles = 8
    if (step_at == "" || settle == "") fail("step_at and settle must be given")
    if (from == "") from = 0
    if (ARGC != 3) fail("give the stepped record and the held one")
    split("time v(outp) v(outn) v(vctrl) i(vprobe)", wanted, " ")
}

FNR == 1 {
    r++
    name[r] = FILENAME
    split("", column)
    for (k = 1; k <= NF; k++) column[$k] = k
    for (k = 1; k <= 5; k++) if (!(wanted[k] in column)) fail("no column " wanted[k] " in " FILENAME)
    charge = 0
    next
}

{
    for (k = 1; k <= 5; k++) if ($(column[wanted[k]]) !~ number) fail("line " FNR " of " FILENAME " is not numbers")
    t = $(column["time"]) + 0
    m = n[r]
    if (m > 0 && t <= T[r, m]) fail("time does not increase at line " FNR " of " FILENAME)
    current = $(column["i(vprobe)"]) + 0
    if (m > 0) charge += 0.5 * (current + last_current) * (t - T[r, m])
    m = ++n[r]
    T[r, m] = t
    D[r, m] = $(column["v(outp)"]) - $(column["v(outn)"])
    V[r, m] = $(column["v(vctrl)"]) + 0
    Q[r, m] = charge
    last_current = current
}

END {
    if (failed) exit 1
    if (r != 2) fail("give the stepped record and the held one, each with a header line")
    means(1)
    means(2)
    step = rise_v[1] - rise_v[2]
    if (step * step < 1e-8) fail("vctrl moved by under 0.1 mV against the held record")
    capacitance = (rise_q[1] - rise_q[2]) / step
    if (!(capacitance > 0)) fail("charge and vctrl moved apart")
    printf "cvar_pf = %.4f\n", 1e12 * capacitance
}
