#include "measure.hpp"

#include <algorithm>
#include <cmath>

namespace samdip {

std::vector<PhaseSample> phase_errors(const std::vector<double>& ref_rise, const std::vector<double>& fb_rise)
{
    if (ref_rise.empty() || fb_rise.empty())
        throw MeasureError("too few edges: reference or feedback never rises");

    std::vector<PhaseSample> samples;
    for (double t : ref_rise) {
        auto nearest = std::lower_bound(fb_rise.begin(), fb_rise.end(), t);
        if (nearest == fb_rise.end() || (nearest != fb_rise.begin() && t - *(nearest - 1) < *nearest - t))
            --nearest;
        samples.push_back({t, *nearest - t});
    }
    return samples;
}

// A slip shows as a wrap of the nearest-edge error, a jump of more than half a reference period between cycles.
LockJudgement judge_lock(const std::vector<double>& ref_rise, const std::vector<double>& fb_rise,
                         const Window& window, const LockLimits& limits)
{
    if (!(window.from < window.to))
        throw MeasureError("lock window is empty or reversed");
    const std::vector<PhaseSample> samples = phase_errors(ref_rise, fb_rise);
    LockJudgement result{};

    // Window statistics
    double sum = 0.0;
    for (const PhaseSample& s : samples)
        if (s.time >= window.from && s.time <= window.to) {
            sum += s.error;
            ++result.cycles;
        }
    if (result.cycles < 2)
        throw MeasureError("fewer than two reference cycles in the lock window");
    result.mean = sum / result.cycles;
    for (const PhaseSample& s : samples)
        if (s.time >= window.from && s.time <= window.to)
            result.wander = std::max(result.wander, std::fabs(s.error - result.mean));

    // Slips over the whole run
    for (std::size_t k = 1; k < samples.size(); ++k) {
        if (samples[k - 1].time < limits.slip_check_from)
            continue;
        const double period = samples[k].time - samples[k - 1].time;
        if (std::fabs(samples[k].error - samples[k - 1].error) > 0.5 * period)
            ++result.slips;
    }

    // Settling before the window
    result.settle = samples.front().time;
    for (std::size_t k = 0; k + 1 < samples.size() && samples[k].time < window.from; ++k)
        if (std::fabs(samples[k].error - result.mean) > limits.band)
            result.settle = samples[k + 1].time;

    result.locked = result.wander <= limits.band && std::fabs(result.mean) <= limits.mean_max && result.slips == 0;
    return result;
}

// Clock edges are counted from one divided edge up to the next, so a steady delay between
// the two does not change the count.
CycleCount count_cycles(const std::vector<double>& clock_rise, const std::vector<double>& divided_rise,
                        const Window& window)
{
    std::vector<double> divided;
    for (double t : divided_rise)
        if (t >= window.from && t <= window.to)
            divided.push_back(t);
    if (divided.size() < 2)
        throw MeasureError("fewer than two divided edges in the window");

    CycleCount result{0, 0, 0};
    for (std::size_t k = 1; k < divided.size(); ++k) {
        const auto first = std::lower_bound(clock_rise.begin(), clock_rise.end(), divided[k - 1]);
        const auto next = std::lower_bound(clock_rise.begin(), clock_rise.end(), divided[k]);
        const int count = static_cast<int>(next - first);
        result.least = result.periods == 0 ? count : std::min(result.least, count);
        result.most = result.periods == 0 ? count : std::max(result.most, count);
        ++result.periods;
    }
    return result;
}

// The drift is the error's change per reference cycle with the loop open, from a
// free-running stretch. What the loop adds to it must oppose the first error.
Correction judge_correction(const std::vector<double>& ref_rise, const std::vector<double>& fb_rise, double from,
                            int cycles, double least_fraction, double drift)
{
    if (cycles < 1)
        throw MeasureError("correction needs at least one cycle");
    const std::vector<PhaseSample> samples = phase_errors(ref_rise, fb_rise);
    std::size_t start = 0;
    while (start < samples.size() && samples[start].time < from)
        ++start;
    if (start + cycles >= samples.size())
        throw MeasureError("fewer reference cycles after the start than asked for");

    Correction result{};
    result.first = samples[start].error;
    result.last = samples[start + cycles].error;
    result.free = result.first + cycles * drift;
    result.pulled = result.last - result.free;
    result.toward_zero = result.first != 0.0 && -result.pulled / result.first >= least_fraction;
    return result;
}

}  // namespace samdip
