#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

namespace samdip {

namespace {

constexpr double two_pi = 6.28318530717958647692;

struct Crossing {
    double time;
    bool rise;
};

std::vector<Crossing> zero_crossings(const Waveform& wave, double from)
{
    const Edges edges = crossings(wave, 0.0, Window{from, wave.time.back()});
    std::vector<Crossing> all;
    for (double t : edges.rise)
        all.push_back({t, true});
    for (double t : edges.fall)
        all.push_back({t, false});
    std::sort(all.begin(), all.end(), [](const Crossing& a, const Crossing& b) { return a.time < b.time; });
    return all;
}

double value_at(const Waveform& wave, double t)
{
    const auto upper = std::upper_bound(wave.time.begin(), wave.time.end(), t);
    if (upper == wave.time.begin() || upper == wave.time.end())
        throw MeasureError("time outside the record");
    const std::size_t k = static_cast<std::size_t>(upper - wave.time.begin()) - 1;
    const double t0 = wave.time[k], t1 = wave.time[k + 1];
    return wave.value[k] + (wave.value[k + 1] - wave.value[k]) * (t - t0) / (t1 - t0);
}

double wrap_phase(double phase)
{
    const double wrapped = std::fmod(phase, two_pi);
    return wrapped < 0 ? wrapped + two_pi : wrapped;
}

// Periodic linear interpolation through samples sorted by phase
double periodic_value(const std::vector<std::pair<double, double>>& curve, double phase)
{
    phase = wrap_phase(phase);
    const auto upper = std::upper_bound(curve.begin(), curve.end(), std::make_pair(phase, -HUGE_VAL));
    const auto& after = upper == curve.end() ? curve.front() : *upper;
    const auto& before = upper == curve.begin() ? curve.back() : *(upper - 1);
    double span = after.first - before.first;
    double offset = phase - before.first;
    if (span <= 0)
        span += two_pi;
    if (offset < 0)
        offset += two_pi;
    return before.second + (after.second - before.second) * offset / span;
}

std::vector<std::string> csv_fields(const std::string& line)
{
    std::vector<std::string> fields;
    std::istringstream stream(line);
    std::string field;
    while (std::getline(stream, field, ',')) {
        const auto first = field.find_first_not_of(" \t\r");
        const auto last = field.find_last_not_of(" \t\r");
        fields.push_back(first == std::string::npos ? "" : field.substr(first, last - first + 1));
    }
    return fields;
}

}  // namespace

// KICK RESPONSES

Isf measure_isf(const Waveform& free, const Waveform& kicked, const std::vector<double>& kick_times,
                const IsfSettings& settings)
{
    if (kick_times.size() < 4)
        throw MeasureError("at least four kicks are needed");
    if (!(settings.charge > 0) || !(settings.width > 0))
        throw MeasureError("kick charge and width must be positive");
    if (!std::is_sorted(kick_times.begin(), kick_times.end()))
        throw MeasureError("kick times are not in order");
    if (free.time.size() < 2 || kicked.time.size() < 2)
        throw MeasureError("record is too short");

    // CROSSINGS OF BOTH RUNS
    const double from = kick_times.front() - settings.window;
    const std::vector<Crossing> quiet = zero_crossings(free, from);
    const std::vector<Crossing> moved = zero_crossings(kicked, from);
    std::vector<double> rises;
    for (const Crossing& c : quiet)
        if (c.rise)
            rises.push_back(c.time);
    if (rises.size() < 3)
        throw MeasureError("too few cycles after the first kick");

    Isf isf;
    isf.period = (rises.back() - rises.front()) / static_cast<double>(rises.size() - 1);

    // PHASE OF THE KICKED RUN
    // Each free crossing pairs with the nearest kicked crossing of the same direction, and kicked
    // edges ahead of the free ones give a positive phase.
    std::vector<double> kicked_rise, kicked_fall;
    for (const Crossing& c : moved)
        (c.rise ? kicked_rise : kicked_fall).push_back(c.time);
    std::vector<double> times, lead;
    const double last = std::min(free.time.back(), kicked.time.back()) - isf.period / 4;
    for (const Crossing& c : quiet) {
        if (c.time > last)
            break;
        const std::vector<double>& other = c.rise ? kicked_rise : kicked_fall;
        const auto upper = std::lower_bound(other.begin(), other.end(), c.time);
        double nearest = HUGE_VAL;
        if (upper != other.end())
            nearest = *upper;
        if (upper != other.begin() && std::fabs(*(upper - 1) - c.time) < std::fabs(nearest - c.time))
            nearest = *(upper - 1);
        const double shift = c.time - nearest;
        if (std::fabs(shift) > isf.period / 4)
            throw MeasureError("kicked run lost track of the free run at " + std::to_string(c.time * 1e9) + " ns");
        times.push_back(c.time);
        lead.push_back(two_pi * shift / isf.period);
    }

    // Crossings during a kick are left out.
    auto settled = [&](double kick) {
        const double end = kick - settings.width;
        double sum = 0;
        int count = 0;
        for (std::size_t n = 0; n < times.size(); ++n)
            if (times[n] >= kick - settings.window && times[n] < end) {
                sum += lead[n];
                ++count;
            }
        if (count < 2)
            throw MeasureError("fewer than two crossings in the settling window before " + std::to_string(kick * 1e9) + " ns");
        return sum / count;
    };

    // EACH KICK
    double step_sum = 0;
    for (std::size_t k = 0; k < kick_times.size(); ++k) {
        const double t = kick_times[k];
        const double next = k + 1 < kick_times.size() ? kick_times[k + 1] : free.time.back() + settings.width;
        if (next - settings.window < t + settings.width)
            throw MeasureError("kicks are closer than the settling window");

        const auto previous = std::upper_bound(rises.begin(), rises.end(), t);
        double phase;
        if (previous == rises.begin())
            phase = two_pi * (1.0 - (rises.front() - t) / isf.period);
        else
            phase = two_pi * (t - *(previous - 1)) / isf.period;

        KickResponse response;
        response.time = t;
        response.phase = wrap_phase(phase);
        const double lead_before = settled(t);
        response.shift = settled(next) - lead_before;

        // The free run is moved by the phase the kicked run already leads by, since the slope
        // change across the kick would otherwise mix the earlier kicks into this step.
        const double ahead = lead_before / two_pi * isf.period;
        const double before = t - settings.width / 2, after = t + settings.width / 2;
        response.step = (value_at(kicked, after) - value_at(free, after + ahead))
                        - (value_at(kicked, before) - value_at(free, before + ahead));
        step_sum += response.step;
        isf.kicks.push_back(response);
    }
    if (!(step_sum > 0))
        throw MeasureError("kicks do not raise the signal, check their sign");

    // TANK CHARGE
    double low = HUGE_VAL, high = -HUGE_VAL;
    for (std::size_t n = 0; n < free.time.size(); ++n)
        if (free.time[n] >= from) {
            low = std::min(low, free.value[n]);
            high = std::max(high, free.value[n]);
        }
    isf.peak = (high - low) / 2;
    isf.capacitance = settings.charge * static_cast<double>(isf.kicks.size()) / step_sum;
    isf.qmax = isf.capacitance * isf.peak;

    // MEAN AND RMS OVER THE CYCLE
    std::vector<std::pair<double, double>> curve;
    for (const KickResponse& r : isf.kicks)
        curve.emplace_back(r.phase, r.shift / settings.charge);
    std::sort(curve.begin(), curve.end());
    isf.curve = curve;
    double area = 0, square = 0;
    for (std::size_t k = 0; k < curve.size(); ++k) {
        const auto& a = curve[k];
        const auto& b = k + 1 < curve.size() ? curve[k + 1] : std::make_pair(curve.front().first + two_pi, curve.front().second);
        const double span = b.first - a.first;
        area += span * (a.second + b.second) / 2;
        square += span * (a.second * a.second + a.second * b.second + b.second * b.second) / 3;
    }
    isf.dc = area / two_pi * isf.qmax;
    isf.rms = std::sqrt(square / two_pi) * isf.qmax;
    return isf;
}

double isf_at(const Isf& isf, double phase)
{
    if (isf.curve.empty())
        throw MeasureError("no impulse sensitivity measured");
    return periodic_value(isf.curve, phase);
}

std::vector<TankPoint> tank_points(const Waveform& plus, const Waveform& minus, const Waveform* extra, double period,
                                   double before, int count)
{
    if (count < 4 || count > 1000)
        throw MeasureError("bias points must number 4 to 1000");
    if (plus.time != minus.time || (extra && extra->time != plus.time))
        throw MeasureError("tank signals have different time axes");
    Waveform diff = plus;
    for (std::size_t n = 0; n < diff.value.size(); ++n)
        diff.value[n] -= minus.value[n];
    const Edges edges = crossings(diff, 0.0, Window{diff.time.front(), before - period});
    if (edges.rise.empty())
        throw MeasureError("no whole cycle before the first kick");

    std::vector<TankPoint> points;
    for (int j = 0; j < count; ++j) {
        const double t = edges.rise.back() + period * j / count;
        points.push_back({two_pi * j / count, value_at(plus, t), value_at(minus, t), extra ? value_at(*extra, t) : 0.0});
    }
    return points;
}

std::vector<double> read_kick_times(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw MeasureError(path + ": cannot open");
    std::string line;
    if (!std::getline(in, line) || csv_fields(line) != std::vector<std::string>{"kick_time_s"})
        throw MeasureError(path + ": header is not kick_time_s");
    std::vector<double> times;
    int number = 1;
    while (std::getline(in, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        const std::vector<std::string> fields = csv_fields(line);
        double t;
        if (fields.size() != 1 || !parse_number(fields[0], t))
            throw MeasureError(path + ":" + std::to_string(number) + ": not a kick time");
        times.push_back(t);
    }
    return times;
}

// PHASE NOISE

std::vector<NoiseSample> read_noise_table(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw MeasureError(path + ": cannot open");
    std::string line;
    const std::vector<std::string> wanted = {"phase_rad", "offset_hz", "white", "plus", "minus", "plus_floor", "minus_floor"};
    if (!std::getline(in, line) || csv_fields(line) != wanted)
        throw MeasureError(path + ": header is not phase_rad,offset_hz,white,plus,minus,plus_floor,minus_floor");

    std::vector<NoiseSample> samples;
    int number = 1;
    while (std::getline(in, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        const std::vector<std::string> fields = csv_fields(line);
        double v[7];
        if (fields.size() != 7)
            throw MeasureError(path + ":" + std::to_string(number) + ": expected 7 fields");
        for (int k = 0; k < 7; ++k)
            if (!parse_number(fields[k], v[k]))
                throw MeasureError(path + ":" + std::to_string(number) + ": not a number: '" + fields[k] + "'");
        if (v[1] <= 0 || v[2] < 0 || v[3] < 0 || v[4] < 0 || v[5] < 0 || v[6] < 0)
            throw MeasureError(path + ":" + std::to_string(number) + ": negative density or offset");
        samples.push_back({v[0], v[1], v[2], v[3], v[4], v[5], v[6]});
    }
    if (samples.empty())
        throw MeasureError(path + ": no rows");
    return samples;
}

// White noise enters through the ISF's square and flicker through its mean, each side's flicker as
// one source whose size follows the bias point. A kick's sensitivity is per coulomb of differential
// charge, and a current into one side alone is half differential.
std::vector<std::pair<double, double>> oscillator_phase_noise(const Isf& isf, const std::vector<NoiseSample>& samples)
{
    std::map<double, std::vector<NoiseSample>> by_offset;
    for (const NoiseSample& s : samples)
        by_offset[s.offset].push_back(s);

    std::vector<std::pair<double, double>> result;
    std::size_t points = 0;
    for (const auto& [offset, rows] : by_offset) {
        if (points == 0)
            points = rows.size();
        if (rows.size() != points || points < 4)
            throw MeasureError("every offset needs the same bias points, at least four");

        double white = 0, plus = 0, minus = 0;
        for (const NoiseSample& s : rows) {
            const double h = isf_at(isf, s.phase);
            white += h * h * s.white;
            plus += 0.5 * h * std::sqrt(std::max(0.0, s.plus - s.plus_floor));
            minus += 0.5 * h * std::sqrt(std::max(0.0, s.minus - s.minus_floor));
        }
        const double n = static_cast<double>(points);
        white /= n;
        plus /= n;
        minus /= n;
        const double omega = two_pi * offset;
        result.emplace_back(offset, (white + plus * plus + minus * minus) / (omega * omega));
    }
    return result;
}

// NOISE SOURCES

std::vector<SpectrumPoint> read_spectrum(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw MeasureError(path + ": cannot open");
    std::vector<SpectrumPoint> points;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream fields(line);
        std::string offset, density, rest;
        if (!(fields >> offset))
            continue;
        SpectrumPoint p;
        if (!(fields >> density) || (fields >> rest) || !parse_number(offset, p.offset)
            || !parse_number(density, p.density))
            throw MeasureError(path + ":" + std::to_string(number) + ": expected an offset and a density");
        if (p.offset <= 0 || p.density < 0 || (!points.empty() && p.offset <= points.back().offset))
            throw MeasureError(path + ":" + std::to_string(number) + ": offsets must rise and densities be positive");
        points.push_back(p);
    }
    if (points.size() < 2)
        throw MeasureError(path + ": too few points");
    return points;
}

// Noise below half the edge rate is kept as it stands, and what lies above folds into a white floor
// over that band, as sampling at the edges would fold it.
std::vector<SpectrumPoint> timing_noise(const std::vector<SpectrumPoint>& spectrum, double slope, double rate,
                                        double top)
{
    if (!(slope > 0) || !(rate > 0))
        throw MeasureError("slope and edge rate must be positive");
    const double nyquist = rate / 2;
    if (spectrum.back().offset <= nyquist || spectrum.front().offset >= nyquist)
        throw MeasureError("the spectrum must span half the edge rate");

    double high = 0;
    for (std::size_t k = 1; k < spectrum.size(); ++k) {
        const SpectrumPoint& a = spectrum[k - 1];
        const SpectrumPoint& b = spectrum[k];
        if (b.offset <= nyquist)
            continue;
        double from = a.offset, start = a.density;
        if (from < nyquist) {
            start = a.density + (b.density - a.density) * (nyquist - a.offset) / (b.offset - a.offset);
            from = nyquist;
        }
        high += (b.offset - from) * (start + b.density) / 2;
    }
    const double floor = high / nyquist;

    std::vector<SpectrumPoint> result;
    for (const SpectrumPoint& p : spectrum)
        if (p.offset <= top)
            result.push_back({p.offset, (p.density + floor) / (slope * slope)});
    return result;
}

std::vector<SpectrumPoint> pushed_phase_noise(const std::vector<SpectrumPoint>& current, double pushing)
{
    std::vector<SpectrumPoint> result;
    for (const SpectrumPoint& p : current)
        result.push_back({p.offset, pushing * pushing * p.density / (p.offset * p.offset)});
    return result;
}

std::vector<SpectrumPoint> duty_weighted(const std::vector<SpectrumPoint>& on, const std::vector<SpectrumPoint>& idle,
                                         double fraction)
{
    if (!(fraction >= 0 && fraction <= 1))
        throw MeasureError("on-time fraction must lie between 0 and 1");
    if (on.size() != idle.size())
        throw MeasureError("on and idle spectra have different offsets");
    std::vector<SpectrumPoint> result;
    for (std::size_t k = 0; k < on.size(); ++k) {
        if (std::fabs(on[k].offset - idle[k].offset) > 1e-6 * on[k].offset)
            throw MeasureError("on and idle spectra have different offsets");
        result.push_back({on[k].offset, fraction * on[k].density + (1 - fraction) * idle[k].density});
    }
    return result;
}

}  // namespace samdip
