#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

namespace samdip {

std::vector<PhaseSample> parse_phase_table(std::istream& in, const std::string& source)
{
    std::string line;
    if (!std::getline(in, line) || line.rfind("time_s,error_s", 0) != 0)
        throw MeasureError(source + ": the first line must begin time_s,error_s");

    std::vector<PhaseSample> samples;
    int number = 1;
    while (std::getline(in, line)) {
        ++number;
        if (line.empty())
            continue;
        std::istringstream fields(line);
        std::string time, error;
        PhaseSample sample{};
        if (!std::getline(fields, time, ',') || !std::getline(fields, error, ',')
            || !parse_number(time, sample.time) || !parse_number(error, sample.error))
            throw MeasureError(source + ":" + std::to_string(number) + ": not a time and an error: '" + line + "'");
        if (!samples.empty() && !(sample.time > samples.back().time))
            throw MeasureError(source + ":" + std::to_string(number) + ": time does not increase");
        samples.push_back(sample);
    }
    if (samples.size() < 2)
        throw MeasureError(source + ": fewer than two cycles");
    return samples;
}

std::vector<PhaseSample> read_phase_table(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw MeasureError("cannot open " + path);
    return parse_phase_table(in, path);
}

namespace {

double window_mean(const std::vector<PhaseSample>& samples, const Window& window, const std::string& what)
{
    double sum = 0.0;
    int count = 0;
    for (const PhaseSample& s : samples) {
        if (s.time >= window.from && s.time <= window.to) {
            sum += s.error;
            ++count;
        }
    }
    if (count == 0)
        throw MeasureError("no " + what + " cycle in the settled window");
    return sum / count;
}

}  // namespace

// Each record is taken about its own settled mean, so a difference in static error alone
// does not count. Both records must start on the same reference edge. The transistor
// cycles set the times, and each is paired with the model cycle nearest to it.
ResponseError response_error(const std::vector<PhaseSample>& model, const std::vector<PhaseSample>& transistor,
                             const Window& settled, const Window& response, double pairing)
{
    if (std::fabs(model.front().time - transistor.front().time) > pairing)
        throw MeasureError("the records start on different reference edges, the model at "
                           + std::to_string(model.front().time * 1e9) + " ns and the transistors at "
                           + std::to_string(transistor.front().time * 1e9) + " ns, so their cycles would pair out of step");

    const double model_mean = window_mean(model, settled, "model");
    const double transistor_mean = window_mean(transistor, settled, "transistor");

    ResponseError result{};
    double worst_difference = 0.0;
    std::size_t nearest = 0;
    for (const PhaseSample& t : transistor) {
        if (t.time < response.from || t.time > response.to)
            continue;
        while (nearest + 1 < model.size()
               && std::fabs(model[nearest + 1].time - t.time) <= std::fabs(model[nearest].time - t.time))
            ++nearest;
        if (std::fabs(model[nearest].time - t.time) > pairing)
            throw MeasureError("no model cycle within " + std::to_string(pairing * 1e9) + " ns of the transistor cycle at "
                               + std::to_string(t.time * 1e6) + " us");

        const double deviation = t.error - transistor_mean;
        const double difference = (model[nearest].error - model_mean) - deviation;
        result.peak = std::max(result.peak, std::fabs(deviation));
        worst_difference = std::max(worst_difference, std::fabs(difference));
        ++result.pairs;
    }
    if (result.pairs < 2)
        throw MeasureError("fewer than two transistor cycles in the response window");
    if (!(result.peak > 1e-12))
        throw MeasureError("the transistor response stays within 1 ps of its settled mean, so there is nothing to compare");
    result.error_pct = 100.0 * worst_difference / result.peak;
    return result;
}

}  // namespace samdip
