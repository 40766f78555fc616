#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

namespace samdip {

namespace {

std::string trim(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    return text.substr(first, text.find_last_not_of(" \t\r") - first + 1);
}

std::vector<std::string> split_fields(const std::string& line)
{
    std::vector<std::string> fields;
    std::istringstream stream(line);
    std::string field;
    while (std::getline(stream, field, ','))
        fields.push_back(trim(field));
    return fields;
}

struct BandRange {
    double low;
    double high;
    double middle;          // frequency at the middle of the vctrl window
    double kvco;
};

BandRange band_range(int band, std::vector<std::pair<double, double>> points)
{
    std::sort(points.begin(), points.end());
    const std::string name = "band " + std::to_string(band);
    if (points.size() < 2)
        throw MeasureError(name + " has fewer than two vctrl points");
    for (std::size_t k = 0; k + 1 < points.size(); ++k)
        if (points[k].first == points[k + 1].first)
            throw MeasureError(name + " lists one vctrl twice");

    BandRange range{};
    const auto [low, high] = std::minmax_element(points.begin(), points.end(),
                                                 [](const auto& a, const auto& b) { return a.second < b.second; });
    range.low = low->second;
    range.high = high->second;

    const auto& first = points.front();
    const auto& last = points.back();
    range.kvco = (last.second - first.second) / (last.first - first.first);

    // Middle frequency, piecewise linear between points
    const double v_middle = 0.5 * (first.first + last.first);
    for (std::size_t k = 0; k + 1 < points.size(); ++k)
        if (points[k + 1].first >= v_middle) {
            const auto& a = points[k];
            const auto& b = points[k + 1];
            range.middle = a.second + (b.second - a.second) * (v_middle - a.first) / (b.first - a.first);
            break;
        }
    return range;
}

}  // namespace

std::vector<BandPoint> parse_band_table(std::istream& in, const std::string& source)
{
    std::vector<BandPoint> points;
    std::string line;
    std::size_t line_number = 0;
    bool first_line = true;

    while (std::getline(in, line)) {
        ++line_number;
        if (trim(line).empty())
            continue;
        const std::vector<std::string> fields = split_fields(line);
        const std::string where = source + ":" + std::to_string(line_number);

        // Optional header
        if (first_line) {
            first_line = false;
            if (fields == std::vector<std::string>{"band", "vctrl", "freq_hz"})
                continue;
        }

        double band, vctrl, freq;
        if (fields.size() != 3)
            throw MeasureError(where + ": expected band,vctrl,freq_hz");
        if (!parse_number(fields[0], band) || band < 0 || band > 1e6 || band != std::floor(band))
            throw MeasureError(where + ": band '" + fields[0] + "' is not a band code");
        if (!parse_number(fields[1], vctrl) || !parse_number(fields[2], freq))
            throw MeasureError(where + ": vctrl or frequency is not a number");
        points.push_back({static_cast<int>(band), vctrl, freq});
    }

    if (points.empty())
        throw MeasureError(source + ": no band rows");
    return points;
}

std::vector<BandPoint> read_band_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open");
    return parse_band_table(file, path);
}

// Overlap of two neighbouring codes is their shared range over the step between their middle frequencies,
// so a gap between bands reads as a negative overlap.
BandSummary summarize_bands(const std::vector<BandPoint>& points)
{
    std::map<int, std::vector<std::pair<double, double>>> by_band;
    for (const BandPoint& p : points)
        by_band[p.band].emplace_back(p.vctrl, p.freq);
    if (by_band.size() < 2)
        throw MeasureError("band table needs at least two bands");

    std::map<int, BandRange> ranges;
    for (const auto& [band, band_points] : by_band)
        ranges[band] = band_range(band, band_points);

    BandSummary summary{};
    summary.f_low = ranges.begin()->second.low;
    summary.f_high = ranges.begin()->second.high;
    summary.overlap_pct = std::numeric_limits<double>::infinity();
    for (auto next = ranges.begin(); next != ranges.end(); ++next) {
        const BandRange& range = next->second;
        summary.kvco[next->first] = range.kvco;
        summary.f_low = std::min(summary.f_low, range.low);
        summary.f_high = std::max(summary.f_high, range.high);
        if (next == ranges.begin())
            continue;

        const BandRange& previous = std::prev(next)->second;
        const double shared = std::min(previous.high, range.high) - std::max(previous.low, range.low);
        const double step = std::fabs(previous.middle - range.middle);
        if (step == 0.0)
            throw MeasureError("bands " + std::to_string(std::prev(next)->first) + " and "
                               + std::to_string(next->first) + " have the same middle frequency");
        summary.overlap_pct = std::min(summary.overlap_pct, 100.0 * shared / step);
    }
    return summary;
}

}  // namespace samdip
