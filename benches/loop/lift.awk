# Lift of vctrl when the tank starts, from a short run with vctrl and the filter's
# zero node both started at start (V) and the pump off. The varactors put a charge
# on vctrl that C2 and the varactors hold at first and that drains into C1 through
# R1. Charge is kept, so over a window after start-up
#     vctrl - start = lift - ratio * (zero - start)
# with ratio the capacitance of C1 over that on vctrl. A straight-line fit over the
# window gives the lift, the rise vctrl would have if none had drained, and the ratio.
# Settings: start (V), from and to (s), and the columns vctrl and zero.

function fail(message) {
    print "lift: " message > "/dev/stderr"
    failed = 1
    exit 1
}

BEGIN {
    number = "^[-+]?([0-9]+\\.?[0-9]*|\\.[0-9]+)([eE][-+]?[0-9]+)?$"
    if (start == "" || from == "" || to == "") fail("start, from and to must be given")
    if (!(to > from)) fail("the window must end after it starts")
    if (vctrl == "") vctrl = "v(xtop.vctrl)"
    if (zero == "") zero = "v(xtop.xlf.zero)"
    least_samples = 100
}

NR == 1 {
    for (k = 1; k <= NF; k++) column[$k] = k
    if (!("time" in column) || !(vctrl in column) || !(zero in column))
        fail("no time, " vctrl " or " zero " column in " FILENAME)
    next
}

{
    t = $(column["time"])
    v = $(column[vctrl])
    z = $(column[zero])
    if (t !~ number || v !~ number || z !~ number) fail("line " NR " of " FILENAME " is not numbers")
    t += 0
    if (n > 0 && t <= last_t) fail("time does not increase at line " NR " of " FILENAME)
    last_t = t
    n++
    if (t < from || t > to) next

    # weighted by the time step, so the ripple's mean over the window is taken
    if (inside) {
        w = t - window_t
        x = 0.5 * (z + window_z) - start
        y = 0.5 * (v + window_v) - start
        sw += w; sx += w * x; sy += w * y; sxx += w * x * x; sxy += w * x * y
    }
    inside++
    window_t = t; window_v = v; window_z = z
}

END {
    if (failed) exit 1
    if (n == 0) fail("no record")
    if (last_t < to) fail("the record ends at " last_t " s, before " to " s")
    if (inside < least_samples) fail("fewer than " least_samples " samples in the window")
    spread = sw * sxx - sx * sx
    if (!(spread > 0)) fail("the zero node did not move over the window")
    slope = (sw * sxy - sx * sy) / spread
    lift = (sy - slope * sx) / sw
    ratio = -slope
    # C1 over C2 and the varactors is near 21 in the filter as drawn
    if (!(ratio > 5 && ratio < 100)) fail(sprintf("C1 over the capacitance on vctrl came out at %.2f", ratio))
    printf "lift_mv = %.3f\nc1_ratio = %.2f\n", 1e3 * lift, ratio
}
