#include "measure.hpp"

#include <algorithm>
#include <cmath>

namespace samdip {

namespace {

// Time from each start edge to the first stop edge at or after it
std::vector<double> delays_to_next(const std::vector<double>& start, const std::vector<double>& stop)
{
    std::vector<double> delays;
    for (double t : start) {
        const auto next = std::lower_bound(stop.begin(), stop.end(), t);
        if (next != stop.end())
            delays.push_back(*next - t);
    }
    return delays;
}

double mean(const std::vector<double>& values)
{
    double sum = 0.0;
    for (double v : values)
        sum += v;
    return sum / static_cast<double>(values.size());
}

}  // namespace

double frequency(const Edges& edges)
{
    const std::vector<double>& rise = edges.rise;
    if (rise.size() < 2)
        throw MeasureError("too few rising edges for a period");
    return static_cast<double>(rise.size() - 1) / (rise.back() - rise.front());
}

double duty_cycle(const Edges& edges)
{
    const std::vector<double>& rise = edges.rise;
    double high = 0.0, period = 0.0;
    for (std::size_t k = 0; k + 1 < rise.size(); ++k) {
        const auto fall = std::upper_bound(edges.fall.begin(), edges.fall.end(), rise[k]);
        if (fall == edges.fall.end() || *fall > rise[k + 1])
            continue;
        high += *fall - rise[k];
        period += rise[k + 1] - rise[k];
    }
    if (period == 0.0)
        throw MeasureError("too few edges for a whole cycle");
    return high / period;
}

Spread pulse_widths(const Edges& edges)
{
    const std::vector<double> widths = delays_to_next(edges.rise, edges.fall);
    if (widths.empty())
        throw MeasureError("too few edges for a high pulse");
    return {mean(widths), *std::max_element(widths.begin(), widths.end())};
}

double mean_delay(const std::vector<double>& start, const std::vector<double>& stop)
{
    const std::vector<double> delays = delays_to_next(start, stop);
    if (delays.empty())
        throw MeasureError("too few edges for a delay");
    return mean(delays);
}

// Q is paired with the first Q edge after each I edge, so Q leading by 90 degrees reads as an error of T/2
Quadrature quadrature(const Edges& i, const Edges& q)
{
    Quadrature result{};
    result.period = 1.0 / frequency(i);
    const double quarter = 0.25 * result.period;

    // Signed errors per pair
    std::vector<double> rise_errors = delays_to_next(i.rise, q.rise);
    std::vector<double> fall_errors = delays_to_next(i.fall, q.fall);
    if (rise_errors.empty() || fall_errors.empty())
        throw MeasureError("too few I/Q edge pairs");
    for (double& e : rise_errors)
        e -= quarter;
    for (double& e : fall_errors)
        e -= quarter;

    result.rise_error = mean(rise_errors);
    result.fall_error = mean(fall_errors);
    for (double e : rise_errors)
        result.worst_error = std::max(result.worst_error, std::fabs(e));
    for (double e : fall_errors)
        result.worst_error = std::max(result.worst_error, std::fabs(e));

    result.duty_i = duty_cycle(i);
    result.duty_q = duty_cycle(q);
    return result;
}

}  // namespace samdip
