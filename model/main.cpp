#include "logic.hpp"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <fstream>
#include <functional>
#include <iostream>
#include <set>

using namespace samdip;

namespace {

const char* const usage =
    "usage: samdip-model COMMAND [options]\n"
    "  linear    --params F [--tuning CSV --band B | --params-end F --drift X]\n"
    "  lock      --params F [--tuning CSV --band B | --params-end F --drift X] [--duty PCT]\n"
    "  lock-duty --params F [--tuning CSV --band B] [--from PCT --to PCT --step PCT] [--out CSV]\n"
    "  startup   --params F [--out CSV]\n"
    "  step      --params F --out CSV [--vctrl V | --preset low|mid|high] [--early S] [--single-from S]\n"
    "            [--step-at S] [--step-ratio R] [--end S] [--band B] [--trim T] [--tuning CSV] [--cvar F]\n"
    "            [--compared S]\n"
    "  jitter    --params F --sources CSV --out CSV [--tuning CSV --band B] [--slow-gain HZ_PER_V]\n"
    "            [--supply-density V_PER_RTHZ | --supply-table CSV] [--tone-amplitude V --tone-offset HZ]\n"
    "            [--pushing HZ_PER_V], and without --sources and --out the supply's figures alone\n"
    "  drift     --params F --params-end F\n"
    "  bench     --params F [--runs N]\n"
    "  reference\n";

// OPTIONS

class Options {
public:
    Options(int argc, char** argv, const std::set<std::string>& allowed)
    {
        for (int k = 2; k < argc; k += 2) {
            const std::string key = argv[k];
            if (key.rfind("--", 0) != 0 || !allowed.count(key.substr(2)))
                throw ModelError("unknown option '" + key + "'");
            if (k + 1 >= argc)
                throw ModelError("option '" + key + "' needs a value");
            if (!values_.emplace(key.substr(2), argv[k + 1]).second)
                throw ModelError("option '" + key + "' given twice");
        }
    }

    bool has(const std::string& key) const { return values_.count(key) != 0; }

    std::string text(const std::string& key) const
    {
        const auto found = values_.find(key);
        if (found == values_.end())
            throw ModelError("option --" + key + " is required");
        return found->second;
    }

    double number(const std::string& key) const
    {
        const std::string value = text(key);
        char* end = nullptr;
        const double result = std::strtod(value.c_str(), &end);
        if (end == value.c_str() || *end != '\0' || !std::isfinite(result))
            throw ModelError("option --" + key + " is not a number: '" + value + "'");
        return result;
    }

private:
    std::map<std::string, std::string> values_;
};

struct Figure {
    std::string name;
    double value;
    bool integer = false;
};

struct Report {
    std::vector<Figure> figures;
    std::vector<std::string> notes;
};

std::ofstream open_output(const std::string& path)
{
    std::ofstream file(path);
    if (!file)
        throw ModelError(path + ": cannot write");
    return file;
}

void close_output(std::ofstream& file, const std::string& path)
{
    file.flush();
    if (!file)
        throw ModelError(path + ": write failed");
}

std::vector<Figure> calibration_figures(const Calibration& cal)
{
    return {
        {"band", static_cast<double>(cal.band), true},
        {"trim", static_cast<double>(cal.trim), true},
        {"ip_ua", 1e6 * cal.ip},
        {"vctrl_lock_v", cal.vctrl_lock},
        {"kvco_mhz_per_v", 1e-6 * cal.kvco},
        {"loop_gain_per_us", 1e-6 * cal.loop_gain},
    };
}

int code_option(const Options& options, const std::string& key, int count);

// The other end of a temperature and supply pair, checked against the first
Parameters end_parameters(const Options& options, const Parameters& p)
{
    const std::string path = options.text("params-end");
    Parameters end = read_parameters(path);
    check_drift_pair(p, end, path);
    return end;
}

// The corner's parameters, with the calibrated band's curve from a bench's finer table
// where one is given: --tuning CSV --band B, both or neither. With the other end of a
// pair, --params-end F --drift X, every key lies x of the way to it.
Parameters corner_parameters(const Options& options)
{
    Parameters p = read_parameters(options.text("params"));
    if (options.has("params-end") != options.has("drift"))
        throw ModelError("give --params-end and --drift together");
    if (options.has("params-end")) {
        if (options.has("tuning"))
            throw ModelError("a bench's tuning table holds at one end, so give it without --params-end");
        const double x = options.number("drift");
        if (!(x >= 0 && x <= 1))
            throw ModelError("--drift must be a state from 0 to 1, not " + options.text("drift"));
        return drifted(p, end_parameters(options, p), x);
    }
    if (options.has("tuning") != options.has("band"))
        throw ModelError("give --tuning and --band together, the table's band with its table");
    if (!p.band_table && !options.has("tuning"))
        throw ModelError("the parameter file has no band table, so give the operating band's --tuning and --band");
    if (options.has("tuning"))
        replace_band_curve(p, code_option(options, "band", band_count), read_tuning_table(options.text("tuning")));
    return p;
}

// SUBCOMMANDS

Report command_linear(const Options& options)
{
    const Parameters p = corner_parameters(options);
    const Calibration cal = calibrate(p);
    const Response track = closed_loop_response(linear_loop(p, cal, 1));
    const Response acquire = closed_loop_response(linear_loop(p, cal, 2));
    Report report{calibration_figures(cal), {}};
    report.figures.push_back({"bw_mhz", 1e-6 * track.bandwidth});
    report.figures.push_back({"peaking_db", track.peaking_db});
    report.figures.push_back({"acq_bw_mhz", 1e-6 * acquire.bandwidth});
    report.figures.push_back({"acq_peaking_db", acquire.peaking_db});
    return report;
}

// Reference high time over its period, in percent
double duty_option(const Options& options)
{
    if (!options.has("duty"))
        return 50;
    const double duty = options.number("duty");
    if (!(duty >= 30 && duty <= 70))
        throw ModelError("--duty must be a percentage from 30 to 70, not " + options.text("duty"));
    return duty;
}

Report command_lock(const Options& options)
{
    const double duty = duty_option(options);
    const Parameters p = corner_parameters(options);

    const LockSummary summary = run_logic_lock(p, duty / 100);
    return {{
                {"lock_time_us", 1e6 * summary.worst_dual},
                {"lock_time_single_us", 1e6 * summary.worst_single},
                {"dual_speedup_pct", summary.speedup_pct},
                {"lock_cases", static_cast<double>(summary.cases.size()), true},
                {"ref_duty_pct", duty},
            },
            {}};
}

// The lock cases at every duty of the sweep, 40 to 60% in 0.5% steps by default
Report command_lock_duty(const Options& options)
{
    auto setting = [&options](const std::string& key, double value) {
        return options.has(key) ? options.number(key) : value;
    };
    const std::vector<double> duties = duty_points(setting("from", 40), setting("to", 60), setting("step", 0.5));
    const Parameters p = corner_parameters(options);

    // Opened first, so that a bad path fails before the sweep runs
    std::ofstream file;
    if (options.has("out"))
        file = open_output(options.text("out"));

    const DutySweep sweep = run_duty_sweep(p, duties);

    if (options.has("out")) {
        file << "duty_pct,lock_time_us,lock_time_single_us\n";
        char line[96];
        for (const DutyLock& point : sweep.points) {
            std::snprintf(line, sizeof line, "%.6g,%.6f,%.6f\n", point.duty_pct, 1e6 * point.worst_dual,
                          1e6 * point.worst_single);
            file << line;
        }
        close_output(file, options.text("out"));
    }

    const DutyLock& worst = sweep.points[sweep.worst];
    return {{
                {"lock_time_duty_us", 1e6 * worst.worst_dual},
                {"lock_time_duty_worst_pct", worst.duty_pct},
                {"lock_time_duty_single_us", 1e6 * sweep.worst_single},
                {"duty_points", static_cast<double>(sweep.points.size()), true},
            },
            {}};
}

// The cold start's BAND and the benchmark's calibration search every band
Parameters full_parameters(const Options& options, const std::string& command)
{
    Parameters p = read_parameters(options.text("params"));
    if (!p.band_table)
        throw ModelError(command + " runs the band search and needs the parameter file's band table");
    return p;
}

Report command_startup(const Options& options)
{
    const Parameters p = full_parameters(options, "startup");
    const StartupResult result = run_startup(p);

    if (options.has("out")) {
        const std::string path = options.text("out");
        std::ofstream file = open_output(path);
        file << "time_s,state,vctrl_v,error_s\n";
        char line[96];
        for (const StartupRecord& r : result.record) {
            std::snprintf(line, sizeof line, "%.12e,%s,%.6f,%.6e\n", r.time, state_name(r.state), r.vctrl, r.error);
            file << line;
        }
        close_output(file, path);
    }

    Report report;
    for (int state : {state_bias, state_band, state_kcal, state_acq}) {
        std::string name = state_name(state);
        for (char& c : name)
            c = static_cast<char>(std::tolower(c));
        report.figures.push_back({name + "_us", 1e6 * result.time_in(state)});
    }
    report.figures.push_back({"time_to_locked_us", 1e6 * (result.locked - result.enabled)});
    report.figures.push_back({"band", static_cast<double>(result.band), true});
    report.figures.push_back({"trim", static_cast<double>(result.trim), true});
    report.figures.push_back({"kcal", static_cast<double>(result.kcal), true});
    report.figures.push_back({"kvco_mhz_per_v", 1e-6 * result.kvco});
    report.figures.push_back({"gain_ratio", result.gain_ratio});
    return report;
}

// DRIFT AFTER CALIBRATION
// Band and trim as BAND and KCAL pick them at one end, then the settled loop at the other

struct DriftPoint {
    Calibration home;
    Calibration there;
    Response response;
};

DriftPoint drift_point(const Parameters& from, const Parameters& to)
{
    DriftPoint point;
    point.home = calibrate(from);
    point.there = calibrate(to, point.home.band, point.home.trim);
    point.response = closed_loop_response(linear_loop(to, point.there, 1));
    return point;
}

Report command_drift(const Options& options)
{
    const Parameters a = full_parameters(options, "drift");
    const Parameters b = end_parameters(options, a);
    struct Run {
        std::string name;
        std::string ends;
        const Parameters& to;
        DriftPoint point;
    };
    const std::vector<Run> runs = {{"a", "a_to_b_", b, drift_point(a, b)}, {"b", "b_to_a_", a, drift_point(b, a)}};

    Report report;
    auto add = [&report](const std::string& name, double value, bool integer = false) {
        report.figures.push_back({name, value, integer});
    };
    for (const Run& run : runs) {
        const Calibration& home = run.point.home;
        const Calibration& there = run.point.there;
        const std::string file = run.name == "a" ? "--params" : "--params-end";
        add(run.name + "_band", home.band, true);
        add(run.name + "_trim", home.trim, true);
        add(run.name + "_vctrl_v", home.vctrl_lock);
        if (a.slow.present)
            add(run.name + "_vslow_v", home.vslow_lock);
        add(run.ends + "vctrl_v", there.vctrl_lock);
        if (a.slow.present) {
            add(run.ends + "vslow_v", there.vslow_lock);
            add(run.ends + "slow_rail", there.slow_rail, true);
            if (there.slow_rail != 0)
                report.notes.push_back("calibrated at " + file + ", vslow rests at "
                                       + (there.slow_rail > 0 ? "slow_max_v" : "slow_min_v") + " at the other end");
        }
        if (a.tuning_range) {
            const bool reach = there.vctrl_lock >= run.to.tuning_min && there.vctrl_lock <= run.to.tuning_max;
            add(run.ends + "in_range", reach, true);
            if (!reach)
                report.notes.push_back("calibrated at " + file
                                       + ", the lock point lies beyond the tuning range at the other end");
        }
        add(run.ends + "kvco_mhz_per_v", 1e-6 * there.kvco);
        add(run.ends + "bw_mhz", 1e-6 * run.point.response.bandwidth);
        add(run.ends + "peaking_db", run.point.response.peaking_db);
    }
    const Response& forward = runs[0].point.response;
    const Response& back = runs[1].point.response;
    add("drift_bw_mhz_min", 1e-6 * std::min(forward.bandwidth, back.bandwidth));
    add("drift_bw_mhz_max", 1e-6 * std::max(forward.bandwidth, back.bandwidth));
    add("drift_peaking_db", std::max(forward.peaking_db, back.peaking_db));
    if (a.slow.present)
        add("drift_rails", (runs[0].point.there.slow_rail != 0) + (runs[1].point.there.slow_rail != 0), true);
    return report;
}

StepPlan step_plan(const Options& options, const Parameters& p, const Calibration& cal)
{
    StepPlan plan;
    auto setting = [&options](const std::string& key, double& value) {
        if (options.has(key))
            value = options.number(key);
    };
    setting("early", plan.early);
    setting("single-from", plan.single_from);
    setting("step-at", plan.step_at);
    setting("step-ratio", plan.step_ratio);
    setting("end", plan.end);
    setting("compared", plan.compared);
    if (options.has("compared") && !(plan.compared > 0))
        throw ModelError("--compared must be a time after the start, in seconds");
    if (!(plan.early >= 0 && plan.early < 0.5 / p.fref) || !(plan.step_ratio > 0)
        || !(plan.end > plan.step_at && plan.step_at > 2.0e-6 - 1e-15 && plan.single_from > plan.release))
        throw ModelError("step settings out of order: early under half a period, release < single-from, "
                         "2 us <= step-at < end");
    if (options.has("vctrl") && options.has("preset"))
        throw ModelError("give --vctrl or --preset, not both");
    if (options.has("vctrl")) {
        plan.vctrl = options.number("vctrl");
        return plan;
    }

    // By default the level nearest 3.2 GHz in the chosen band of the two KCAL counts at,
    // low and mid, as ACQ's preset
    const TuningCurve curve = band_curve(p, cal.band);
    int level = 0;
    for (int k = 1; k < 2; ++k)
        if (std::fabs(curve.at(p.preset[k]) - band_target_hz) < std::fabs(curve.at(p.preset[level]) - band_target_hz))
            level = k;
    if (options.has("preset")) {
        const std::string name = options.text("preset");
        if (name != "low" && name != "mid" && name != "high")
            throw ModelError("--preset must be low, mid or high");
        level = name == "low" ? 0 : name == "mid" ? 1 : 2;
    }
    plan.vctrl = p.preset[level];
    return plan;
}

// A code given on the command line, checked against its range
int code_option(const Options& options, const std::string& key, int count)
{
    const double value = options.number(key);
    if (value != std::floor(value) || value < 0 || value >= count)
        throw ModelError("--" + key + " must be a whole number from 0 to " + std::to_string(count - 1));
    return static_cast<int>(value);
}

// The run's own band, trim, tuning curve and varactor capacitance, where given, in
// place of the parameter file's and the calibration's
Calibration step_calibration(const Options& options, Parameters& p)
{
    const bool given = options.has("band") && options.has("trim");
    if (!p.band_table && !(given && options.has("tuning")))
        throw ModelError("a parameter file without the band table needs --band, --trim and --tuning");
    if (!p.varactors && !options.has("cvar"))
        throw ModelError("a parameter file without cvar_f needs --cvar");
    const Calibration picked = given ? Calibration{} : calibrate(p);
    const int band = options.has("band") ? code_option(options, "band", band_count) : picked.band;
    const int trim = options.has("trim") ? code_option(options, "trim", trim_count) : picked.trim;
    if (options.has("tuning"))
        replace_band_curve(p, band, read_tuning_table(options.text("tuning")));
    if (options.has("cvar")) {
        p.cvar = options.number("cvar");
        if (!(p.cvar >= 0 && p.cvar < 1e-9))
            throw ModelError("--cvar must be a capacitance in farads, from 0 to 1 nF");
        p.varactors = true;
    }
    return calibrate(p, band, trim);
}

Report command_step(const Options& options)
{
    Parameters p = read_parameters(options.text("params"));
    const Calibration cal = step_calibration(options, p);
    const StepPlan plan = step_plan(options, p, cal);
    const StepResult result = run_step(p, cal, plan);

    const std::string path = options.text("out");
    std::ofstream file = open_output(path);
    file << "time_s,error_s,vctrl_v\n";
    char line[96];
    for (const PhaseRecord& r : result.phase) {
        std::snprintf(line, sizeof line, "%.12e,%.6e,%.6f\n", r.time, r.error, r.vctrl);
        file << line;
    }
    close_output(file, path);

    return {{
                {"band", static_cast<double>(cal.band), true},
                {"trim", static_cast<double>(cal.trim), true},
                {"kvco_mhz_per_v", 1e-6 * cal.kvco},
                {"c_vctrl_pf", 1e12 * p.c_vctrl()},
                {"start_vctrl_v", plan.vctrl},
                {"start_error_ps", 1e12 * result.start_error},
                {"mean_ps", 1e12 * result.mean_before},
                {"wander_ps", 1e12 * result.wander_before},
                {"step_residual_ps", 1e12 * (result.mean_end - result.mean_before)},
            },
            {}};
}

// The supply given on the command line, as a density or a table, with its tone and pushing
struct SupplyOptions {
    bool noise = false;
    bool tone = false;
    NoiseSource source;
    double pushing = 0;
    double amplitude = 0, offset = 0;
};

SupplyOptions supply_options(const Options& options, const Parameters& p)
{
    SupplyOptions supply;
    if (options.has("supply-density") && options.has("supply-table"))
        throw ModelError("give --supply-density or --supply-table, not both");
    if (options.has("tone-amplitude") != options.has("tone-offset"))
        throw ModelError("give --tone-amplitude and --tone-offset together");
    supply.noise = options.has("supply-density") || options.has("supply-table");
    supply.tone = options.has("tone-amplitude");
    if ((supply.noise || supply.tone) != options.has("pushing"))
        throw ModelError(options.has("pushing") ? "--pushing needs a supply density, table or tone"
                                                : "the supply needs its pushing, --pushing in Hz/V");
    if (!options.has("pushing"))
        return supply;
    supply.pushing = options.number("pushing");
    check_pushing(supply.pushing, p);
    if (supply.noise)
        supply.source = options.has("supply-density") ? white_supply(options.number("supply-density"))
                                                      : read_supply_table(options.text("supply-table"));
    if (supply.tone) {
        supply.amplitude = options.number("tone-amplitude");
        supply.offset = options.number("tone-offset");
    }
    return supply;
}

void write_spectrum(const JitterResult& result, const std::string& path)
{
    std::ofstream file = open_output(path);
    file << "offset_hz";
    for (const auto& [name, seconds] : result.by_source)
        file << "," << name;
    file << ",total\n";
    char cell[32];
    for (std::size_t j = 0; j < result.offset.size(); ++j) {
        std::snprintf(cell, sizeof cell, "%.6e", result.offset[j]);
        file << cell;
        double total = 0.0;
        for (const auto& spectrum : result.spectrum) {
            std::snprintf(cell, sizeof cell, ",%.6e", spectrum[j]);
            file << cell;
            total += spectrum[j];
        }
        std::snprintf(cell, sizeof cell, ",%.6e\n", total);
        file << cell;
    }
    close_output(file, path);
}

// The supply's share is printed apart, so the other figures stay those without it. Without
// --sources the supply's figures are printed alone.
Report command_jitter(const Options& options)
{
    const Parameters p = corner_parameters(options);
    const Calibration cal = calibrate(p);
    const SupplyOptions supply = supply_options(options, p);
    const bool alone = !options.has("sources") && (supply.noise || supply.tone);
    if (alone && options.has("out"))
        throw ModelError("--out writes the spectrum of the sources, so give --sources with it");

    Report report;
    if (!alone) {
        const std::vector<NoiseSource> sources = read_noise_sources(options.text("sources"));
        const std::string path = options.text("out");

        // A bench's own slow gain goes before the parameter file's
        double slow_gain = p.slow.present ? p.slow.gain : 0.0;
        if (options.has("slow-gain")) {
            slow_gain = options.number("slow-gain");
            if (!(slow_gain > 0))
                throw ModelError("--slow-gain must be positive, in Hz/V");
        }
        std::vector<NoiseSource> supplied_sources = sources;
        if (supply.noise) {
            for (const NoiseSource& source : sources)
                if (source.name == supply.source.name)
                    throw ModelError("a source of --sources is named 'supply', the name of the supply noise");
            supplied_sources.push_back(supply.source);
        }

        const JitterResult result = integrate_jitter(p, cal, sources, slow_gain);
        const JitterResult supplied = supply.noise ? integrate_jitter(p, cal, supplied_sources, slow_gain, supply.pushing)
                                                   : result;
        write_spectrum(supplied, path);

        report.figures.push_back({"jitter_ps", 1e12 * result.total});
        for (const auto& [name, seconds] : result.by_source)
            report.figures.push_back({"jitter_" + name + "_ps", 1e12 * seconds});
        report.figures.push_back({"pn_1mhz_dbc", 10 * std::log10(output_phase_noise(result, 1e6) / 2)});
        report.notes.push_back("jitter is an estimate: the given noise sources through the linear tracking loop, "
                               "10 kHz to 50 MHz, phase noise in rad^2/Hz at the oscillator");
        if (supply.noise) {
            report.figures.push_back({"supply_jitter_ps", 1e12 * supplied.by_source[sources.size()].second});
            report.figures.push_back({"supply_total_jitter_ps", 1e12 * supplied.total});
        }
    } else if (supply.noise) {
        const JitterResult supplied = integrate_jitter(p, cal, {supply.source}, 0.0, supply.pushing);
        report.figures.push_back({"supply_jitter_ps", 1e12 * supplied.by_source[0].second});
    }

    // Each decade alone, the last 10 to 50 MHz
    if (supply.noise) {
        const std::vector<std::pair<std::string, double>> decades = {{"10k", 1e4}, {"100k", 1e5}, {"1m", 1e6}, {"10m", 1e7}};
        for (std::size_t k = 0; k < decades.size(); ++k) {
            const double to = k + 1 < decades.size() ? decades[k + 1].second : jitter_to_hz;
            const JitterResult band = integrate_jitter(p, cal, {supply.source}, 0.0, supply.pushing, decades[k].second, to);
            report.figures.push_back({"supply_jitter_" + decades[k].first + "_ps", 1e12 * band.by_source[0].second});
        }
    }
    if (supply.tone)
        report.figures.push_back(
            {"supply_tone_ps_peak", 1e12 * supply_tone_peak(p, cal, supply.pushing, supply.amplitude, supply.offset)});
    if (supply.noise || supply.tone)
        report.notes.push_back("the supply is an estimate: its noise through the given pushing and the tracking loop's "
                               "1 - H, a share of its own beside the sources");
    return report;
}

Report command_bench(const Options& options)
{
    const Parameters p = full_parameters(options, "bench");
    const Calibration cal = calibrate(p);
    int runs = 20;
    if (options.has("runs")) {
        const double value = options.number("runs");
        if (value != std::floor(value) || value < 1 || value > 10000)
            throw ModelError("--runs must be a whole number from 1 to 10000");
        runs = static_cast<int>(value);
    }
    StepPlan plan;
    plan.vctrl = p.preset[1];

    const std::clock_t begin = std::clock();
    long events = 0;
    for (int k = 0; k < runs; ++k)
        events += run_step(p, cal, plan).events;
    const double cpu = static_cast<double>(std::clock() - begin) / CLOCKS_PER_SEC;
    const double simulated_us = runs * plan.end * 1e6;
    return {{
                {"cpu_ms_per_us", 1e3 * cpu / simulated_us},
                {"events_per_us", events / simulated_us},
                {"runs", static_cast<double>(runs), true},
            },
            {}};
}

// The reference's 37 kHz loop
Report command_reference(const Options&)
{
    const double fi = 37e3, ko = 9e3, ip = 0.309e-3, r = 6.8e3, c = 0.022e-6;
    const SampledLoop dual{2 * pi * fi, 2 * pi * ko, ip, r, c, 2};
    SampledLoop single = dual;
    single.detectors = 1;
    const ExactLimit limit = exact_limit(reference_loop(fi, ko, ip, r, c), 2);
    return {{
                {"k_tau_dual", k_tau(dual)},
                {"bound_dual", sampled_bound_closed_form(dual)},
                {"bound_dual_found", sampled_bound_found(dual)},
                {"bound_single", sampled_bound_closed_form(single)},
                {"bound_single_found", sampled_bound_found(single)},
                {"exact_limit_ip_ma", 1e3 * limit.ip},
                {"exact_limit_k_tau_dual", limit.k_tau},
            },
            {"exact engine limit: " + limit.reason}};
}

struct Command {
    std::set<std::string> options;
    std::function<Report(const Options&)> run;
};

const std::map<std::string, Command> commands = {
    {"linear", {{"params", "tuning", "band", "params-end", "drift"}, command_linear}},
    {"lock", {{"params", "tuning", "band", "duty", "params-end", "drift"}, command_lock}},
    {"drift", {{"params", "params-end"}, command_drift}},
    {"lock-duty", {{"params", "tuning", "band", "from", "to", "step", "out"}, command_lock_duty}},
    {"startup", {{"params", "out"}, command_startup}},
    {"step",
     {{"params", "out", "vctrl", "preset", "early", "single-from", "step-at", "step-ratio", "end", "band", "trim", "tuning",
       "cvar", "compared"},
      command_step}},
    {"jitter",
     {{"params", "sources", "out", "tuning", "band", "slow-gain", "supply-density", "supply-table", "tone-amplitude",
       "tone-offset", "pushing"},
      command_jitter}},
    {"bench", {{"params", "runs"}, command_bench}},
    {"reference", {{}, command_reference}},
};

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2 || !commands.count(argv[1])) {
        std::fputs(usage, stderr);
        return 2;
    }

    // Every figure is computed before the first is printed, so a failure prints none.
    Report report;
    try {
        const Command& command = commands.at(argv[1]);
        report = command.run(Options(argc, argv, command.options));
    } catch (const std::exception& error) {
        std::fprintf(stderr, "samdip-model %s: %s\n", argv[1], error.what());
        return 2;
    }

    for (const Figure& figure : report.figures) {
        if (figure.integer)
            std::printf("%s = %d\n", figure.name.c_str(), static_cast<int>(figure.value));
        else
            std::printf("%s = %.9g\n", figure.name.c_str(), figure.value);
    }
    for (const std::string& note : report.notes)
        std::printf("note: %s\n", note.c_str());
    return 0;
}
