#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iostream>
#include <memory>
#include <set>

using namespace samdip;

namespace {

constexpr int feedback_ratio = 32;      // oscillator at 32 fref

const char* const usage =
    "usage: samdip-measure COMMAND --file F [options]\n"
    "  freq    --signal S [--minus S2] [--threshold V] [--from T0] [--to T1] [--name N]\n"
    "  duty    --signal S [--minus S2] [--threshold V] [--from T0] [--to T1] [--name N]\n"
    "  delay   --start S1 --stop S2 [--edge rise|fall] [--threshold V] [--from T0] [--to T1] [--name N]\n"
    "  quad    --i S [--i-minus S] --q S [--q-minus S] [--threshold V] [--from T0] [--to T1]\n"
    "  pulse   --signal S [--threshold V] [--from T0] [--to T1] [--name N]\n"
    "  phase   --ref S --fb S [--threshold V] [--out CSV]\n"
    "  lock    --ref S --fb S [--threshold V] --window T0:T1 [--band 10e-12] [--mean-max 100e-12]\n"
    "  count   --clock S [--minus S2] --divided S [--from T0] [--to T1]\n"
    "  correct --ref S --fb S --from T0 --cycles N --drift S [--least 0.2]\n"
    "  spur    --signal S --fref Hz --kvco HzPerV [--from T0] [--to T1] [--carrier Hz]\n"
    "  bands   --table CSV\n"
    "  compare --model CSV --transistor CSV --settled T0:T1 --phase T0:T1 --frequency T0:T1\n"
    "  isf     --kicked F --kicks CSV --charge Q --width T --signal S --minus S2 [--window T] [--out CSV]\n"
    "          [--points N --points-out CSV [--extra S3]] [--noise CSV --phase-noise CSV]\n"
    "  source  --spectrum F --name N --kind K --out CSV [--to Hz]\n"
    "          timing: --slope V/s --rate Hz; oscillator_phase: --pushing Hz/A; pump_current: --idle F --fraction X\n";

// OPTIONS

class Options {
public:
    Options(int argc, char** argv, const std::set<std::string>& allowed)
    {
        for (int k = 2; k < argc; k += 2) {
            const std::string key = argv[k];
            if (key.rfind("--", 0) != 0 || !allowed.count(key.substr(2)))
                throw MeasureError("unknown option '" + key + "'");
            if (k + 1 >= argc)
                throw MeasureError("option '" + key + "' needs a value");
            if (!values_.emplace(key.substr(2), argv[k + 1]).second)
                throw MeasureError("option '" + key + "' given twice");
        }
    }

    bool has(const std::string& key) const { return values_.count(key) != 0; }

    std::string text(const std::string& key, const std::string& fallback = "") const
    {
        const auto found = values_.find(key);
        if (found != values_.end())
            return found->second;
        if (fallback.empty())
            throw MeasureError("option --" + key + " is required");
        return fallback;
    }

    double number(const std::string& key) const
    {
        double value;
        if (!parse_number(text(key), value))
            throw MeasureError("option --" + key + " is not a number: '" + text(key) + "'");
        return value;
    }

    double number(const std::string& key, double fallback) const { return has(key) ? number(key) : fallback; }

    std::optional<double> threshold() const
    {
        if (!has("threshold"))
            return std::nullopt;
        return number("threshold");
    }

    Window window() const
    {
        Window window;
        window.from = number("from", window.from);
        window.to = number("to", window.to);
        return window;
    }

private:
    std::map<std::string, std::string> values_;
};

struct Figure {
    std::string name;
    double value;
    bool integer = false;
};

using Figures = std::vector<Figure>;

Waveform signal(const Record& record, const Options& options, const std::string& key, const std::string& minus_key)
{
    const std::string minus = options.has(minus_key) ? options.text(minus_key) : "";
    return waveform(record, options.text(key), minus);
}

// Window T0:T1
Window span(const Options& options, const std::string& key)
{
    const std::string text = options.text(key);
    const auto colon = text.find(':');
    Window window;
    if (colon == std::string::npos || !parse_number(text.substr(0, colon), window.from)
        || !parse_number(text.substr(colon + 1), window.to) || !(window.to > window.from))
        throw MeasureError("--" + key + " must be T0:T1 with T1 after T0, not '" + text + "'");
    return window;
}

// SUBCOMMANDS

Figures measure_freq(const Options& options)
{
    const Record record = read_wrdata(options.text("file"));
    const Edges edges = find_edges(signal(record, options, "signal", "minus"), options.threshold(), options.window());
    return {{options.text("name", "freq_hz"), frequency(edges)}};
}

Figures measure_duty(const Options& options)
{
    const Record record = read_wrdata(options.text("file"));
    const Edges edges = find_edges(signal(record, options, "signal", "minus"), options.threshold(), options.window());
    return {{options.text("name", "duty_pct"), 100.0 * duty_cycle(edges)}};
}

Figures measure_delay(const Options& options)
{
    const Record record = read_wrdata(options.text("file"));
    const std::string edge = options.text("edge", "rise");
    if (edge != "rise" && edge != "fall")
        throw MeasureError("--edge must be rise or fall");

    const Edges start = find_edges(waveform(record, options.text("start")), options.threshold(), options.window());
    const Edges stop = find_edges(waveform(record, options.text("stop")), options.threshold(), options.window());
    const double delay = edge == "rise" ? mean_delay(start.rise, stop.rise) : mean_delay(start.fall, stop.fall);
    return {{options.text("name", "delay_s"), delay}};
}

Figures measure_quad(const Options& options)
{
    const Record record = read_wrdata(options.text("file"));
    const Edges i = find_edges(signal(record, options, "i", "i-minus"), options.threshold(), options.window());
    const Edges q = find_edges(signal(record, options, "q", "q-minus"), options.threshold(), options.window());
    const Quadrature result = quadrature(i, q);
    return {
        {"quad_error_ps", 1e12 * result.worst_error},
        {"quad_rise_ps", 1e12 * result.rise_error},
        {"quad_fall_ps", 1e12 * result.fall_error},
        {"duty_i_pct", 100.0 * result.duty_i},
        {"duty_q_pct", 100.0 * result.duty_q},
        {"period_ps", 1e12 * result.period},
    };
}

Figures measure_pulse(const Options& options)
{
    const Record record = read_wrdata(options.text("file"));
    const Edges edges = find_edges(waveform(record, options.text("signal")), options.threshold(), options.window());
    const Spread widths = pulse_widths(edges);
    const std::string name = options.text("name", "pulse_s");
    return {{name, widths.mean}, {name + "_max", widths.worst}};
}

// Without --out the table goes to stdout, so nothing else is printed there.
Figures measure_phase(const Options& options)
{
    const Record record = read_wrdata(options.text("file"));
    const Edges ref = find_edges(waveform(record, options.text("ref")), options.threshold(), Window{});
    const Edges fb = find_edges(waveform(record, options.text("fb")), options.threshold(), Window{});
    const std::vector<PhaseSample> samples = phase_errors(ref.rise, fb.rise);

    std::ofstream file;
    if (options.has("out")) {
        file.open(options.text("out"));
        if (!file)
            throw MeasureError(options.text("out") + ": cannot write");
    }
    std::ostream& out = options.has("out") ? file : std::cout;
    out << "time_s,error_s\n";
    char line[64];
    for (const PhaseSample& s : samples) {
        std::snprintf(line, sizeof line, "%.12e,%.6e\n", s.time, s.error);
        out << line;
    }
    out.flush();
    if (!out)
        throw MeasureError("phase table could not be written");
    return {};
}

Figures measure_lock(const Options& options)
{
    const Record record = read_wrdata(options.text("file"));
    const Edges ref = find_edges(waveform(record, options.text("ref")), options.threshold(), Window{});
    const Edges fb = find_edges(waveform(record, options.text("fb")), options.threshold(), Window{});

    const Window window = span(options, "window");

    LockLimits limits;
    limits.band = options.number("band", limits.band);
    limits.mean_max = options.number("mean-max", limits.mean_max);
    const LockJudgement result = judge_lock(ref.rise, fb.rise, window, limits);
    return {
        {"locked", result.locked ? 1.0 : 0.0, true},
        {"mean_ps", 1e12 * result.mean},
        {"wander_ps", 1e12 * result.wander},
        {"slips", static_cast<double>(result.slips), true},
        {"settle_us", 1e6 * result.settle},
        {"cycles", static_cast<double>(result.cycles), true},
    };
}

// Each signal crosses its own midpoint, so a differential clock and a CMOS output can be mixed.
Figures measure_count(const Options& options)
{
    const Record record = read_wrdata(options.text("file"));
    const Edges clock = find_edges(signal(record, options, "clock", "minus"), std::nullopt, Window{});
    const Edges divided = find_edges(waveform(record, options.text("divided")), std::nullopt, Window{});
    const CycleCount result = count_cycles(clock.rise, divided.rise, options.window());
    return {
        {"count_least", static_cast<double>(result.least), true},
        {"count_most", static_cast<double>(result.most), true},
        {"count_periods", static_cast<double>(result.periods), true},
    };
}

Figures measure_correct(const Options& options)
{
    const Record record = read_wrdata(options.text("file"));
    const Edges ref = find_edges(waveform(record, options.text("ref")), options.threshold(), Window{});
    const Edges fb = find_edges(waveform(record, options.text("fb")), options.threshold(), Window{});
    const double cycles = options.number("cycles");
    if (cycles != std::floor(cycles) || cycles < 1 || cycles > 1e6)
        throw MeasureError("--cycles must be a whole number of cycles");
    const Correction result = judge_correction(ref.rise, fb.rise, options.number("from"), static_cast<int>(cycles),
                                               options.number("least", 0.2), options.number("drift"));
    return {
        {"first_ps", 1e12 * result.first},
        {"last_ps", 1e12 * result.last},
        {"free_ps", 1e12 * result.free},
        {"pulled_ps", 1e12 * result.pulled},
        {"correcting", result.toward_zero ? 1.0 : 0.0, true},
    };
}

// A clock divided from the oscillator carries its phase modulation scaled down by the divide ratio,
// so --carrier quotes the spur at such a clock.
Figures measure_spur(const Options& options)
{
    const Record record = read_wrdata(options.text("file"));
    const double fref = options.number("fref");
    const double kvco = options.number("kvco");
    const double oscillator = feedback_ratio * fref;
    const double carrier = options.number("carrier", oscillator);
    if (!(carrier > 0.0))
        throw MeasureError("--carrier must be positive");

    const double ripple = tone_amplitude(waveform(record, options.text("signal")), fref, options.window());
    const double spur = fm_spur_dbc(kvco, ripple, fref) + 20.0 * std::log10(carrier / oscillator);
    return {{"ripple_mv", 1e3 * ripple}, {"spur_dbc", spur}};
}

Figures measure_bands(const Options& options)
{
    const BandSummary summary = summarize_bands(read_band_table(options.text("table")));
    Figures figures{
        {"f_low_ghz", 1e-9 * summary.f_low},
        {"f_high_ghz", 1e-9 * summary.f_high},
        {"overlap_pct", summary.overlap_pct},
    };
    for (const auto& [band, kvco] : summary.kvco)
        figures.push_back({"kvco_band" + std::to_string(band), 1e-6 * kvco});
    return figures;
}

// Model and transistor phase records are paired cycle by cycle, within 1 ns, so that a
// model run a cycle out fails rather than pairs each cycle with its neighbour.
// The figure is the worse of the phase-step and the frequency-step response.
Figures measure_compare(const Options& options)
{
    const std::vector<PhaseSample> model = read_phase_table(options.text("model"));
    const std::vector<PhaseSample> transistor = read_phase_table(options.text("transistor"));
    const Window settled = span(options, "settled");
    const ResponseError phase = response_error(model, transistor, settled, span(options, "phase"), 1e-9);
    const ResponseError frequency = response_error(model, transistor, settled, span(options, "frequency"), 1e-9);
    return {
        {"phase_step_error_pct", phase.error_pct},
        {"phase_step_peak_ps", 1e12 * phase.peak},
        {"frequency_step_error_pct", frequency.error_pct},
        {"frequency_step_peak_ps", 1e12 * frequency.peak},
        {"model_error_pct", std::max(phase.error_pct, frequency.error_pct)},
    };
}

// The free run is --file and the kicked run --kicked, both differential across the tank.
Figures measure_isf_command(const Options& options)
{
    const Record free = read_wrdata(options.text("file"));
    const Record kicked = read_wrdata(options.text("kicked"));
    const std::vector<double> kick_times = read_kick_times(options.text("kicks"));
    IsfSettings settings;
    settings.charge = options.number("charge");
    settings.width = options.number("width");
    settings.window = options.number("window", settings.window);
    const Isf isf = measure_isf(signal(free, options, "signal", "minus"), signal(kicked, options, "signal", "minus"),
                                kick_times, settings);

    auto open = [](const std::string& path) {
        auto file = std::make_unique<std::ofstream>(path);
        if (!*file)
            throw MeasureError(path + ": cannot write");
        return file;
    };
    char line[160];

    if (options.has("out")) {
        auto out = open(options.text("out"));
        *out << "kick_time_s,kick_phase_rad,phase_shift_rad,isf,step_v\n";
        for (const KickResponse& r : isf.kicks) {
            std::snprintf(line, sizeof line, "%.12e,%.6f,%.6e,%.6e,%.6e\n", r.time, r.phase, r.shift,
                          r.shift / settings.charge * isf.qmax, r.step);
            *out << line;
        }
        if (!*out)
            throw MeasureError("kick table could not be written");
    }

    if (options.has("points") != options.has("points-out"))
        throw MeasureError("--points and --points-out go together");
    if (options.has("points")) {
        const double count = options.number("points");
        if (count != std::floor(count))
            throw MeasureError("--points must be a whole number");
        // a third signal read at the same instants, such as the tail node
        const bool third = options.has("extra");
        const Waveform extra = third ? waveform(free, options.text("extra")) : Waveform{};
        const auto points = tank_points(waveform(free, options.text("signal")), waveform(free, options.text("minus")),
                                        third ? &extra : nullptr, isf.period, kick_times.front(),
                                        static_cast<int>(count));
        auto out = open(options.text("points-out"));
        *out << (third ? "phase_rad,plus_v,minus_v,extra_v\n" : "phase_rad,plus_v,minus_v\n");
        for (const TankPoint& p : points) {
            if (third)
                std::snprintf(line, sizeof line, "%.6f,%.6f,%.6f,%.6f\n", p.phase, p.plus, p.minus, p.extra);
            else
                std::snprintf(line, sizeof line, "%.6f,%.6f,%.6f\n", p.phase, p.plus, p.minus);
            *out << line;
        }
        if (!*out)
            throw MeasureError("bias points could not be written");
    }

    Figures figures{
        {"kicks", static_cast<double>(isf.kicks.size()), true},
        {"isf_rms", isf.rms},
        {"isf_dc", isf.dc},
        {"qmax_c", isf.qmax},
        {"tank_c_f", isf.capacitance},
        {"tank_peak_v", isf.peak},
        {"period_s", isf.period},
    };

    if (options.has("noise") != options.has("phase-noise"))
        throw MeasureError("--noise and --phase-noise go together");
    if (options.has("noise")) {
        const auto spectrum = oscillator_phase_noise(isf, read_noise_table(options.text("noise")));
        auto out = open(options.text("phase-noise"));
        *out << "offset_hz,s_phi\n";
        for (const auto& [offset, density] : spectrum) {
            std::snprintf(line, sizeof line, "%.6e,%.6e\n", offset, density);
            *out << line;
        }
        if (!*out)
            throw MeasureError("phase noise could not be written");
    }
    return figures;
}

// Rows go to the end of --out, which must already hold the header.
Figures measure_source(const Options& options)
{
    const std::vector<SpectrumPoint> spectrum = read_spectrum(options.text("spectrum"));
    const std::string kind = options.text("kind");
    const double top = options.number("to", 5.02e7);
    std::vector<SpectrumPoint> rows;
    if (kind == "feedback_timing" || kind == "output_timing")
        rows = timing_noise(spectrum, options.number("slope"), options.number("rate"), top);
    else if (kind == "oscillator_phase")
        rows = pushed_phase_noise(spectrum, options.number("pushing"));
    else if (kind == "pump_current")
        rows = duty_weighted(spectrum, read_spectrum(options.text("idle")), options.number("fraction"));
    else
        throw MeasureError("unknown kind '" + kind + "'");

    const std::string path = options.text("out");
    std::ifstream existing(path);
    std::string header;
    if (!std::getline(existing, header) || header != "offset_hz,source,kind,value")
        throw MeasureError(path + ": header is not offset_hz,source,kind,value");
    std::ofstream out(path, std::ios::app);
    char line[160];
    int count = 0;
    for (const SpectrumPoint& p : rows) {
        if (p.offset > top)
            continue;
        std::snprintf(line, sizeof line, "%.6e,%s,%s,%.6e\n", p.offset, options.text("name").c_str(), kind.c_str(),
                      p.density);
        out << line;
        ++count;
    }
    if (!out)
        throw MeasureError(path + ": cannot write");
    return {{"rows", static_cast<double>(count), true}};
}

struct Command {
    std::set<std::string> options;
    std::function<Figures(const Options&)> run;
};

const std::map<std::string, Command> commands = {
    {"freq", {{"file", "signal", "minus", "threshold", "from", "to", "name"}, measure_freq}},
    {"duty", {{"file", "signal", "minus", "threshold", "from", "to", "name"}, measure_duty}},
    {"delay", {{"file", "start", "stop", "edge", "threshold", "from", "to", "name"}, measure_delay}},
    {"quad", {{"file", "i", "i-minus", "q", "q-minus", "threshold", "from", "to"}, measure_quad}},
    {"pulse", {{"file", "signal", "threshold", "from", "to", "name"}, measure_pulse}},
    {"phase", {{"file", "ref", "fb", "threshold", "out"}, measure_phase}},
    {"lock", {{"file", "ref", "fb", "threshold", "window", "band", "mean-max"}, measure_lock}},
    {"count", {{"file", "clock", "minus", "divided", "from", "to"}, measure_count}},
    {"correct", {{"file", "ref", "fb", "threshold", "from", "cycles", "drift", "least"}, measure_correct}},
    {"spur", {{"file", "signal", "fref", "kvco", "from", "to", "carrier"}, measure_spur}},
    {"bands", {{"table"}, measure_bands}},
    {"compare", {{"model", "transistor", "settled", "phase", "frequency"}, measure_compare}},
    {"source", {{"spectrum", "name", "kind", "out", "to", "slope", "rate", "pushing", "idle", "fraction"}, measure_source}},
    {"isf", {{"file", "kicked", "kicks", "charge", "width", "window", "signal", "minus", "out", "points", "points-out",
              "extra", "noise", "phase-noise"},
             measure_isf_command}},
};

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2 || !commands.count(argv[1])) {
        std::fputs(usage, stderr);
        return 2;
    }

    // Every figure is computed before the first is printed, so a failure prints none.
    Figures figures;
    try {
        const Command& command = commands.at(argv[1]);
        figures = command.run(Options(argc, argv, command.options));
    } catch (const std::exception& error) {
        std::fprintf(stderr, "samdip-measure %s: %s\n", argv[1], error.what());
        return 2;
    }

    for (const Figure& figure : figures) {
        if (figure.integer)
            std::printf("%s = %d\n", figure.name.c_str(), static_cast<int>(figure.value));
        else
            std::printf("%s = %.9g\n", figure.name.c_str(), figure.value);
    }
    return 0;
}
