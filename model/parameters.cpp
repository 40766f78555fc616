#include "model.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <sstream>

namespace samdip {

namespace {

std::string trim_blanks(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

bool parse_double(const std::string& token, double& value)
{
    const char* begin = token.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

// KEY TABLE

using Setter = std::function<void(Parameters&, double)>;

std::map<std::string, Setter> numeric_keys()
{
    std::map<std::string, Setter> keys = {
        {"vdd_v", [](Parameters& p, double x) { p.vdd = x; }},
        {"temp_c", [](Parameters& p, double x) { p.temp_c = x; }},
        {"fref_hz", [](Parameters& p, double x) { p.fref = x; }},
        {"ratio", [](Parameters& p, double x) { p.ratio = static_cast<int>(x); }},
        {"r1_ohm", [](Parameters& p, double x) { p.r1 = x; }},
        {"c1_f", [](Parameters& p, double x) { p.c1 = x; }},
        {"c2_f", [](Parameters& p, double x) { p.c2 = x; }},
        {"cvar_f", [](Parameters& p, double x) { p.cvar = x; }},
        {"pump_gain_g", [](Parameters& p, double x) { p.pump_gain = x; }},
        {"pump_gain_width_s", [](Parameters& p, double x) { p.pump_gain_width = x; }},
        {"pump_mismatch", [](Parameters& p, double x) { p.pump_mismatch = x; }},
        {"reset_pulse_s", [](Parameters& p, double x) { p.reset_pulse = x; }},
        {"leakage_a", [](Parameters& p, double x) { p.leakage = x; }},
        {"static_offset_s", [](Parameters& p, double x) { p.static_offset = x; }},
        {"divider_delay_s", [](Parameters& p, double x) { p.divider_delay = x; }},
        {"fb_fall_offset_s", [](Parameters& p, double x) { p.fb_fall_offset = x; }},
        {"far_window_s", [](Parameters& p, double x) { p.far_window = x; }},
        {"preset_low_v", [](Parameters& p, double x) { p.preset[0] = x; }},
        {"preset_mid_v", [](Parameters& p, double x) { p.preset[1] = x; }},
        {"preset_high_v", [](Parameters& p, double x) { p.preset[2] = x; }},
        {"slow_gain_hz_per_v", [](Parameters& p, double x) { p.slow.gain = x; }},
        {"slow_time_s", [](Parameters& p, double x) { p.slow.time = x; }},
        {"slow_mid_v", [](Parameters& p, double x) { p.slow.mid = x; }},
        {"slow_min_v", [](Parameters& p, double x) { p.slow.min = x; }},
        {"slow_max_v", [](Parameters& p, double x) { p.slow.max = x; }},
        {"tuning_min_v", [](Parameters& p, double x) { p.tuning_min = x; }},
        {"tuning_max_v", [](Parameters& p, double x) { p.tuning_max = x; }},
        {"window_low_v", [](Parameters& p, double x) { p.window_low_v = x; }},
        {"window_high_v", [](Parameters& p, double x) { p.window_high_v = x; }},
    };
    for (int t = 0; t < trim_count; ++t)
        keys["ip_trim" + std::to_string(t) + "_a"] = [t](Parameters& p, double x) { p.ip_trim[t] = x; };
    for (int k = 0; k < tuning_points; ++k)
        keys["vco_v" + std::to_string(k) + "_v"] = [k](Parameters& p, double x) { p.vco_v[k] = x; };
    for (int b = 0; b < band_count; ++b)
        for (int k = 0; k < tuning_points; ++k)
            keys["band" + std::to_string(b) + "_f" + std::to_string(k) + "_hz"]
                = [b, k](Parameters& p, double x) { p.band_f[b][k] = x; };
    return keys;
}

// RANGE CHECKS
// Each failure names the file and the line of the key it names first.

constexpr double vdd_lowest = 1.62, vdd_highest = 1.98;     // 1.71 to 1.89 V with a margin of 0.09 V
constexpr double temp_lowest = -55, temp_highest = 150;     // -40 to 105 C with a margin

using Where = std::function<std::string(const std::string&)>;

void require(bool ok, const std::string& source, const std::string& what)
{
    if (!ok)
        throw ModelError(source + ": " + what);
}

void check_parameters(const Parameters& p, const Where& at)
{
    require(p.vdd >= vdd_lowest && p.vdd <= vdd_highest, at("vdd_v"),
            "vdd_v must lie within 1.62 to 1.98 V, the supply range of 1.71 to 1.89 V with a margin");
    require(p.temp_c >= temp_lowest && p.temp_c <= temp_highest, at("temp_c"),
            "temp_c must lie within -55 to 150 C, the range of -40 to 105 C with a margin");
    require(p.fref > 0, at("fref_hz"), "fref_hz must be positive");
    require(p.ratio >= 1, at("ratio"), "ratio must be a whole number of at least 1");
    require(p.r1 > 0, at("r1_ohm"), "r1_ohm must be positive");
    require(p.c1 > 0, at("c1_f"), "c1_f must be positive");
    require(p.c2 >= 0, at("c2_f"), "c2_f and cvar_f must not be negative");
    require(p.cvar >= 0, at("cvar_f"), "c2_f and cvar_f must not be negative");
    require(p.pump_gain > 0, at("pump_gain_g"), "pump_gain_g must be positive");
    require(p.pump_gain_width >= 0, at("pump_gain_width_s"), "pump_gain_width_s must not be negative");
    require(p.pump_mismatch > -1, at("pump_mismatch"), "pump_mismatch must be above -1");
    require(p.reset_pulse >= 0, at("reset_pulse_s"), "reset_pulse_s must not be negative");
    require(p.divider_delay >= 0, at("divider_delay_s"), "divider_delay_s must not be negative");
    require(p.far_window > 0, at("far_window_s"), "far_window_s must be positive");
    require(std::fabs(p.fb_fall_offset) < 0.25 / p.fref, at("fb_fall_offset_s"),
            "fb_fall_offset_s must be under a quarter period");
    for (int t = 0; t < trim_count; ++t) {
        const std::string name = "ip_trim" + std::to_string(t) + "_a";
        require(p.ip_trim[t] > 0, at(name), name + " must be positive");
    }
    const char* const preset_names[] = {"preset_low_v", "preset_mid_v", "preset_high_v"};
    for (int k = 0; k < 3; ++k)
        require(p.preset[k] > 0 && p.preset[k] < p.vdd, at(preset_names[k]),
                std::string(preset_names[k]) + " must lie between 0 and vdd_v");
    require(p.preset[0] < p.preset[1], at("preset_mid_v"), "preset levels must rise from low to mid to high");
    require(p.preset[1] < p.preset[2], at("preset_high_v"), "preset levels must rise from low to mid to high");
    if (p.slow.present) {
        require(p.slow.gain > 0, at("slow_gain_hz_per_v"), "slow_gain_hz_per_v must be positive");
        require(p.slow.time > 0, at("slow_time_s"), "slow_time_s must be positive");
        require(p.slow.min < p.slow.mid && p.slow.mid < p.slow.max, at("slow_min_v"),
                "slow_min_v, slow_mid_v and slow_max_v must rise in that order");
        require(p.slow.min >= 0 && p.slow.max <= p.vdd, at(p.slow.min < 0 ? "slow_min_v" : "slow_max_v"),
                "slow_min_v and slow_max_v must lie within 0 to vdd_v");
    }
    if (p.tuning_range) {
        require(p.tuning_min < p.tuning_max, at("tuning_min_v"), "tuning_min_v must lie below tuning_max_v");
        require(p.tuning_min >= 0 && p.tuning_max <= p.vdd, at(p.tuning_min < 0 ? "tuning_min_v" : "tuning_max_v"),
                "tuning_min_v and tuning_max_v must lie within 0 to vdd_v");
    }
    require(std::isnan(p.window_low_v) == std::isnan(p.window_high_v),
            at(std::isnan(p.window_low_v) ? "window_high_v" : "window_low_v"),
            "window_low_v and window_high_v must be given together");
    require(!p.window_known() || (p.window_low_v > 0 && p.window_low_v < p.window_high_v && p.window_high_v < p.vdd),
            at("window_low_v"), "window_low_v and window_high_v must lie in order between 0 and vdd_v");
    if (!p.band_table)
        return;
    for (int k = 0; k < tuning_points; ++k) {
        const std::string name = "vco_v" + std::to_string(k) + "_v";
        require(p.vco_v[k] >= 0 && p.vco_v[k] <= p.vdd, at(name), name + " must lie within 0 to vdd_v");
        if (k > 0)
            require(p.vco_v[k] > p.vco_v[k - 1], at(name), "tuning points vco_v*_v must rise");
    }
    for (int b = 0; b < band_count; ++b)
        for (int k = 0; k < tuning_points; ++k) {
            const std::string name = "band" + std::to_string(b) + "_f" + std::to_string(k) + "_hz";
            require(p.band_f[b][k] > 0, at(name), name + " must be positive");
            if (k > 0)
                require(p.band_f[b][k] > p.band_f[b][k - 1], at(name), name + " must rise with vctrl");
        }
}

}  // namespace

// PARSING

Parameters parse_parameters(std::istream& in, const std::string& source)
{
    const std::map<std::string, Setter> keys = numeric_keys();
    Parameters p;
    std::map<std::string, int> seen;            // key and its line
    std::string line;
    int line_number = 0;

    while (std::getline(in, line)) {
        ++line_number;
        const std::string where = source + ":" + std::to_string(line_number);
        const std::string text = trim_blanks(line.substr(0, line.find('#')));
        if (text.empty())
            continue;

        const auto equals = text.find('=');
        if (equals == std::string::npos)
            throw ModelError(where + ": expected 'name = value', got '" + text + "'");
        const std::string name = trim_blanks(text.substr(0, equals));
        const std::string value = trim_blanks(text.substr(equals + 1));
        if (name.empty() || value.empty())
            throw ModelError(where + ": expected 'name = value', got '" + text + "'");
        if (name != "corner" && !keys.count(name))
            throw ModelError(where + ": unknown parameter '" + name + "'");
        if (!seen.emplace(name, line_number).second)
            throw ModelError(where + ": parameter '" + name + "' given twice, first at line "
                             + std::to_string(seen.at(name)));

        if (name == "corner") {
            if (value.find_first_of(" \t=") != std::string::npos)
                throw ModelError(where + ": corner must be one word, got '" + value + "'");
            p.corner = value;
            continue;
        }
        double number;
        if (!parse_double(value, number))
            throw ModelError(where + ": parameter '" + name + "' is not a number: '" + value + "'");
        // A ratio beyond an int would not survive the conversion
        if (name == "ratio" && (number != std::floor(number) || number < 1 || number > 65536))
            throw ModelError(where + ": parameter 'ratio' must be a whole number from 1 to 65536");
        keys.at(name)(p, number);
    }
    if (in.bad())
        throw ModelError(source + ": read error");

    // Missing keys, all named. Without a width, g lasts the whole pulse. A file may leave
    // out the band table (every tuning point and band point) for a run given a measured
    // curve, and cvar_f for a step given its own, but not part of the table. The slow
    // path's keys come all together or not at all, and so do the tuning range's.
    // thresholds may be left out too, and whatever reads the window flag then fails.
    auto band_key = [](const std::string& name) {
        return name.rfind("vco_v", 0) == 0 || (name.rfind("band", 0) == 0 && name.find("_f") != std::string::npos);
    };
    auto any_seen = [&seen](const std::function<bool(const std::string&)>& matches) {
        return std::any_of(seen.begin(), seen.end(), [&matches](const auto& entry) { return matches(entry.first); });
    };
    p.band_table = any_seen(band_key);
    p.varactors = seen.count("cvar_f") != 0;
    const auto slow_key = [](const std::string& name) { return name.rfind("slow_", 0) == 0; };
    p.slow.present = any_seen(slow_key);
    p.slow.reference = p.preset[1];
    const auto range_key = [](const std::string& name) { return name.rfind("tuning_", 0) == 0; };
    p.tuning_range = any_seen(range_key);
    std::string missing;
    if (!seen.count("corner"))
        missing += " corner";
    for (const auto& [name, setter] : keys)
        if (!seen.count(name) && name != "pump_gain_width_s" && name != "cvar_f" && name != "window_low_v"
            && name != "window_high_v" && (p.band_table || !band_key(name)) && (p.slow.present || !slow_key(name))
            && (p.tuning_range || !range_key(name)))
            missing += " " + name;
    if (!missing.empty())
        throw ModelError(source + ": missing parameter" + (missing.find(' ', 1) == std::string::npos ? "" : "s")
                         + missing);

    check_parameters(p, [&](const std::string& name) {
        const auto found = seen.find(name);
        return found == seen.end() ? source : source + ":" + std::to_string(found->second);
    });
    return p;
}

Parameters read_parameters(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ModelError(path + ": cannot open");
    return parse_parameters(file, path);
}

// TUNING CURVE

namespace {

std::size_t segment_of(const std::vector<double>& knots, double x)
{
    std::size_t k = 0;
    while (k + 2 < knots.size() && x >= knots[k + 1])
        ++k;
    return k;
}

}  // namespace

double TuningCurve::slope(double vctrl) const
{
    const std::size_t k = segment_of(v, vctrl);
    return (f[k + 1] - f[k]) / (v[k + 1] - v[k]);
}

double TuningCurve::at(double vctrl) const
{
    const std::size_t k = segment_of(v, vctrl);
    return f[k] + slope(vctrl) * (vctrl - v[k]);
}

double TuningCurve::solve(double freq) const
{
    const std::size_t k = segment_of(f, freq);
    return v[k] + (freq - f[k]) * (v[k + 1] - v[k]) / (f[k + 1] - f[k]);
}

TuningCurve band_curve(const Parameters& p, int band)
{
    if (band < 0 || band >= band_count)
        throw ModelError("band " + std::to_string(band) + " out of range");
    if (band == p.measured_band)
        return p.measured_curve;
    if (!p.band_table)
        throw ModelError("the parameter file has no band table, and band " + std::to_string(band)
                         + " has no measured tuning curve");
    TuningCurve curve;
    curve.v.assign(p.vco_v.begin(), p.vco_v.end());
    curve.f.assign(p.band_f[band].begin(), p.band_f[band].end());
    return curve;
}

// MEASURED TUNING CURVE
// Columns are found by name, so a table with more columns (a level, say) also reads.

TuningCurve parse_tuning_table(std::istream& in, const std::string& source)
{
    auto split = [](const std::string& line) {
        std::vector<std::string> cells;
        std::istringstream fields(line);
        std::string cell;
        while (std::getline(fields, cell, ','))
            cells.push_back(trim_blanks(cell));
        return cells;
    };

    std::string line;
    if (!std::getline(in, line))
        throw ModelError(source + ": empty tuning table");
    const std::vector<std::string> header = split(line);
    const auto column = [&](const std::string& name) {
        const auto found = std::find(header.begin(), header.end(), name);
        if (found == header.end())
            throw ModelError(source + ": no " + name + " column in the header '" + trim_blanks(line) + "'");
        return static_cast<std::size_t>(found - header.begin());
    };
    const std::size_t v_column = column("vctrl_v");
    const std::size_t f_column = column("freq_hz");

    TuningCurve curve;
    int number = 1;
    while (std::getline(in, line)) {
        ++number;
        const std::string where = source + ":" + std::to_string(number);
        if (trim_blanks(line).empty())
            continue;
        const std::vector<std::string> cells = split(line);
        double v, f;
        if (cells.size() != header.size() || !parse_double(cells[v_column], v) || !parse_double(cells[f_column], f))
            throw ModelError(where + ": not a tuning point: '" + trim_blanks(line) + "'");
        if (!(f > 0))
            throw ModelError(where + ": frequency must be positive");
        if (!curve.v.empty() && !(v > curve.v.back() && f > curve.f.back()))
            throw ModelError(where + ": vctrl and frequency must both rise from row to row");
        curve.v.push_back(v);
        curve.f.push_back(f);
    }
    if (in.bad())
        throw ModelError(source + ": read error");
    if (curve.v.size() < 2)
        throw ModelError(source + ": fewer than two tuning points");
    return curve;
}

TuningCurve read_tuning_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ModelError(path + ": cannot open");
    return parse_tuning_table(file, path);
}

void replace_band_curve(Parameters& p, int band, const TuningCurve& curve)
{
    if (band < 0 || band >= band_count)
        throw ModelError("band " + std::to_string(band) + " out of range");
    p.measured_band = band;
    p.measured_curve = curve;
}

// CALIBRATION
// The band nearest 3.2 GHz among those at or above it at the mid preset, so the loop
// locks between the low and the mid preset, where KCAL counts; the nearest of all only
// when no band reaches 3.2 GHz. Ties go to the lower code, the first met.

int pick_band(const Parameters& p)
{
    int best = 0, best_above = -1;
    double best_miss = std::numeric_limits<double>::infinity(), best_above_miss = best_miss;
    for (int b = 0; b < band_count; ++b) {
        const double offset = band_curve(p, b).at(p.preset[1]) - band_target_hz;
        if (std::fabs(offset) < best_miss) {
            best_miss = std::fabs(offset);
            best = b;
        }
        if (offset >= 0 && offset < best_above_miss) {
            best_above_miss = offset;
            best_above = b;
        }
    }
    return best_above >= 0 ? best_above : best;
}

int pick_trim(double count_difference)
{
    if (!(count_difference > 0))
        throw ModelError("count difference between the presets is not positive");
    const double code = 8 + std::round(std::log(kcal_target / count_difference) / std::log(trim_step));
    return static_cast<int>(std::clamp(code, 0.0, trim_count - 1.0));
}

// A band measured on its own, with a finer curve, is the band a bench's calibration
// picked on transistors, and is taken as it is.
Calibration calibrate(const Parameters& p)
{
    const int band = p.measured_band >= 0 ? p.measured_band : pick_band(p);
    const TuningCurve curve = band_curve(p, band);
    return calibrate(p, band, pick_trim(kcal_cycles * (curve.at(p.preset[1]) - curve.at(p.preset[0])) / band_target_hz));
}

Calibration calibrate(const Parameters& p, int band, int trim)
{
    if (trim < 0 || trim >= trim_count)
        throw ModelError("trim " + std::to_string(trim) + " out of range");
    Calibration cal{};
    cal.band = band;
    const TuningCurve curve = band_curve(p, cal.band);
    cal.count_difference = kcal_cycles * (curve.at(p.preset[1]) - curve.at(p.preset[0])) / band_target_hz;
    cal.trim = trim;
    cal.ip = p.ip_trim[cal.trim];
    const LockPoint lock = lock_point(p, curve);
    cal.vctrl_lock = lock.vctrl;
    cal.vslow_lock = lock.vslow;
    cal.slow_rail = lock.rail;
    cal.kvco = curve.slope(cal.vctrl_lock);
    cal.loop_gain = p.pump_gain * cal.ip * p.r1 * cal.kvco / p.ratio;
    return cal;
}

// The integrator holds the mean of vctrl at its reference, so vslow makes up the rest of
// N fref unless that needs more than its range.
LockPoint lock_point(const Parameters& p, const TuningCurve& curve)
{
    const double target = p.ratio * p.fref;
    if (!p.slow.present)
        return {curve.solve(target), std::numeric_limits<double>::quiet_NaN(), 0};

    const SlowPath& slow = p.slow;
    const double vslow = slow.mid + (target - curve.at(slow.reference)) / slow.gain;
    if (vslow > slow.max)
        return {curve.solve(target - slow.gain * (slow.max - slow.mid)), slow.max, 1};
    if (vslow < slow.min)
        return {curve.solve(target - slow.gain * (slow.min - slow.mid)), slow.min, -1};
    return {slow.reference, vslow, 0};
}

// DRIFT BETWEEN TWO FILES

void check_drift_pair(const Parameters& a, const Parameters& b, const std::string& source)
{
    require(a.fref == b.fref, source, "fref_hz differs from the other end's");
    require(a.ratio == b.ratio, source, "ratio differs from the other end's");
    require(a.band_table == b.band_table, source, "one end gives the band table and the other does not");
    require(!a.band_table || a.vco_v == b.vco_v, source, "tuning points vco_v*_v differ from the other end's");
    require(a.varactors == b.varactors, source, "one end gives cvar_f and the other does not");
    require(std::isfinite(a.pump_gain_width) == std::isfinite(b.pump_gain_width), source,
            "one end gives pump_gain_width_s and the other does not");
    require(a.slow.present == b.slow.present, source, "one end gives the slow path and the other does not");
    require(a.measured_band == b.measured_band, source, "the ends' measured tuning tables are of different bands");
    require(a.tuning_range == b.tuning_range, source, "one end gives the tuning range and the other does not");
    require(a.window_known() == b.window_known(), source, "one end gives the window thresholds and the other does not");
}

namespace {

double between(double a, double b, double x) { return (1 - x) * a + x * b; }

// Both curves on the union of their knots, where each is still linear, so the blend is exact
TuningCurve between(const TuningCurve& a, const TuningCurve& b, double x)
{
    std::vector<double> knots(a.v);
    knots.insert(knots.end(), b.v.begin(), b.v.end());
    std::sort(knots.begin(), knots.end());
    knots.erase(std::unique(knots.begin(), knots.end()), knots.end());
    TuningCurve curve;
    for (double v : knots) {
        curve.v.push_back(v);
        curve.f.push_back(between(a.at(v), b.at(v), x));
    }
    return curve;
}

}  // namespace

Parameters drifted(const Parameters& a, const Parameters& b, double x)
{
    if (!(x >= 0 && x <= 1))
        throw ModelError("drift state must lie within 0 to 1");
    check_drift_pair(a, b, "drift");
    Parameters p = a;
    if (x == 1)
        p.corner = b.corner;
    for (double Parameters::*key : {&Parameters::vdd, &Parameters::temp_c, &Parameters::r1, &Parameters::c1,
                                    &Parameters::c2, &Parameters::cvar, &Parameters::pump_gain,
                                    &Parameters::pump_mismatch, &Parameters::reset_pulse, &Parameters::leakage,
                                    &Parameters::static_offset, &Parameters::divider_delay,
                                    &Parameters::fb_fall_offset, &Parameters::far_window, &Parameters::tuning_min,
                                    &Parameters::tuning_max})
        p.*key = between(a.*key, b.*key, x);
    if (std::isfinite(a.pump_gain_width))
        p.pump_gain_width = between(a.pump_gain_width, b.pump_gain_width, x);
    if (a.window_known()) {
        p.window_low_v = between(a.window_low_v, b.window_low_v, x);
        p.window_high_v = between(a.window_high_v, b.window_high_v, x);
    }
    for (int t = 0; t < trim_count; ++t)
        p.ip_trim[t] = between(a.ip_trim[t], b.ip_trim[t], x);
    for (int k = 0; k < 3; ++k)
        p.preset[k] = between(a.preset[k], b.preset[k], x);
    for (int band = 0; band < band_count; ++band)
        for (int k = 0; k < tuning_points; ++k)
            p.band_f[band][k] = between(a.band_f[band][k], b.band_f[band][k], x);
    if (a.measured_band >= 0)
        p.measured_curve = between(a.measured_curve, b.measured_curve, x);
    for (double SlowPath::*key : {&SlowPath::gain, &SlowPath::time, &SlowPath::mid, &SlowPath::min, &SlowPath::max,
                                  &SlowPath::reference})
        p.slow.*key = between(a.slow.*key, b.slow.*key, x);
    return p;
}

}  // namespace samdip
