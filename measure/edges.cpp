#include "measure.hpp"

#include <algorithm>

namespace samdip {

namespace {

double interpolate(const Waveform& wave, std::size_t k, double t)
{
    const double t0 = wave.time[k], t1 = wave.time[k + 1];
    if (t1 == t0)
        return wave.value[k + 1];
    return wave.value[k] + (wave.value[k + 1] - wave.value[k]) * (t - t0) / (t1 - t0);
}

bool inside(const Window& window, double t)
{
    return t >= window.from && t <= window.to;
}

}  // namespace

Waveform waveform(const Record& record, const std::string& signal, const std::string& minus)
{
    Waveform wave{record.time(), record.column(signal)};
    if (!minus.empty()) {
        const std::vector<double>& negative = record.column(minus);
        for (std::size_t k = 0; k < wave.value.size(); ++k)
            wave.value[k] -= negative[k];
    }
    return wave;
}

Waveform slice(const Waveform& wave, const Window& window)
{
    if (!(window.from < window.to))
        throw MeasureError("window is empty or reversed");

    Waveform part;
    const std::size_t n = wave.time.size();
    for (std::size_t k = 0; k < n; ++k) {
        const double t = wave.time[k];
        if (k + 1 < n && t < window.from && wave.time[k + 1] > window.from) {
            part.time.push_back(window.from);
            part.value.push_back(interpolate(wave, k, window.from));
        }
        if (inside(window, t)) {
            part.time.push_back(t);
            part.value.push_back(wave.value[k]);
        }
        if (k + 1 < n && t < window.to && wave.time[k + 1] > window.to) {
            part.time.push_back(window.to);
            part.value.push_back(interpolate(wave, k, window.to));
        }
    }

    if (part.time.size() < 2 || part.time.back() == part.time.front())
        throw MeasureError("window holds no stretch of the record");
    return part;
}

double midpoint_threshold(const Waveform& wave)
{
    const auto [low, high] = std::minmax_element(wave.value.begin(), wave.value.end());
    if (*low == *high)
        throw MeasureError("signal is flat in the window");
    return 0.5 * (*low + *high);
}

// A sample exactly at the threshold counts as high, so rises and falls always alternate.
Edges crossings(const Waveform& wave, double threshold, const Window& window)
{
    Edges edges;
    for (std::size_t k = 0; k + 1 < wave.time.size(); ++k) {
        const double v0 = wave.value[k], v1 = wave.value[k + 1];
        const bool high0 = v0 >= threshold, high1 = v1 >= threshold;
        if (high0 == high1)
            continue;

        const double t0 = wave.time[k], t1 = wave.time[k + 1];
        const double t = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0);
        if (!inside(window, t))
            continue;
        (high1 ? edges.rise : edges.fall).push_back(t);
    }
    return edges;
}

Edges find_edges(const Waveform& wave, std::optional<double> threshold, const Window& window)
{
    const Waveform part = slice(wave, window);
    const double level = threshold ? *threshold : midpoint_threshold(part);
    return crossings(wave, level, window);
}

}  // namespace samdip
