#include "measure.hpp"

#include <algorithm>
#include <cmath>

namespace samdip {

constexpr double pi = 3.14159265358979323846;

// Whole periods are taken from the end of the window, where the loop has settled longest.
double tone_amplitude(const Waveform& wave, double frequency, const Window& window)
{
    if (!(frequency > 0.0))
        throw MeasureError("tone frequency must be positive");
    const double end = std::min(window.to, wave.time.back());
    const double begin = std::max(window.from, wave.time.front());
    const double periods = std::floor((end - begin) * frequency + 1e-9);
    if (periods < 1.0)
        throw MeasureError("window is shorter than one period of the tone");
    const Waveform part = slice(wave, {end - periods / frequency, end});

    // Single-bin DFT, trapezoidal on the simulator's own time points, of the signal less its mean.
    // Uneven steps leak a DC level into the bin: at 1 ns steps 0.85 V of vctrl read as 4 mV of ripple.
    const double origin = part.time.front();
    double area = 0.0;
    for (std::size_t k = 0; k + 1 < part.time.size(); ++k)
        area += 0.5 * (part.time[k + 1] - part.time[k]) * (part.value[k] + part.value[k + 1]);
    const double mean = area / (part.time.back() - origin);

    const double omega = 2.0 * pi * frequency;
    double in_phase = 0.0, quadrature = 0.0;
    for (std::size_t k = 0; k + 1 < part.time.size(); ++k) {
        const double dt = part.time[k + 1] - part.time[k];
        const double phase0 = omega * (part.time[k] - origin), phase1 = omega * (part.time[k + 1] - origin);
        const double value0 = part.value[k] - mean, value1 = part.value[k + 1] - mean;
        in_phase += 0.5 * dt * (value0 * std::cos(phase0) + value1 * std::cos(phase1));
        quadrature += 0.5 * dt * (value0 * std::sin(phase0) + value1 * std::sin(phase1));
    }
    const double span = part.time.back() - origin;
    return 2.0 / span * std::hypot(in_phase, quadrature);
}

// Narrow-band FM: each sideband is beta/2 of the carrier, beta = kvco * A / fref
double fm_spur_dbc(double kvco, double amplitude, double fref)
{
    if (!(kvco > 0.0) || !(fref > 0.0))
        throw MeasureError("kvco and fref must be positive");
    if (!(amplitude > 0.0))
        throw MeasureError("ripple amplitude is zero, so the spur has no level");
    return 20.0 * std::log10(kvco * amplitude / (2.0 * fref));
}

}  // namespace samdip
