#include "model.hpp"

#include <algorithm>
#include <cmath>

namespace samdip {

// SAMPLED LOOP
// Between two comparisons (pi/omega_i apart with both detectors, 2 pi/omega_i with
// one) the pump runs for tp = |theta_e|/omega_i at +-Ip into R in series with C.
// The VCO then gains Ko [Vx T + ip R tp + ip tp^2/(2C) + ip tp (T - tp)/C] over
// its free run, and C keeps ip tp/C.

SampledRun run_sampled(const SampledLoop& loop, double theta0, double delta_omega, int comparisons)
{
    const double interval = 2 * pi / (loop.detectors * loop.omega_i);
    SampledRun run;
    double theta = theta0;
    double vx = 0.0;
    for (int n = 0; n < comparisons; ++n) {
        run.error.push_back(theta);
        const double pulse = std::min(std::fabs(theta) / loop.omega_i, interval);
        const double ip = theta >= 0 ? loop.ip : -loop.ip;
        const double gained = loop.ko
            * (vx * interval + ip * loop.r * pulse + ip * pulse * pulse / (2 * loop.c)
               + ip * pulse * (interval - pulse) / loop.c);
        theta += delta_omega * interval - gained;
        vx += ip * pulse / loop.c;
        if (!std::isfinite(theta) || std::fabs(theta) > 1e6)
            break;
    }
    return run;
}

double k_tau(const SampledLoop& loop)
{
    return loop.detectors * loop.ko * loop.ip * loop.r / (2 * pi) * loop.r * loop.c;
}

// Jury's bound on (z - 1)^2 + a(1 + x)(z - 1) + a x = 0, with a = Ko Ip R/omega_i
// and x = T/tau for the comparison interval T, is a < 4/(2 + x).
double sampled_bound_closed_form(const SampledLoop& loop)
{
    const double x = pi / (loop.omega_i * loop.r * loop.c);
    return loop.detectors == 2 ? 2 / (x * (1 + x / 2)) : 1 / (x * (1 + x));
}

// Ip is raised until a small error no longer decays over 20000 comparisons.
double sampled_bound_found(SampledLoop loop)
{
    constexpr double theta0 = 1e-6;
    auto stable = [&loop](double ip) {
        SampledLoop trial = loop;
        trial.ip = ip;
        const SampledRun run = run_sampled(trial, theta0, 0.0, 20000);
        if (run.error.size() < 20000)
            return false;
        double tail = 0.0;
        for (std::size_t n = run.error.size() - 1000; n < run.error.size(); ++n)
            tail = std::max(tail, std::fabs(run.error[n]));
        return tail < theta0;
    };

    double low = loop.ip, high = loop.ip;
    while (stable(high))
        high *= 2;
    while (!stable(low) && low > 1e-30)
        low /= 2;
    for (int k = 0; k < 60; ++k) {
        const double mid = std::sqrt(low * high);
        if (stable(mid))
            low = mid;
        else
            high = mid;
    }
    loop.ip = std::sqrt(low * high);
    return k_tau(loop);
}

// GENERIC LOOP OF THE REFERENCE
// Every band is the same straight line through fi at 1 V, every trim gives Ip, and
// the detector is ideal.

Parameters reference_loop(double fi, double ko_hz_per_v, double ip, double r, double c)
{
    Parameters p;
    p.corner = "reference";
    p.vdd = 1.8;
    p.temp_c = 27;
    p.fref = fi;
    p.ratio = 1;
    p.r1 = r;
    p.c1 = c;
    p.ip_trim.fill(ip);
    p.pump_gain = 1;
    p.far_window = 1.0 / fi;
    p.preset = {0.9, 1.0, 1.1};
    p.vco_v = {0.0, 1.0, 2.0};
    for (auto& band : p.band_f)
        band = {fi - ko_hz_per_v, fi, fi + ko_hz_per_v};
    return p;
}

namespace {

ControlOutputs closed(int detectors)
{
    ControlOutputs out;
    out.band = 0;
    out.trim = 0;
    out.pump_en = true;
    out.dual = detectors == 2;
    return out;
}

}  // namespace

// The loop starts in lock, with the first reference rise half a cycle in, where the
// oscillator's divider rises too. The reference then steps 0.002 cycle late so that
// DN pulses come first, and the error must decay. The step is kept small because C's
// own ramp during a longer DN pulse adds to the drop through R (0.05 cycle found the
// overload 1% below a = 1).
ExactLimit exact_limit(const Parameters& loop, int detectors)
{
    const double period = 1.0 / loop.fref;
    auto attempt = [&](double ip, std::string& reason) {
        Parameters p = loop;
        p.ip_trim.fill(ip);
        HoldController controller(closed(detectors));
        Reference reference(0.5 * period, period);
        reference.step_phase(10.25 * period, -0.002);
        EngineStart start;
        start.vctrl = start.vzero = band_curve(p, 0).solve(p.ratio * p.fref);
        start.osc_cycles = 0.5 * p.ratio;
        start.enabled = true;
        Engine engine(p, controller, reference, start);
        const EngineResult run = engine.run(400 * period);
        if (run.reason == StopReason::overload) {
            reason = "VCO overload: the frequency reaches zero during a DN pulse";
            return false;
        }
        const std::vector<PhaseRecord>& phase = run.phase;
        const double origin = phase.front().unwrapped;
        double early = 0.0, late = 0.0;
        for (std::size_t k = 12; k < phase.size(); ++k) {
            const double error = std::fabs(phase[k].unwrapped - origin);
            if (k < 62)
                early = std::max(early, error);
            else if (k + 50 >= phase.size())
                late = std::max(late, error);
        }
        if (!(late < 0.5 * early)) {
            reason = "unstable: the phase error does not decay";
            return false;
        }
        return true;
    };

    std::string reason;
    double low = loop.ip_trim[0], high = loop.ip_trim[0];
    while (attempt(high, reason))
        high *= 2;
    while (!attempt(low, reason) && low > 1e-12)
        low /= 2;
    for (int k = 0; k < 40; ++k) {
        const double mid = std::sqrt(low * high);
        if (attempt(mid, reason))
            low = mid;
        else
            high = mid;
    }
    attempt(high, reason);

    SampledLoop sampled{2 * pi * loop.fref, 2 * pi * (loop.band_f[0][2] - loop.band_f[0][1]), high, loop.r1, loop.c1,
                        detectors};
    return {high, k_tau(sampled), reason};
}

}  // namespace samdip
