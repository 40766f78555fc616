#include "model.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace samdip {

namespace {

constexpr double boltzmann = 1.380649e-23;

std::vector<std::string> split_commas(const std::string& line)
{
    std::vector<std::string> fields;
    std::string field;
    std::istringstream stream(line);
    while (std::getline(stream, field, ',')) {
        const auto first = field.find_first_not_of(" \t\r");
        const auto last = field.find_last_not_of(" \t\r");
        fields.push_back(first == std::string::npos ? "" : field.substr(first, last - first + 1));
    }
    if (!line.empty() && line.back() == ',')
        fields.push_back("");
    return fields;
}

bool parse_positive(const std::string& token, double& value)
{
    const char* begin = token.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && errno != ERANGE && std::isfinite(value) && value > 0;
}

bool parse_kind(const std::string& text, NoiseKind& kind)
{
    static const std::map<std::string, NoiseKind> kinds = {
        {"oscillator_phase", NoiseKind::oscillator_phase},
        {"pump_current", NoiseKind::pump_current},
        {"feedback_timing", NoiseKind::feedback_timing},
        {"output_timing", NoiseKind::output_timing},
        {"slow_voltage", NoiseKind::slow_voltage},
    };
    const auto found = kinds.find(text);
    if (found == kinds.end())
        return false;
    kind = found->second;
    return true;
}

bool plain_name(const std::string& name)
{
    return !name.empty()
        && std::all_of(name.begin(), name.end(), [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; });
}

}  // namespace

// NOISE SOURCES

double NoiseSource::at(double freq) const
{
    if (freq < offset.front() * (1 - 1e-9) || freq > offset.back() * (1 + 1e-9))
        throw ModelError("noise source '" + name + "' does not cover " + std::to_string(freq) + " Hz");
    std::size_t k = 0;
    while (k + 2 < offset.size() && freq > offset[k + 1])
        ++k;
    if (offset.size() == 1)
        return value.front();
    const double x = std::log(freq / offset[k]) / std::log(offset[k + 1] / offset[k]);
    return std::exp(std::log(value[k]) + x * (std::log(value[k + 1]) - std::log(value[k])));
}

std::vector<NoiseSource> parse_noise_sources(std::istream& in, const std::string& source)
{
    std::string line;
    int line_number = 0;
    bool header = false;
    std::vector<NoiseSource> sources;

    while (std::getline(in, line)) {
        ++line_number;
        const std::string where = source + ":" + std::to_string(line_number);
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        const std::vector<std::string> fields = split_commas(line);
        if (!header) {
            if (fields != std::vector<std::string>{"offset_hz", "source", "kind", "value"})
                throw ModelError(where + ": header must be offset_hz,source,kind,value");
            header = true;
            continue;
        }
        if (fields.size() != 4)
            throw ModelError(where + ": expected 4 fields, got " + std::to_string(fields.size()));

        double offset, value;
        NoiseKind kind;
        if (!parse_positive(fields[0], offset))
            throw ModelError(where + ": offset '" + fields[0] + "' is not a positive number");
        if (!plain_name(fields[1]))
            throw ModelError(where + ": source name '" + fields[1] + "' must be letters, digits and '_'");
        if (fields[1] == "r1")
            throw ModelError(where + ": source name 'r1' is kept for R1's own noise");
        if (!parse_kind(fields[2], kind))
            throw ModelError(where + ": unknown kind '" + fields[2] + "'");
        if (!parse_positive(fields[3], value))
            throw ModelError(where + ": value '" + fields[3] + "' is not a positive number");

        auto named = std::find_if(sources.begin(), sources.end(), [&](const NoiseSource& s) { return s.name == fields[1]; });
        if (named == sources.end()) {
            sources.push_back({fields[1], kind, {}, {}});
            named = sources.end() - 1;
        }
        if (named->kind != kind)
            throw ModelError(where + ": source '" + fields[1] + "' given with two kinds");
        if (!named->offset.empty() && offset <= named->offset.back())
            throw ModelError(where + ": offsets of source '" + fields[1] + "' must rise");
        named->offset.push_back(offset);
        named->value.push_back(value);
    }
    if (!header)
        throw ModelError(source + ": empty file");
    if (sources.empty())
        throw ModelError(source + ": no noise sources");
    for (const NoiseSource& s : sources)
        if (s.offset.front() > jitter_from_hz * (1 + 1e-9) || s.offset.back() < jitter_to_hz * (1 - 1e-9))
            throw ModelError(source + ": source '" + s.name + "' does not cover 10 kHz to 50 MHz");
    return sources;
}

std::vector<NoiseSource> read_noise_sources(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ModelError(path + ": cannot open");
    return parse_noise_sources(file, path);
}

// JITTER
// Output phase at N fref in tracking, from each source through its own transfer:
// oscillator phase 1/(1 + G), pump current 2 pi Kvco Z/(s (1 + G)), feedback
// timing 2 pi N fref G/(1 + G), output timing 2 pi N fref, and a voltage on vslow
// 2 pi Ks/(s (1 + G)), as a voltage on vctrl would be with Kvco. The supply enters as
// vslow does, with the pushing in place of Ks. R1's 4kTR1 enters in series with C1 and
// reaches vctrl as the current e/(R1 + 1/(s C1)).

JitterResult integrate_jitter(const Parameters& p, const Calibration& cal, const std::vector<NoiseSource>& sources,
                              double slow_gain, double pushing, double from, double to)
{
    constexpr int per_decade = 200;
    for (const NoiseSource& source : sources) {
        if (source.kind == NoiseKind::slow_voltage && !(slow_gain > 0 && std::isfinite(slow_gain)))
            throw ModelError("noise source '" + source.name + "' is a voltage on vslow and needs a positive slow gain "
                             "(slow_gain_hz_per_v or --slow-gain)");
        if (source.kind == NoiseKind::supply_voltage)
            check_pushing(pushing, p);
    }
    if (!(from > 0 && to > from && std::isfinite(to)))
        throw ModelError("the integration band must rise from a positive offset");
    const LinearLoop loop = linear_loop(p, cal, 1);
    const double carrier = p.ratio * p.fref;
    const double kelvin = p.temp_c + 273.15;

    JitterResult result{};
    const int points = static_cast<int>(std::ceil(std::log10(to / from) * per_decade));
    for (int k = 0; k <= points; ++k)
        result.offset.push_back(from * std::pow(to / from, static_cast<double>(k) / points));

    const std::size_t count = sources.size() + 1;
    result.spectrum.assign(count, std::vector<double>(result.offset.size(), 0.0));
    for (std::size_t j = 0; j < result.offset.size(); ++j) {
        const double f = result.offset[j];
        const std::complex<double> s(0.0, 2 * pi * f);
        const std::complex<double> g = loop.open_loop(f);
        const std::complex<double> error = 1.0 / (1.0 + g);
        const std::complex<double> per_amp = 2 * pi * cal.kvco * loop.impedance(f) / s * error;
        const std::complex<double> per_slow_volt = 2 * pi * slow_gain / s * error;
        const std::complex<double> per_supply_volt = 2 * pi * pushing / s * error;
        const double timing = std::norm(2 * pi * carrier);

        for (std::size_t n = 0; n < sources.size(); ++n) {
            const double value = sources[n].at(f);
            double out = 0.0;
            switch (sources[n].kind) {
            case NoiseKind::oscillator_phase:
                out = value * std::norm(error);
                break;
            case NoiseKind::pump_current:
                out = value * std::norm(per_amp);
                break;
            case NoiseKind::feedback_timing:
                out = value * timing * std::norm(g * error);
                break;
            case NoiseKind::output_timing:
                out = value * timing;
                break;
            case NoiseKind::slow_voltage:
                out = value * std::norm(per_slow_volt);
                break;
            case NoiseKind::supply_voltage:
                out = value * std::norm(per_supply_volt);
                break;
            }
            result.spectrum[n][j] = out;
        }
        const std::complex<double> branch = p.r1 + 1.0 / (s * p.c1);
        result.spectrum[count - 1][j] = 4 * boltzmann * kelvin * p.r1 * std::norm(per_amp / branch);
    }

    // Trapezoids in log frequency, S f d(ln f)
    double total = 0.0;
    for (std::size_t n = 0; n < count; ++n) {
        double area = 0.0;
        for (std::size_t j = 1; j < result.offset.size(); ++j) {
            const double step = std::log(result.offset[j] / result.offset[j - 1]);
            area += 0.5 * step
                * (result.spectrum[n][j] * result.offset[j] + result.spectrum[n][j - 1] * result.offset[j - 1]);
        }
        const double seconds = std::sqrt(area) / (2 * pi * carrier);
        result.by_source.push_back({n + 1 < count ? sources[n].name : "r1", seconds});
        total += area;
    }
    result.total = std::sqrt(total) / (2 * pi * carrier);
    return result;
}

// SUPPLY NOISE

namespace {

void check_density(double density, const std::string& where)
{
    if (!(density > 0 && density < supply_density_max))
        throw ModelError(where + ": supply density must be positive and below 1 mV/rtHz, in V/rtHz");
}

}  // namespace

NoiseSource white_supply(double density)
{
    check_density(density, "white supply");
    return {"supply", NoiseKind::supply_voltage, {jitter_from_hz, jitter_to_hz}, {density * density, density * density}};
}

NoiseSource parse_supply_table(std::istream& in, const std::string& source)
{
    std::string line;
    int line_number = 0;
    bool header = false;
    NoiseSource supply{"supply", NoiseKind::supply_voltage, {}, {}};

    while (std::getline(in, line)) {
        ++line_number;
        const std::string where = source + ":" + std::to_string(line_number);
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        const std::vector<std::string> fields = split_commas(line);
        if (!header) {
            if (fields != std::vector<std::string>{"offset_hz", "density_v_per_rthz"})
                throw ModelError(where + ": header must be offset_hz,density_v_per_rthz");
            header = true;
            continue;
        }
        if (fields.size() != 2)
            throw ModelError(where + ": expected 2 fields, got " + std::to_string(fields.size()));
        double offset, density;
        if (!parse_positive(fields[0], offset))
            throw ModelError(where + ": offset '" + fields[0] + "' is not a positive number");
        if (!parse_positive(fields[1], density))
            throw ModelError(where + ": density '" + fields[1] + "' is not a positive number");
        check_density(density, where);
        if (!supply.offset.empty() && offset <= supply.offset.back())
            throw ModelError(where + ": offsets must rise");
        supply.offset.push_back(offset);
        supply.value.push_back(density * density);
    }
    if (!header)
        throw ModelError(source + ": empty file");
    if (supply.offset.empty())
        throw ModelError(source + ": no densities");
    if (supply.offset.front() > jitter_from_hz * (1 + 1e-9) || supply.offset.back() < jitter_to_hz * (1 - 1e-9))
        throw ModelError(source + ": the supply table does not cover 10 kHz to 50 MHz");
    return supply;
}

NoiseSource read_supply_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ModelError(path + ": cannot open");
    return parse_supply_table(file, path);
}

// A pushing of the carrier's own frequency per volt or more is taken as a unit error
void check_pushing(double pushing, const Parameters& p)
{
    if (!(std::isfinite(pushing) && pushing != 0 && std::fabs(pushing) < p.ratio * p.fref))
        throw ModelError("the supply needs a nonzero pushing in Hz/V, smaller than the carrier per volt (--pushing)");
}

// A tone of amplitude A at f moves the oscillator by pushing A, a phase of pushing A/f
// peak, which the loop leaves as 1 - H there
double supply_tone_peak(const Parameters& p, const Calibration& cal, double pushing, double amplitude, double freq)
{
    check_pushing(pushing, p);
    if (!(amplitude > 0 && amplitude < 1))
        throw ModelError("the supply tone's amplitude must be positive and below 1 V");
    if (!(freq > 0 && std::isfinite(freq)))
        throw ModelError("the supply tone's offset must be a positive frequency");
    const LinearLoop loop = linear_loop(p, cal, 1);
    const double phase = std::fabs(pushing) * amplitude / freq * std::abs(1.0 / (1.0 + loop.open_loop(freq)));
    return phase / (2 * pi * p.ratio * p.fref);
}

// Log-log between the integration points either side
double output_phase_noise(const JitterResult& result, double freq)
{
    const std::vector<double>& offset = result.offset;
    if (offset.size() < 2 || freq < offset.front() || freq > offset.back())
        throw ModelError("output phase noise asked at " + std::to_string(freq) + " Hz, outside the integration");
    std::size_t k = 0;
    while (k + 2 < offset.size() && freq > offset[k + 1])
        ++k;
    double below = 0.0, above = 0.0;
    for (const auto& spectrum : result.spectrum) {
        below += spectrum[k];
        above += spectrum[k + 1];
    }
    const double x = std::log(freq / offset[k]) / std::log(offset[k + 1] / offset[k]);
    return std::exp(std::log(below) + x * (std::log(above) - std::log(below)));
}

}  // namespace samdip
