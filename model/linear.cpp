#include "model.hpp"

#include <cmath>

namespace samdip {

using Complex = std::complex<double>;

// Z(s): the R1-C1 branch in parallel with C2'
Complex LinearLoop::impedance(double freq) const
{
    const Complex s(0.0, 2 * pi * freq);
    const Complex branch = r1 + 1.0 / (s * c1);
    return branch / (1.0 + s * c2 * branch);
}

// G(s) = g Ip/(2 pi) Z(s) 2 pi Kvco/(N s), times 1 + ws/s with the slow path
Complex LinearLoop::open_loop(double freq) const
{
    const Complex s(0.0, 2 * pi * freq);
    const Complex g = gain * impedance(freq) / s;
    return slow_rate > 0 ? g * (1.0 + slow_rate / s) : g;
}

Complex LinearLoop::closed_loop(double freq) const
{
    const Complex g = open_loop(freq);
    return g / (1.0 + g);
}

LinearLoop linear_loop(const Parameters& p, const Calibration& cal, int detectors)
{
    if (!p.varactors)
        throw ModelError("the parameter file gives no cvar_f, the varactors on vctrl");
    LinearLoop loop{detectors * p.pump_gain * cal.ip * cal.kvco / p.ratio, p.r1, p.c1, p.c_vctrl()};
    if (p.slow.present && cal.slow_rail == 0)
        loop.slow_rate = p.slow.gain / (cal.kvco * p.slow.time);
    return loop;
}

// The -3 dB point is the first frequency above the peak where |H| falls below 1/sqrt(2).
Response closed_loop_response(const LinearLoop& loop)
{
    constexpr double from = 1e3, to = 1e11;
    constexpr int per_decade = 400;
    const double half = std::sqrt(0.5);
    auto magnitude = [&loop](double f) { return std::abs(loop.closed_loop(f)); };

    Response result{0.0, 0.0, from};
    double peak = 0.0;
    const int points = static_cast<int>(std::log10(to / from) * per_decade);
    double below = 0.0;
    for (int k = 0; k <= points; ++k) {
        const double f = from * std::pow(10.0, static_cast<double>(k) / per_decade);
        const double m = magnitude(f);
        if (m > peak) {
            peak = m;
            result.peak_freq = f;
        }
        if (below == 0.0 && m < half && f > result.peak_freq) {
            below = f;
            break;
        }
    }
    if (below == 0.0)
        throw ModelError("closed loop has no -3 dB point below 100 GHz");

    // Refine the peak and the crossing
    double low = result.peak_freq / std::pow(10.0, 1.0 / per_decade), high = result.peak_freq * std::pow(10.0, 1.0 / per_decade);
    for (int k = 0; k < 200; ++k) {
        const double a = std::exp((2 * std::log(low) + std::log(high)) / 3);
        const double b = std::exp((std::log(low) + 2 * std::log(high)) / 3);
        if (magnitude(a) < magnitude(b))
            low = a;
        else
            high = b;
    }
    result.peak_freq = std::sqrt(low * high);
    peak = std::max(peak, magnitude(result.peak_freq));
    result.peaking_db = 20 * std::log10(std::max(peak, 1.0));

    low = below / std::pow(10.0, 1.0 / per_decade);
    high = below;
    for (int k = 0; k < 100; ++k) {
        const double mid = std::sqrt(low * high);
        if (magnitude(mid) >= half)
            low = mid;
        else
            high = mid;
    }
    result.bandwidth = std::sqrt(low * high);
    return result;
}

}  // namespace samdip
