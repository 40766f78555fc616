#include "logic.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <memory>
#include <iostream>
#include <sstream>
#include <sys/wait.h>
#include <unistd.h>

using namespace samdip;

namespace {

int passed = 0;
int failed = 0;

void check(bool ok, const std::string& what)
{
    if (ok) {
        ++passed;
    } else {
        ++failed;
        std::cout << "FAIL " << what << "\n";
    }
}

void check_near(double got, double want, double tolerance, const std::string& what)
{
    const bool ok = std::fabs(got - want) <= tolerance;
    if (!ok)
        std::cout << "     got " << got << ", want " << want << " +- " << tolerance << "\n";
    check(ok, what);
}

// The message must name the culprit
void check_fails(const std::function<void()>& action, const std::string& naming, const std::string& what)
{
    std::string message;
    try {
        action();
    } catch (const ModelError& error) {
        message = error.what();
    }
    const bool ok = !message.empty() && message.find(naming) != std::string::npos;
    if (!ok)
        std::cout << "     message: '" << message << "'\n";
    check(ok, what + " fails naming '" + naming + "'");
}

std::string cases_dir;

std::string typical_text()
{
    std::ifstream file(cases_dir + "/typical.params");
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

Parameters parse_text(const std::string& text)
{
    std::istringstream in(text);
    return parse_parameters(in, "case");
}

std::string replace_line(const std::string& text, const std::string& key, const std::string& line)
{
    std::istringstream in(text);
    std::string out, row;
    while (std::getline(in, row))
        out += (row.rfind(key + " =", 0) == 0 ? line : row) + "\n";
    return out;
}

// Second-order loop with its zero: closed-loop -3 dB and peak, known forms
double second_order_bandwidth(double zeta, double omega_n)
{
    const double b = 1 + 2 * zeta * zeta;
    return omega_n * std::sqrt(b + std::sqrt(b * b + 1)) / (2 * pi);
}

double second_order_peak_db(double zeta)
{
    double peak = 1.0;
    for (double w = 0.01; w < 100; w *= 1.0005) {
        const std::complex<double> s(0, w);
        peak = std::max(peak, std::abs((2 * zeta * s + 1.0) / (s * s + 2 * zeta * s + 1.0)));
    }
    return 20 * std::log10(peak);
}

// PARAMETERS

void test_parameters()
{
    const std::string text = typical_text();
    const Parameters p = parse_text(text);
    check(p.corner == "tt" && p.ratio == 32, "typical corner and ratio");
    check_near(p.fref, 100e6, 0, "fref");
    check_near(p.c_vctrl(), 1.5e-12, 1e-18, "C2' is C2 plus the varactors");
    check_near(p.band_f[8][1], 3.212e9, 1, "band 8 at the middle point");
    check_near(p.ip_trim[8], 100e-6, 1e-12, "trim 8 current");

    check_fails([&] { parse_text(replace_line(text, "c1_f", "")); }, "c1_f", "missing key");
    check_fails([&] { parse_text(replace_line(text, "band15_f2_hz", "")); }, "band15_f2_hz", "missing band point");
    check_fails([&] { parse_text(text + "r1_ohm = 20e3\n"); }, "'r1_ohm' given twice", "duplicate key");
    check_fails([&] { parse_text(text + "r2_ohm = 20e3\n"); }, "unknown parameter 'r2_ohm'", "unknown key");
    check_fails([&] { parse_text(replace_line(text, "c2_f", "c2_f = 0.7p")); }, "'c2_f' is not a number", "garbled value");
    check_fails([&] { parse_text(replace_line(text, "c2_f", "c2_f 0.7e-12")); }, "case:", "line without '='");
    check_fails([&] { parse_text(replace_line(text, "ratio", "ratio = 32.5")); }, "ratio", "fractional ratio");
    check_fails([&] { parse_text(replace_line(text, "band3_f1_hz", "band3_f1_hz = 1e9")); }, "band3_f1_hz",
                "falling tuning curve");
    // Without the band table, and without cvar_f as well
    std::string no_table;
    {
        std::istringstream lines(text);
        for (std::string line; std::getline(lines, line);)
            if (line.rfind("band", 0) != 0 && line.rfind("vco_v", 0) != 0)
                no_table += line + "\n";
    }
    const std::string bare = replace_line(no_table, "cvar_f", "");
    const Parameters varactors_only = parse_text(no_table);
    check(!varactors_only.band_table && varactors_only.varactors && p.band_table && p.varactors,
          "a file with cvar_f and no band table reads");
    check_near(varactors_only.c_vctrl(), p.c_vctrl(), 0, "cvar_f read without the band table");
    const Parameters no_oscillator = parse_text(bare);
    check(!no_oscillator.band_table && !no_oscillator.varactors, "a file without the band table and cvar_f reads");
    check_fails([&] { band_curve(varactors_only, 8); }, "no band table", "band curve without the table");
    check_fails([&] { calibrate(varactors_only); }, "no band table", "calibration without the table");
    check_fails([&] { parse_text(no_table + "band3_f1_hz = 3.2e9\n"); }, "band0_f0_hz", "one band point without the rest");
    check_fails([&] { parse_text(replace_line(text, "vco_v1_v", "")); }, "vco_v1_v", "band table without a tuning point");
    check_fails([&] { parse_text(replace_line(text, "band7_f0_hz", "")); }, "band7_f0_hz", "band table short of a point");

    // A measured band stands in for the table, but the varactors must be given
    Parameters measured = varactors_only;
    replace_band_curve(measured, 8, band_curve(p, 8));
    const Calibration with_table = calibrate(p);
    const Calibration without_table = calibrate(measured);
    check(without_table.band == 8 && without_table.trim == with_table.trim
              && without_table.kvco == with_table.kvco,
          "measured band without the table calibrates as the table's");
    check(closed_loop_response(linear_loop(measured, without_table, 1)).peaking_db
              == closed_loop_response(linear_loop(p, with_table, 1)).peaking_db,
          "linear loop without the table");
    Parameters measured_bare = no_oscillator;
    replace_band_curve(measured_bare, 8, band_curve(p, 8));
    check_fails([&] { linear_loop(measured_bare, calibrate(measured_bare), 1); }, "cvar_f", "linear loop without cvar_f");
    HoldController hold(ControlOutputs{});
    check_fails([&] { Engine(measured_bare, hold, Reference(5e-9, 10e-9), EngineStart{}); }, "cvar_f",
                "engine without cvar_f");
    // Window thresholds, optional but only as a pair in order
    check(!p.window_known(), "no window thresholds in the typical file");
    const Parameters windowed = parse_text(text + "window_low_v = 0.6\nwindow_high_v = 1.1\n");
    check(windowed.window_known() && windowed.window_low_v == 0.6 && windowed.window_high_v == 1.1,
          "window thresholds read");
    check_fails([&] { parse_text(text + "window_low_v = 0.6\n"); }, "given together", "window_low_v alone");
    check_fails([&] { parse_text(text + "window_low_v = 1.1\nwindow_high_v = 0.6\n"); }, "in order",
                "window thresholds swapped");
    check_fails([&] { parse_text(text + "window_low_v = 0.6\nwindow_high_v = 2.5\n"); }, "in order",
                "window_high_v above vdd");
    check_fails([&] { read_parameters(cases_dir + "/no_such.params"); }, "no_such.params", "missing file");
    check_fails([&] { read_parameters(cases_dir + "/garbled.params"); }, "garbled.params", "garbled file");
}

// TUNING AND CALIBRATION

void test_calibration()
{
    Parameters p = parse_text(typical_text());
    const TuningCurve curve = band_curve(p, 8);
    check_near(curve.at(0.5), 3.163e9, 1, "curve at its first point");
    check_near(curve.at(0.3), 3.163e9 - 0.2 * 140e6, 1, "curve extended below");
    check_near(curve.at(1.4), 3.254e9 + 0.2 * 120e6, 1, "curve extended above");
    check_near(curve.slope(0.7), 140e6, 1e-3, "slope below the middle");
    check_near(curve.solve(3.2e9), 0.85 - 0.012e9 / 140e6, 1e-12, "solve on the lower segment");

    // Band: nearest 3.2 GHz among those at or above it at the mid preset. One band 10 MHz
    // above and one 9 MHz below, in both orders of code: the one above is kept although the
    // one below is nearer. With every band below, the nearest is kept.
    for (int flip = 0; flip < 2; ++flip) {
        Parameters q = p;
        for (int b = 0; b < band_count; ++b)
            q.band_f[b] = {2.0e9 + b, 2.1e9 + b, 2.2e9 + b};
        const int above = flip ? 5 : 11, below = flip ? 11 : 5;
        const double slope = 0.1e9 / 0.35;
        q.band_f[above] = {3.210e9 - slope * 0.35, 3.210e9, 3.210e9 + slope * 0.35};
        q.band_f[below] = {3.191e9 - slope * 0.35, 3.191e9, 3.191e9 + slope * 0.35};
        for (auto& band : q.band_f)
            for (double& f : band)
                f += slope * (0.85 - q.preset[1]);
        check(pick_band(q) == above, "band at or above 3.2 GHz kept over a nearer one below, order " + std::to_string(flip));
        for (double& f : q.band_f[above])
            f -= 20e6;
        check(pick_band(q) == below, "nearest band when none reaches 3.2 GHz, order " + std::to_string(flip));
    }

    check(pick_trim(kcal_target) == 8, "trim 8 at the target count");
    check(pick_trim(kcal_target / 1.065) == 9, "one step up for a smaller count");
    check(pick_trim(kcal_target * std::pow(1.065, 3)) == 5, "three steps down for a larger count");
    check(pick_trim(1.0) == 15 && pick_trim(1e6) == 0, "trim clamped at both ends");
    check_fails([] { pick_trim(0.0); }, "not positive", "zero count difference");

    const Calibration cal = calibrate(p);
    // D = 8192 x 20.16 MHz / 3.2 GHz = 51.61 against 55.296: one step up from trim 8
    const double low = 3.212e9 - 0.148 * 140e6, mid = 3.212e9 - 0.004 * 140e6;
    check_near(cal.count_difference, 8192 * (mid - low) / 3.2e9, 1e-9, "count difference, mid less low preset");
    check(cal.band == 8 && cal.trim == 9, "typical band 8, trim 9");
    check_near(cal.kvco, 140e6, 1e-3, "Kvco at the lock point");
    check_near(cal.loop_gain, 1.19 * p.ip_trim[9] * 22e3 * 140e6 / 32, 1e-3, "K = g Ip R1 Kvco / N");
}

// LINEAR LOOP

// A measured curve of band 5, 3.19 and 3.21 GHz at the low and mid presets
void test_measured_tuning()
{
    const TuningCurve curve = read_tuning_table(cases_dir + "/tuning.csv");
    check(curve.v.size() == 5 && curve.v[1] == 0.702 && curve.f[2] == 3.21e9, "tuning table read by column name");

    Parameters p = parse_text(typical_text());
    const double band4 = band_curve(p, 4).at(0.846);
    replace_band_curve(p, 5, curve);
    check_near(band_curve(p, 5).at(0.846), 3.21e9, 1, "band 5 follows the table");
    check_near(band_curve(p, 4).at(0.846), band4, 1e-3, "band 4 keeps its points");

    const Calibration cal = calibrate(p, 5, 3);
    check(cal.band == 5 && cal.trim == 3 && cal.ip == p.ip_trim[3], "given band and trim");
    check_near(cal.vctrl_lock, 0.774, 1e-9, "lock point on the table's curve");
    check_near(cal.kvco, 0.02e9 / 0.144, 1, "Kvco from the table's segment");
    check_fails([&p] { calibrate(p, 5, 16); }, "trim 16", "trim out of range");
    check_fails([&p] { calibrate(p, -1, 8); }, "band -1", "band out of range");

    // Free run at 3.21 GHz: fbclk edges at 0.15 ns + k 9.96885 ns, the first after
    // 211 ns is k = 22, and the compared reference edge comes 1 ns before it.
    StepPlan plan;
    plan.vctrl = 0.846;
    check_near(run_step(p, cal, plan).compared, 218.4646417e-9, 1e-15, "step timed on the table's curve");

    // A transistor run's compared edge 3.3 ns later: every record moves with it
    plan.compared = 221.7646417e-9;
    const StepResult moved = run_step(p, cal, plan);
    check_near(moved.compared, 221.7646417e-9, 1e-15, "step on the given compared edge");
    check_near(moved.start_error, 1e-9, 2e-12, "step 1 ns early on the given edge");
    check(!moved.phase.empty() && std::fabs(std::remainder(moved.phase.front().time - 221.7646417e-9, 10e-9)) < 1e-15,
          "step references on the given edge's grid");
    plan.compared = 150e-9;
    check_fails([&] { run_step(p, cal, plan); }, "after the release", "compared edge before the release");
    plan.compared = 1.49e-6;
    check_fails([&] { run_step(p, cal, plan); }, "before single mode", "compared edge at the end of dual mode");
    plan.compared = 0;

    const std::vector<std::pair<std::string, std::string>> bad = {
        {"", "empty tuning table"},
        {"vctrl_v,frequency\n0.5,3e9\n0.9,3.1e9\n", "no freq_hz column"},
        {"vctrl_v,freq_hz\n0.5,3e9\n", "fewer than two"},
        {"vctrl_v,freq_hz\n0.5,3e9\n0.9,2.9e9\n", "must both rise"},
        {"vctrl_v,freq_hz\n0.5,3e9\n0.5,3.1e9\n", "must both rise"},
        {"vctrl_v,freq_hz\n0.5,3e9\n0.9\n", "case:3"},
        {"vctrl_v,freq_hz\n0.5,3e9\n0.9,-3e9\n", "positive"},
    };
    for (const auto& [text, naming] : bad)
        check_fails(
            [&text] {
                std::istringstream in(text);
                parse_tuning_table(in, "case");
            },
            naming, "tuning table '" + text + "'");
    check_fails([] { read_tuning_table(cases_dir + "/tuning_garbled.csv"); }, "tuning_garbled.csv:3", "garbled tuning table");
    check_fails([] { read_tuning_table(cases_dir + "/no_such.csv"); }, "cannot open", "missing tuning table");
}

void test_linear()
{
    // With no capacitance on vctrl the loop is the second-order loop with its zero.
    Parameters p = parse_text(typical_text());
    p.c2 = p.cvar = 0;
    const Calibration cal = calibrate(p);
    const double tau = p.r1 * p.c1;
    for (int detectors : {1, 2}) {
        const double k = detectors * cal.loop_gain;
        const double omega_n = std::sqrt(k / tau), zeta = omega_n * tau / 2;
        const Response r = closed_loop_response(linear_loop(p, cal, detectors));
        const std::string mode = detectors == 1 ? "single" : "dual";
        check_near(r.bandwidth, second_order_bandwidth(zeta, omega_n), 1e-4 * r.bandwidth, mode + " -3 dB, no C2");
        check_near(r.peaking_db, second_order_peak_db(zeta), 1e-3, mode + " peaking, no C2");
    }

    // Tracking loop at K = 10.3e6/s, tau = 0.77 us and C2 = 0.7 pF
    Parameters plan = p;
    plan.c2 = 0.7e-12;
    plan.pump_gain = 1;
    plan.ip_trim[cal.trim] = 10.3e6 * 32 / (plan.r1 * cal.kvco);
    const Calibration plan_cal = calibrate(plan);
    const Response plan_track = closed_loop_response(linear_loop(plan, plan_cal, 1));
    check_near(plan_track.bandwidth, 2.11e6, 0.01e6, "tracking -3 dB of 2.11 MHz");
    check_near(plan_track.peaking_db, 0.80, 0.01, "tracking peaking of 0.80 dB");
    check_near(closed_loop_response(linear_loop(plan, plan_cal, 2)).bandwidth, 4.5e6, 0.05e6, "dual -3 dB of 4.5 MHz");

    // C2' adds a pole: the bandwidth moves and the peaking grows
    const Parameters typical = parse_text(typical_text());
    const Calibration typical_cal = calibrate(typical);
    const Response with = closed_loop_response(linear_loop(typical, typical_cal, 1));
    const Response without = closed_loop_response(linear_loop(p, cal, 1));
    check(with.peaking_db > without.peaking_db, "C2' raises the peaking");
    const Response dual = closed_loop_response(linear_loop(typical, typical_cal, 2));
    check(dual.bandwidth > 1.5 * with.bandwidth && dual.bandwidth < 2.5 * with.bandwidth, "dual mode widens the loop");
}

// REFERENCE CLOCK

void test_reference()
{
    Reference plain(1e-9, 10e-9);
    const auto edges = plain.edges(30e-9);
    check(edges.size() == 6 && edges[0].rising && !edges[1].rising, "plain edges alternate from a rise");
    check_near(edges[1].time, 6e-9, 1e-18, "falling edge at half the period");

    Reference stepped(0.0, 10e-9);
    stepped.step_period(15e-9, 11e-9);
    const auto longer = stepped.edges(60e-9);
    check_near(longer[4].time, 20e-9, 1e-18, "rise before the step keeps its time");
    check_near(longer[6].time - longer[4].time, 11e-9, 1e-18, "period after the first rise at the step");

    // Early by 0.3 cycle at 13 ns: the fall at 15 ns is lost and the level drops at 13 ns
    Reference early(0.0, 10e-9);
    early.step_phase(13e-9, 0.3);
    const auto jumped = early.edges(40e-9);
    check(jumped[3].time == 13e-9 && !jumped[3].rising, "odd loss puts an edge at the jump");
    check_near(jumped[4].time, 17e-9, 1e-18, "next rise 3 ns early");
    check_near(jumped[4].phase, 2.0, 0, "phase of the moved rise");

    // Late by 0.3 cycle at 12 ns: the level returns low there and the rise at 10 ns repeats at 13 ns
    Reference late(0.0, 10e-9);
    late.step_phase(12e-9, -0.3);
    const auto delayed = late.edges(40e-9);
    check(delayed[3].time == 12e-9 && !delayed[3].rising && delayed[4].rising, "late jump keeps the levels alternating");
    check_near(delayed[4].time, 13e-9, 1e-18, "rise at 10 ns repeats at 13 ns");
    check_near(delayed[5].time, 18e-9, 1e-18, "fall at 15 ns moves to 18 ns");
}

bool alternating(const std::vector<Reference::Edge>& edges)
{
    for (std::size_t k = 0; k < edges.size(); ++k)
        if (edges[k].rising != (k % 2 == 0))
            return false;
    return !edges.empty();
}

// Plain edges every 5 ns from a rise at 0, 13 of them up to 60 ns
void test_reference_stop()
{
    // Stopped while high at 21 ns: the fall at 45 ns comes first after 43 ns
    Reference high(0.0, 10e-9);
    high.stop(21e-9, 43e-9);
    const auto held_high = high.edges(60e-9);
    check(held_high.size() == 9 && alternating(held_high), "stop while high removes four edges");
    check(std::fabs(held_high[4].time - 20e-9) < 1e-18 && held_high[4].rising, "last edge before the stop while high");
    check(std::fabs(held_high[5].time - 45e-9) < 1e-18 && !held_high[5].rising, "first edge after the stop while high");
    check_near(held_high[5].phase, 4.5, 0, "phase of the first edge after the stop while high");

    // Stopped while low at 26 ns: the running clock is high at 41 ns, so its fall at
    // 45 ns would not change the pin and the rise at 50 ns comes first
    Reference low(0.0, 10e-9);
    low.stop(26e-9, 41e-9);
    const auto held_low = low.edges(60e-9);
    check(held_low.size() == 9 && alternating(held_low), "stop while low removes four edges");
    check(std::fabs(held_low[5].time - 25e-9) < 1e-18 && !held_low[5].rising, "last edge before the stop while low");
    check(std::fabs(held_low[6].time - 50e-9) < 1e-18 && held_low[6].rising, "first edge after the stop while low");
    check_near(held_low[6].phase, 5.0, 0, "phase of the first edge after the stop while low");

    // An edge at the start is stopped, one at the end is not
    Reference bounds(0.0, 10e-9);
    bounds.stop(20e-9, 30e-9);
    const auto bounded = bounds.edges(40e-9);
    check(bounded.size() == 7 && std::fabs(bounded[3].time - 15e-9) < 1e-18 && std::fabs(bounded[4].time - 30e-9) < 1e-18
              && bounded[4].rising,
          "stop holds the edge at its start and passes the one at its end");

    Reference twice(0.0, 10e-9);
    twice.stop(1e-9, 11e-9);
    twice.stop(31e-9, 52e-9);
    const auto stopped_twice = twice.edges(58e-9);
    const std::vector<double> expected{0.0, 15e-9, 20e-9, 25e-9, 30e-9, 55e-9};
    bool same = stopped_twice.size() == expected.size() && alternating(stopped_twice);
    for (std::size_t k = 0; same && k < expected.size(); ++k)
        same = std::fabs(stopped_twice[k].time - expected[k]) < 1e-18;
    check(same, "two stops");

    Reference plain(0.0, 10e-9);
    check_fails([&] { plain.stop(20e-9, 20e-9); }, "reference stop", "empty stop");
    check_fails([&] { plain.stop(20e-9, 10e-9); }, "reference stop", "stop ending before its start");
    check_fails([&] { plain.stop(-1e-9, 10e-9); }, "reference stop", "stop at a negative time");
}

// EXACT ENGINE

ControlOutputs running(bool dual)
{
    ControlOutputs out;
    out.band = 8;
    out.trim = 8;
    out.pump_en = true;
    out.dual = dual;
    return out;
}

void test_engine_oscillator()
{
    // Preset held: vctrl fixed, the divider period is N over the curve's frequency
    const Parameters p = parse_text(typical_text());
    ControlOutputs out = running(false);
    out.pump_en = false;
    out.preset = true;
    out.plev = 1;
    HoldController hold(out);
    EngineStart start;
    start.vctrl = start.vzero = p.preset[0];
    Engine engine(p, hold, Reference(1e-9, 10e-9), start);
    const EngineResult run = engine.run(1e-6);
    const double period = 32 / band_curve(p, 8).at(p.preset[0]);
    check_near(run.fb_rise[1] - run.fb_rise[0], period, 1e-18, "divider period at the low preset");
    check_near(run.fb_rise[0], period + p.divider_delay, 1e-18, "first rise after the divider delay");

    // Leakage alone ramps vctrl across the curve's knot: fbclk edges against a
    // fine trapezoid integration of the same filter and curve
    Parameters leaky = p;
    leaky.leakage = 2e-6;
    HoldController idle(running(false));
    EngineStart low;
    low.vctrl = low.vzero = 0.80;
    Engine ramp(leaky, idle, Reference(1.0, 10e-9), low);
    const EngineResult ramped = ramp.run(2e-6);

    const double total = leaky.c1 + leaky.c_vctrl();
    const double tau2 = leaky.r1 * leaky.c1 * leaky.c_vctrl() / total;
    const double u_final = leaky.leakage * leaky.r1 * leaky.c1 / total;
    const TuningCurve curve = band_curve(leaky, 8);
    auto vctrl = [&](double t) { return 0.80 + (leaky.leakage * t + leaky.c1 * u_final * (1 - std::exp(-t / tau2))) / total; };
    double cycles = 0, t = 0;
    const double dt = 1e-13;
    int edge = 0;
    double worst = 0;
    while (t < 1.9e-6 && edge < static_cast<int>(ramped.fb_rise.size())) {
        const double before = cycles;
        cycles += 0.5 * dt * (curve.at(vctrl(t)) + curve.at(vctrl(t + dt)));
        t += dt;
        if (std::floor(before / 32) < std::floor(cycles / 32)) {
            const double crossing = t - dt * (cycles - 32 * std::floor(cycles / 32)) / (cycles - before);
            worst = std::max(worst, std::fabs(crossing + leaky.divider_delay - ramped.fb_rise[edge]));
            ++edge;
        }
    }
    check(vctrl(1.9e-6) > 0.85 && edge > 150, "leakage ramp crosses the knot");
    check(worst < 0.05e-12, "fbclk edges within 0.05 ps of the trapezoid integration");
}

// STOPPED FEEDBACK AND PUMP ENABLE

// Given outputs, the feedback edges it was clocked with, and pump_en dropped on the
// first fbclk fall after a time
class ScriptController : public Controller {
public:
    ScriptController(const ControlOutputs& out, double drop_after) : out_(out), drop_after_(drop_after) {}

    void clock_ref(bool, double) override {}
    void clock_fb(bool level, double time) override
    {
        fb_times.push_back(time);
        if (!level && time > drop_after_ && std::isnan(dropped_at)) {
            out_.pump_en = false;
            dropped_at = time;
        }
    }
    void set_far(bool) override {}
    ControlOutputs outputs() const override { return out_; }

    std::vector<double> fb_times;
    double dropped_at = std::nan("");

private:
    ControlOutputs out_;
    double drop_after_;
};

void test_stop_feedback()
{
    const Parameters p = parse_text(typical_text());
    const double never = std::numeric_limits<double>::infinity();

    // Preset held: the oscillator's phase runs on through the stop, so every rise
    // after it is one of the free run's, and at most the first of them is lost
    ControlOutputs held = running(false);
    held.pump_en = false;
    held.preset = true;
    held.plev = 1;
    auto preset_run = [&](bool stop, std::vector<double>& fb_times) {
        ScriptController script(held, never);
        EngineStart start;
        start.vctrl = start.vzero = p.preset[1];
        Engine engine(p, script, Reference(5e-9, 10e-9), start);
        engine.advance(0.3e-6);
        engine.stop_feedback(stop);
        engine.advance(0.6e-6);
        engine.stop_feedback(false);
        const EngineResult run = engine.run(1e-6);
        fb_times = script.fb_times;
        return run.fb_rise;
    };
    std::vector<double> free_calls, stopped_calls;
    const std::vector<double> free = preset_run(false, free_calls);
    const std::vector<double> stopped = preset_run(true, stopped_calls);
    std::vector<double> outside;
    for (double t : free)
        if (t < 0.3e-6 || t >= 0.6e-6)
            outside.push_back(t);
    bool kept = stopped.size() + 1 >= outside.size() && stopped.size() <= outside.size() && stopped.size() > 50;
    for (std::size_t k = 0, j = 0; kept && k < stopped.size(); ++k, ++j) {
        if (stopped[k] != outside[j] && stopped[k] >= 0.6e-6)
            ++j;
        kept = j < outside.size() && stopped[k] == outside[j];
    }
    check(kept, "fbclk rises after a feedback stop are the free-running oscillator's");
    check(std::none_of(stopped_calls.begin(), stopped_calls.end(), [](double t) { return t >= 0.3e-6 && t < 0.6e-6; })
              && std::any_of(stopped_calls.begin(), stopped_calls.end(), [](double t) { return t >= 0.6e-6; }),
          "controller sees no feedback edge during the stop, and sees them after");

    // In lock with the pump on, the reference's next rise sets UP and nothing resets it
    ScriptController script(running(false), never);
    EngineStart start;
    start.enabled = true;
    start.vctrl = start.vzero = p.preset[1];
    start.osc_cycles = aligned_start(p, band_curve(p, 8).at(p.preset[1]), 5e-9, 0.0);
    Engine engine(p, script, Reference(5e-9, 10e-9), start);
    engine.advance(0.1e-6);
    const double before = engine.vctrl();
    engine.stop_feedback(true);
    engine.advance(0.12e-6);
    check(engine.up() && !engine.dn(), "UP held without feedback");
    check(engine.vctrl() > before + 0.1, "UP alone raises vctrl");
}

// The reference stops after its rise at 15 ns, fbclk 0.2 cycle late sets DN near 27 ns
// and no reference edge resets it. pump_en drops on the fbclk fall near 32 ns.
void test_pump_enable_reset()
{
    const Parameters p = parse_text(typical_text());
    Reference reference(5e-9, 10e-9);
    reference.stop(20e-9, 2e-6);
    const double f = band_curve(p, 8).at(p.preset[1]);
    auto start_engine = [&](ScriptController& script) {
        EngineStart start;
        start.enabled = true;
        start.vctrl = start.vzero = p.preset[1];
        start.osc_cycles = aligned_start(p, f, 5e-9, 0.2);
        return std::make_unique<Engine>(p, script, reference, start);
    };

    ScriptController script(running(false), 28e-9);
    auto engine = start_engine(script);
    engine->advance(30e-9);
    check(engine->dn() && !engine->up() && std::isnan(script.dropped_at), "DN high with the reference stopped");
    engine->advance(40e-9);
    const double dropped = script.dropped_at;
    check(dropped > 30e-9 && dropped < 35e-9 && !engine->dn() && !engine->up(), "pump_en low clears DN");

    ScriptController again(running(false), 28e-9);
    auto replay = start_engine(again);
    replay->advance(dropped - 1e-15);
    check(replay->dn(), "DN still high just before pump_en drops");
    replay->advance(dropped + 1e-15);
    check(!replay->dn() && std::fabs(again.dropped_at - dropped) < 1e-18, "DN clear at the time pump_en drops");

    // C1 has long taken up the charge of R1, so the leakage alone ramps vctrl
    engine->advance(1.0e-6);
    const double at_1us = engine->vctrl();
    engine->advance(1.5e-6);
    const double slope = (engine->vctrl() - at_1us) / 0.5e-6;
    check_near(slope, p.leakage / (p.c1 + p.c_vctrl()), 0.01 * p.leakage / (p.c1 + p.c_vctrl()),
               "vctrl ramps on the leakage alone after pump_en drops");
    check(!engine->dn() && !engine->up(), "detectors stay in reset while pump_en is low");
}

// Net charge of one rising comparison with the reference a fixed time ahead of fbclk.
// With C1 this large and R1 this small, the oscillator barely moves.
double pulse_charge(Parameters p, double lead)
{
    p.static_offset = 0;
    p.leakage = 0;
    p.pump_mismatch = 0;
    p.c2 = p.cvar = 0;
    p.c1 = 1e-6;
    p.r1 = 1;
    const Calibration cal = calibrate(p);
    ControlOutputs out;
    out.band = cal.band;
    out.trim = cal.trim;
    out.pump_en = true;
    HoldController hold(out);
    EngineStart start;
    start.vctrl = start.vzero = band_curve(p, cal.band).solve(3.2e9);
    Engine engine(p, hold, Reference(p.divider_delay + 100e-9 - lead, 10e-9), start);
    const EngineResult run = engine.run(200e-9);
    const std::size_t k = run.phase.size() - 4;
    return p.c1 * (run.phase[k + 1].vctrl - run.phase[k].vctrl);
}

void test_pump_gain_width()
{
    Parameters p = parse_text(typical_text());
    const double ip = p.ip_trim[calibrate(p).trim];
    check(std::isinf(p.pump_gain_width), "without a width g lasts the whole pulse");
    check_near(pulse_charge(p, 200e-12), 1.19 * ip * 200e-12, 1e-18, "charge of a 200 ps pulse at g");

    p.pump_gain_width = 65e-12;
    check_near(pulse_charge(p, 200e-12), ip * (1.19 * 65e-12 + 135e-12), 1e-18, "UP pulse past the width");
    check_near(pulse_charge(p, -200e-12), -ip * (1.19 * 65e-12 + 135e-12), 1e-18, "DN pulse past the width");
    check_near(pulse_charge(p, 40e-12), 1.19 * ip * 40e-12, 1e-18, "pulse within the width");

    const Parameters given = parse_text(typical_text() + "pump_gain_width_s = 65e-12\n");
    check(given.pump_gain_width == 65e-12, "width read");
    check_fails([] { parse_text(typical_text() + "pump_gain_width_s = -1e-12\n"); }, "pump_gain_width_s",
                "negative width");
}

struct Settled {
    double error;
    bool tracking;
    EngineResult run;
};

Settled settle(const Parameters& p, double error, int phase_index, DetectorMode mode, bool cross_reset = true,
               double end = 12e-6)
{
    const Calibration cal = calibrate(p);
    SequencerPlan plan;
    plan.band = cal.band;
    plan.trim = cal.trim;
    plan.mode = mode;
    Sequencer sequencer(plan);
    EngineStart start;
    start.vctrl = start.vzero = band_curve(p, cal.band).solve(p.ratio * p.fref * (1 + error));
    start.cross_reset = cross_reset;
    Engine engine(p, sequencer, Reference(20e-9 + phase_index * 1.25e-9, 10e-9), start);
    Settled result{0, false, engine.run(end)};
    double sum = 0;
    int count = 0;
    for (const PhaseRecord& r : result.run.phase)
        if (r.time > end - 1e-6) {
            sum += r.error;
            ++count;
        }
    result.error = count ? sum / count : std::nan("");
    result.tracking = sequencer.tracking();
    return result;
}

void test_engine_lock()
{
    Parameters p = parse_text(typical_text());
    p.static_offset = 0;
    p.leakage = 0;

    // Static error from mismatch over the reset pulse, both signs
    for (double mismatch : {0.05, -0.05}) {
        Parameters q = p;
        q.pump_mismatch = mismatch;
        const double want = mismatch > 0 ? mismatch * q.reset_pulse : mismatch * q.reset_pulse / (1 + mismatch);
        const Settled s = settle(q, 0.0, 0, DetectorMode::single);
        check_near(s.error, want, 0.3e-12, "static error for mismatch " + std::to_string(mismatch));
    }

    // Reference path slower by the offset: fbclk settles that much late
    for (double offset : {20e-12, -30e-12}) {
        Parameters q = p;
        q.pump_mismatch = 0;
        q.static_offset = offset;
        check_near(settle(q, 0.0, 0, DetectorMode::single).error, offset, 0.3e-12,
                   "static offset " + std::to_string(offset));
    }

    // Leakage into vctrl needs net DN, so fbclk leads
    Parameters leaky = p;
    leaky.pump_mismatch = 0;
    leaky.leakage = 2e-9;
    const double gain = leaky.pump_gain * leaky.ip_trim[calibrate(leaky).trim];
    check_near(settle(leaky, 0.0, 0, DetectorMode::single).error, -leaky.leakage / gain * 10e-9, 0.3e-12,
               "leakage offset");

    // pump_en rises on the first reference rise after 45 ns and releases the detector on the fall after it
    check_near(settle(p, 0.0, 0, DetectorMode::single, true, 1e-6).run.release_time, 55e-9, 1e-15,
               "release on the reference falling edge");

    // Through the sequencer from +-1%: locked, tracking, settled near the static error
    for (double error : {0.01, -0.01}) {
        const Settled s = settle(p, error, 3, DetectorMode::automatic);
        check(s.tracking && std::fabs(s.error - p.pump_mismatch * p.reset_pulse) < 1e-12,
              "lock from " + std::to_string(error));
    }
}

// DR2: in dual mode from every start phase the loop never ends at 180 degrees. With
// neither the cross-reset nor the retimed release of the falling-edge detector,
// some starts do.
int half_cycle_ends(const Parameters& p, bool cross_reset, bool retime_dual)
{
    int count = 0;
    for (double error : {0.0, 0.01, -0.01})
        for (int phase = 0; phase < 8; ++phase) {
            const Calibration cal = calibrate(p);
            SequencerPlan plan;
            plan.band = cal.band;
            plan.trim = cal.trim;
            plan.mode = DetectorMode::dual;
            Sequencer sequencer(plan);
            EngineStart start;
            start.vctrl = start.vzero = band_curve(p, cal.band).solve(p.ratio * p.fref * (1 + error));
            start.cross_reset = cross_reset;
            start.retime_dual = retime_dual;
            Engine engine(p, sequencer, Reference(20e-9 + phase * 1.25e-9, 10e-9), start);
            const EngineResult run = engine.run(6e-6);
            double sum = 0;
            int cycles = 0;
            for (const PhaseRecord& r : run.phase)
                if (r.time > 5e-6) {
                    sum += r.error;
                    ++cycles;
                }
            if (std::fabs(sum / cycles) > 2e-9)
                ++count;
        }
    return count;
}

// Dual mode raised at a set time, while single-edge acquisition leaves the rising
// detector in either state
class DualFrom : public Controller {
public:
    DualFrom(const Calibration& cal, double from) : from_(from)
    {
        out_.band = cal.band;
        out_.trim = cal.trim;
        out_.pump_en = true;
    }
    void clock_ref(bool, double time) override { out_.dual = time >= from_; }
    void clock_fb(bool, double) override {}
    void set_far(bool) override {}
    ControlOutputs outputs() const override { return out_; }

private:
    ControlOutputs out_;
    double from_;
};

void test_false_lock()
{
    const Parameters p = parse_text(typical_text());
    const Calibration cal = calibrate(p);
    int half_cycle = 0;
    for (double error : {0.01, -0.01})
        for (int k = 0; k < 24; ++k) {
            DualFrom controller(cal, 20e-9 + k * 10.3e-9);
            EngineStart start;
            start.vctrl = start.vzero = band_curve(p, cal.band).solve(p.ratio * p.fref * (1 + error));
            Engine engine(p, controller, Reference(20e-9, 10e-9), start);
            const EngineResult run = engine.run(6e-6);
            if (std::fabs(run.phase.back().error) > 2e-9)
                ++half_cycle;
        }
    check(half_cycle == 0, "dual mode raised during acquisition never ends at 180 degrees");

    check(half_cycle_ends(p, true, true) == 0, "no 180 degree lock as built");
    check(half_cycle_ends(p, true, false) == 0, "no 180 degree lock with the cross-reset alone");
    check(half_cycle_ends(p, false, false) >= 6, "180 degree lock from many starts with neither fix");
}

void test_lock_time()
{
    // Error 100 ps decaying into the band: lock at the first cycle after the last one outside
    std::vector<PhaseRecord> phase;
    for (int k = 0; k < 600; ++k) {
        const double t = k * 10e-9;
        phase.push_back({t, 5e-12 + 100e-12 * std::exp(-t / 1e-6), 0, 0});
    }
    double settled;
    const double lock = lock_time(phase, 0.5e-6, 10e-12, settled);
    check_near(settled, 5e-12, 1e-12, "settled value from the last microsecond");
    const double crossing = 1e-6 * std::log(100e-12 / (10e-12 + settled - 5e-12));
    check_near(lock, std::ceil(crossing / 10e-9) * 10e-9 - 0.5e-6, 10.1e-9, "lock time from the release");

    std::vector<PhaseRecord> ringing = phase;
    ringing[550].error += 30e-12;
    check_fails([&] { lock_time(ringing, 0.5e-6, 10e-12, settled); }, "did not settle", "unsettled run");

    // Worst of each mode, unequal values in both orders
    const auto automatic = DetectorMode::automatic, single = DetectorMode::single;
    for (int flip = 0; flip < 2; ++flip) {
        std::vector<LockCase> cases = {{0.01, 0, automatic, 2e-6, 0}, {-0.01, 1, automatic, 3e-6, 0},
                                       {0.01, 0, single, 4e-6, 0}, {-0.01, 1, single, 5e-6, 0}};
        if (flip)
            std::reverse(cases.begin(), cases.end());
        const LockSummary summary = summarize_lock(cases);
        check(summary.worst_dual == 3e-6 && summary.worst_single == 5e-6, "worst lock of each mode, order " + std::to_string(flip));
        check_near(summary.speedup_pct, 40, 1e-9, "speedup from the worst cases, order " + std::to_string(flip));
    }
    check_fails([&] { summarize_lock({{0.01, 0, automatic, 2e-6, 0}}); }, "single-edge", "summary without single cases");

    const LockSummary summary = run_lock(parse_text(typical_text()));
    check(summary.cases.size() == 32, "lock runs 32 cases");
    // Dual mode serves the pull-in only, so the automatic lock is about the single-edge one
    check(summary.worst_dual < 1.05 * summary.worst_single && summary.worst_dual > 1e-6 && summary.worst_dual < 5e-6,
          "automatic lock within 5% of single-edge and under 5 us");
}

// REFERENCE DUTY

void test_reference_duty()
{
    const Parameters p = parse_text(typical_text());
    const Calibration cal = calibrate(p);
    for (double duty : {0.4, 0.6}) {
        const std::string name = std::to_string(static_cast<int>(100 * duty)) + "% duty";
        const auto edges = Reference(5e-9, 10e-9, duty).edges(30e-9);
        check_near(edges[1].time, 5e-9 + duty * 10e-9, 1e-18, "falling edge at " + name);
        check_near(edges[3].time - edges[2].time, duty * 10e-9, 1e-18, "high time at " + name);

        // The pump leaves reset on the first reference fall
        HoldController hold(running(true));
        EngineStart start;
        start.vctrl = start.vzero = p.preset[1];
        Engine engine(p, hold, Reference(5e-9, 10e-9, duty), start);
        engine.advance(20e-9);
        check_near(engine.release_time(), 5e-9 + duty * 10e-9, 1e-18, "release on the fall at " + name);

        const LockCase single = run_lock_case(p, cal, 0.01, 3, DetectorMode::single, duty);
        check(single.lock_time > 1e-6 && single.lock_time < 6e-6 && std::fabs(single.settled) < 50e-12,
              "single-edge lock at zero phase at " + name);

        // Both detectors held on: the rising detector settles half the falling
        // detector's offset of (duty - 1/2) T from its own zero
        ControlOutputs dual = running(true);
        dual.band = cal.band;
        dual.trim = cal.trim;
        HoldController both(dual);
        EngineStart locked;
        locked.enabled = true;
        locked.vctrl = locked.vzero = cal.vctrl_lock;
        locked.osc_cycles = aligned_start(p, band_curve(p, cal.band).at(cal.vctrl_lock), 5e-9, 0.0);
        Engine engine_dual(p, both, Reference(5e-9, 10e-9, duty), locked);
        const EngineResult run = engine_dual.run(6e-6);
        double sum = 0.0;
        int count = 0;
        for (const PhaseRecord& r : run.phase)
            if (r.time > 5e-6) {
                sum += r.error;
                ++count;
            }
        check_near(count ? sum / count : 0.0, (duty - 0.5) * 10e-9 / 2, 30e-12, "dual-mode lock point at " + name);

        // The offset keeps far high in dual mode, so the sequencer must finish ACQ on the rising edge
        bool tracked = false;
        try {
            const LockCase automatic = run_lock_case(p, cal, 0.01, 3, DetectorMode::automatic, duty);
            tracked = std::fabs(automatic.settled) < 50e-12;
        } catch (const ModelError&) {
        }
        check(tracked, "automatic lock reaches tracking at " + name);
    }
}

// DUTY SWEEP

void test_duty_sweep()
{
    const std::vector<double> duties = duty_points(40, 60, 0.5);
    check(duties.size() == 41 && duties.front() == 40 && duties[1] == 40.5 && duties[21] == 50.5 && duties.back() == 60,
          "40 to 60% in 41 whole steps");
    check(duty_points(47, 47, 0.5) == std::vector<double>{47}, "a sweep of one duty");
    const std::vector<double> tenths = duty_points(40, 41, 0.1);
    check(tenths.size() == 11 && tenths.back() == 41, "tenths end on the upper duty");

    check_fails([] { duty_points(60, 40, 0.5); }, "lower to a higher", "sweep from above its end");
    check_fails([] { duty_points(40, 60, 0); }, "above 0", "zero step");
    check_fails([] { duty_points(40, 60, -0.5); }, "above 0", "negative step");
    check_fails([] { duty_points(29.5, 60, 0.5); }, "30 to 70", "sweep below 30%");
    check_fails([] { duty_points(40, 70.5, 0.5); }, "30 to 70", "sweep above 70%");
    check_fails([] { duty_points(40, 60, 0.3); }, "whole steps", "step that does not divide the span");
    check_fails([] { duty_points(40, 60, std::nan("")); }, "numbers", "step not a number");
    check_fails([] { duty_points(30, 70, 0.05); }, "at most 401", "too many duties");

    // Worst automatic lock and worst single-edge lock, unequal values in both orders
    for (int flip = 0; flip < 2; ++flip) {
        std::vector<DutyLock> points = {{45, 3e-6, 3.5e-6}, {50, 5e-6, 3.4e-6}, {55, 4e-6, 3.6e-6}};
        std::vector<DutyLock> tied = {{45, 5e-6, 3e-6}, {50, 3e-6, 3e-6}, {55, 5e-6, 3e-6}};
        if (flip) {
            std::reverse(points.begin(), points.end());
            std::reverse(tied.begin(), tied.end());
        }
        const DutySweep sweep = summarize_duty(points);
        check(sweep.points[sweep.worst].duty_pct == 50 && sweep.points[sweep.worst].worst_dual == 5e-6
                  && sweep.worst_single == 3.6e-6,
              "worst duty and single-edge lock, order " + std::to_string(flip));
        const DutySweep tie = summarize_duty(tied);
        check(tie.points[tie.worst].duty_pct == 45, "lowest duty taken on a tie, order " + std::to_string(flip));
    }
    check_fails([] { summarize_duty({}); }, "no points", "empty sweep");
    check_fails([] { summarize_duty({{45, 3e-6, 3e-6}, {50, 0.0, 3e-6}}); }, "no lock time at 50%", "sweep without a lock");
    check_fails([] { summarize_duty({{45, 3e-6, std::nan("")}}); }, "no lock time at 45%", "sweep with a lost value");
}

// SEQUENCER SWITCH POINTS
// The sequencer driven by hand: each reference cycle sets far, rises, gives the feedback
// edges and falls. The first cycle releases the pump.
class HandDriven {
public:
    explicit HandDriven(int lockcfg) : sequencer_(plan(lockcfg)) { cycle(false); }

    void cycle(bool far, int edges = 2)
    {
        sequencer_.set_far(far);
        sequencer_.clock_ref(true, time_);
        for (int k = 0; k < edges; ++k)
            sequencer_.clock_fb(k % 2 == 0, time_ + (k + 1) * 1e-9);
        sequencer_.clock_ref(false, time_ + 5e-9);
        time_ += 10e-9;
    }
    void cycles(int count, bool far)
    {
        for (int k = 0; k < count; ++k)
            cycle(far);
    }
    bool dual() const { return sequencer_.outputs().dual; }
    bool tracking() const { return sequencer_.tracking(); }

private:
    static SequencerPlan plan(int lockcfg)
    {
        SequencerPlan p;
        p.lockcfg = lockcfg;
        p.release_at = 0;
        return p;
    }
    Sequencer sequencer_;
    double time_ = 0;
};

void test_sequencer_switch()
{
    // Quiet run: 8 cycles with far low end the pull-in, then LOCKCFG more on the rising edge
    HandDriven quiet(20);
    quiet.cycles(20, true);
    quiet.cycles(7, false);
    check(quiet.dual(), "dual after 7 quiet cycles");
    quiet.cycle(false);
    check(!quiet.dual() && !quiet.tracking(), "rising edge alone after 8 quiet cycles");
    quiet.cycles(19, false);
    check(!quiet.tracking(), "no TRACK after 19 of 20 quiet cycles on the rising edge");
    quiet.cycle(true);
    quiet.cycles(19, false);
    check(!quiet.tracking(), "far high restarts the quiet count");
    quiet.cycle(false);
    check(quiet.tracking() && !quiet.dual(), "TRACK after 20 quiet cycles on the rising edge");

    // Held window: far high throughout, 256 feedback edges over 128 cycles
    HandDriven held(20);
    held.cycles(127, true);
    check(held.dual(), "dual through 127 cycles of far high");
    held.cycle(true);
    check(!held.dual() && !held.tracking(), "rising edge alone after a held window with far high");

    // One edge over the target is held, two are not
    for (int extra : {1, 2}) {
        HandDriven window(20);
        for (int k = 0; k < 128; ++k)
            window.cycle(true, k < extra ? 3 : 2);
        check(window.dual() == (extra == 2),
              "window with " + std::to_string(256 + extra) + " edges " + (extra == 2 ? "not held" : "held"));
        window.cycles(128, true);
        check(!window.dual(), "next held window ends dual after " + std::to_string(256 + extra) + " edges");
    }

    // Through the engine: once tracking starts, the phase stays within 10 ps at every duty
    const Parameters p = parse_text(typical_text());
    const Calibration cal = calibrate(p);
    for (double duty : {0.4, 0.45, 0.5, 0.6}) {
        SequencerPlan plan;
        plan.band = cal.band;
        plan.trim = cal.trim;
        Sequencer sequencer(plan);
        EngineStart start;
        start.vctrl = start.vzero = band_curve(p, cal.band).solve(p.ratio * p.fref * 1.01);
        Engine engine(p, sequencer, Reference(20e-9, 10e-9, duty), start);
        const EngineResult run = engine.run(14e-6);
        double first = std::nan(""), moved = 0.0;
        for (const PhaseRecord& r : run.phase) {
            if (!(r.time >= sequencer.track_time()))
                continue;
            if (std::isnan(first))
                first = r.error;
            moved = std::max(moved, std::fabs(r.error - first));
        }
        const std::string name = std::to_string(static_cast<int>(100 * duty)) + "% duty";
        check(sequencer.tracking() && sequencer.track_time() < 10e-6, "tracking within 10 us at " + name);
        check(!std::isnan(first) && moved < 10e-12, "phase moves under 10 ps in tracking at " + name);
    }
}

// SLOW PATH AND DRIFT

std::string case_text(const std::string& name)
{
    std::ifstream file(cases_dir + "/" + name);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

void test_slow_parameters()
{
    const std::string text = case_text("drift_cold.params");
    const Parameters p = parse_text(text);
    check(p.slow.present && p.tuning_range, "slow path and tuning range read");
    check_near(p.slow.gain, 150e6, 0, "slow_gain_hz_per_v");
    check_near(p.slow.reference, p.preset[1], 0, "the integrator's reference is the mid preset");
    check(!parse_text(typical_text()).slow.present, "a file without the slow keys has no slow path");

    check_fails([&] { parse_text(replace_line(text, "slow_time_s", "")); }, "slow_time_s", "slow path short of a key");
    check_fails([&] { parse_text(replace_line(text, "tuning_max_v", "")); }, "tuning_max_v", "tuning range short of an end");
    check_fails([&] { parse_text(replace_line(text, "slow_min_v", "slow_min_v = 0.95")); }, "slow_min_v",
                "slow minimum above its mid level");
    check_fails([&] { parse_text(replace_line(text, "slow_gain_hz_per_v", "slow_gain_hz_per_v = -150e6")); },
                "slow_gain_hz_per_v", "slow gain of the wrong sign");
    check_fails([&] { parse_text(replace_line(text, "tuning_min_v", "tuning_min_v = 1.4")); }, "tuning_min_v",
                "tuning range upside down");
}

void test_drift_pair()
{
    const Parameters cold = parse_text(case_text("drift_cold.params"));
    const Parameters hot = parse_text(case_text("drift_hot_held.params"));
    const Parameters at_cold = drifted(cold, hot, 0), at_hot = drifted(cold, hot, 1), half = drifted(cold, hot, 0.5);
    check(at_cold.band_f == cold.band_f && at_cold.ip_trim == cold.ip_trim && at_cold.r1 == cold.r1
              && at_cold.temp_c == cold.temp_c && at_cold.slow.gain == cold.slow.gain,
          "drift state 0 is the first file exactly");
    check(at_hot.band_f == hot.band_f && at_hot.ip_trim == hot.ip_trim && at_hot.r1 == hot.r1
              && at_hot.temp_c == hot.temp_c && at_hot.corner == hot.corner,
          "drift state 1 is the other file exactly");
    check_near(half.band_f[8][2], 0.5 * (cold.band_f[8][2] + hot.band_f[8][2]), 1e-3, "band point half way");
    check_near(half.r1, 0.5 * (cold.r1 + hot.r1), 1e-9, "R1 half way");
    check_near(half.ip_trim[9], 0.5 * (cold.ip_trim[9] + hot.ip_trim[9]), 1e-18, "pump current half way");
    check_near(half.temp_c, 32.5, 1e-12, "temperature half way");
    Parameters wide = hot;
    wide.window_low_v = 0.5;
    wide.window_high_v = 1.3;
    const Parameters quarter = drifted(cold, wide, 0.25);
    check_near(quarter.window_low_v, 0.575, 1e-12, "window low threshold a quarter of the way");
    check_near(quarter.window_high_v, 1.15, 1e-12, "window high threshold a quarter of the way");

    // Measured curves with different knots blend on the union of the knots
    Parameters a = cold, b = hot;
    replace_band_curve(a, 8, TuningCurve{{0.5, 1.2}, {3.1e9, 3.3e9}});
    replace_band_curve(b, 8, TuningCurve{{0.5, 0.85, 1.2}, {3.0e9, 3.1e9, 3.15e9}});
    const TuningCurve blend = band_curve(drifted(a, b, 0.25), 8);
    check(blend.v.size() == 3, "blended curve on the union of the knots");
    check_near(blend.at(0.85), 0.75 * (3.1e9 + 0.5 * 0.2e9) + 0.25 * 3.1e9, 1, "blended curve at an inner knot");

    check_fails([&] { drifted(cold, hot, 1.5); }, "drift state", "drift state beyond 1");
    check_fails([&] { check_drift_pair(parse_text(typical_text()), cold, "pair"); }, "slow path", "a pair with one slow path");
    Parameters other = hot;
    other.fref = 50e6;
    check_fails([&] { check_drift_pair(cold, other, "pair"); }, "fref_hz", "a pair of two reference frequencies");
    other = hot;
    other.vco_v[1] = 0.9;
    check_fails([&] { check_drift_pair(cold, other, "pair"); }, "vco_v", "a pair of two tuning point sets");
    other = hot;
    other.window_low_v = other.window_high_v = std::numeric_limits<double>::quiet_NaN();
    check_fails([&] { check_drift_pair(cold, other, "pair"); }, "window", "a pair with one set of window thresholds");
}

// Lock point with the slow path: vctrl at the reference and vslow taking the offset, or vslow
// at a rail and vctrl taking the rest. Both directions, since the rails differ.
void test_slow_lock_point()
{
    const Parameters cold = parse_text(case_text("drift_cold.params"));
    const Parameters lower = parse_text(case_text("drift_cold_offset.params"));
    const Parameters far = parse_text(case_text("drift_hot_beyond.params"));
    const Calibration home = calibrate(cold);
    const Calibration there = calibrate(lower, home.band, home.trim);
    check_near(home.vctrl_lock, cold.preset[1], 0, "vctrl at the mid preset with the slow path");
    const double vslow = 0.9 + (3.2e9 - band_curve(cold, home.band).at(cold.preset[1])) / 150e6;
    check_near(home.vslow_lock, vslow, 1e-12, "vslow takes the band's offset over Ks");
    check_near(there.vslow_lock - home.vslow_lock, 20e6 / 150e6, 1e-12, "20 MHz lower moves vslow up by 20 MHz over Ks");
    check(home.slow_rail == 0 && there.slow_rail == 0, "no rail on a 20 MHz offset");

    const Calibration hot = calibrate(far, home.band, home.trim);
    check(hot.slow_rail == 1 && hot.vslow_lock == 1.5, "160 MHz lower rests at slow_max_v");
    check_near(band_curve(far, home.band).at(hot.vctrl_lock) + 150e6 * (1.5 - 0.9), 3.2e9, 1e-3,
               "vctrl takes the rest at the rail");
    const Calibration back = calibrate(cold, calibrate(far).band, calibrate(far).trim);
    check(back.slow_rail == -1 && back.vslow_lock == 0.3, "the way back rests at slow_min_v");

    // The slow path adds ws/s to the open loop, ws = Ks / (Kvco Ts)
    const LinearLoop with = linear_loop(cold, home, 1);
    Parameters bare = cold;
    bare.slow.present = false;
    LinearLoop without = linear_loop(bare, home, 1);
    const double rate = 150e6 / (home.kvco * 5e-6);
    check_near(with.slow_rate, rate, 1e-9 * rate, "slow rate Ks / (Kvco Ts)");
    const std::complex<double> s(0, 2 * pi * 1e5);
    check_near(std::abs(with.open_loop(1e5) - without.open_loop(1e5) * (1.0 + rate / s)), 0,
               1e-12 * std::abs(with.open_loop(1e5)), "open loop times 1 + ws/s");
    check(closed_loop_response(with).peaking_db > closed_loop_response(without).peaking_db,
          "the slow path raises the peaking");
    check(linear_loop(far, hot, 1).slow_rate == 0, "no slow path in the loop at its rail");
}

// With the pump off and no leakage vctrl holds, so vslow ramps at (vctrl - reference) / Ts,
// once a reference period, and the divider period follows Ks vslow.
void test_slow_engine()
{
    Parameters p = parse_text(case_text("drift_cold.params"));
    p.leakage = 0;
    ControlOutputs out = running(false);
    out.pump_en = false;
    for (double step : {0.05, -0.03}) {
        HoldController hold(out);
        EngineStart start;
        start.vctrl = start.vzero = p.preset[1] + step;
        Engine engine(p, hold, Reference(5e-9, 10e-9), start);
        check_near(engine.vslow(), 0.9, 0, "vslow starts at slow_mid_v");
        engine.advance(1.0005e-6);
        const double want = 0.9 + 100 * 10e-9 * step / 5e-6;
        check_near(engine.vslow(), want, 1e-12, "vslow after 100 updates, vctrl " + std::to_string(step) + " V off");
        const EngineResult run = engine.run(1.2e-6);
        const std::size_t last = run.fb_rise.size() - 1;
        const double f = band_curve(p, 8).at(p.preset[1] + step) + 150e6 * (engine.vslow() - 0.9);
        // vslow moves by 1e-4 V or less over the period, 5e-14 s of it
        check_near(run.fb_rise[last] - run.fb_rise[last - 1], 32 / f, 1e-13, "divider period with Ks vslow");
        engine.advance(150e-6);
        check_near(engine.vslow(), step > 0 ? 1.5 : 0.3, 0, "vslow clipped at its rail");
    }

    // The preset holds vslow at its mid level
    out.preset = true;
    HoldController preset(out);
    EngineStart start;
    start.vctrl = start.vzero = 1.2;
    Engine held(p, preset, Reference(5e-9, 10e-9), start);
    held.advance(1e-6);
    check_near(held.vslow(), 0.9, 0, "vslow held while the preset is on");

    // Beyond the tuning range the oscillator holds the end's frequency
    out.preset = false;
    HoldController beyond(out);
    start.vctrl = start.vzero = 1.6;
    Parameters still = p;
    still.slow.present = false;
    Engine engine(still, beyond, Reference(5e-9, 10e-9), start);
    const EngineResult run = engine.run(0.5e-6);
    const std::size_t last = run.fb_rise.size() - 1;
    check_near(run.fb_rise[last] - run.fb_rise[last - 1], 32 / band_curve(p, 8).at(1.35), 1e-18,
               "frequency held at tuning_max_v beyond it");
    check_fails([&] { engine.retune(p); }, "slow path", "retune that adds the slow path");
}

// A short ramp on the held pair. At the hot end the loop is locked, so the band there with
// Ks vslow gives N fref, and vctrl leads the mid preset by Ts dvslow/dt, Ts dV/T_ramp.
void test_drift_ramp()
{
    const Parameters cold = parse_text(case_text("drift_cold.params"));
    const Parameters hot = parse_text(case_text("drift_hot_held.params"));
    const Calibration home = calibrate(cold);
    const double vslow_hot = calibrate(hot, home.band, home.trim).vslow_lock;
    DriftRampPlan plan;
    plan.ramp = 100e-6;
    long periods = 0;
    DriftSample at_hot{};
    const DriftRamp ramp = run_drift_ramp(cold, hot, plan, [&](const LogicController&, const DriftSample& sample) {
        ++periods;
        if (sample.drift == 1)
            at_hot = sample;
    });
    check(ramp.band == home.band && ramp.trim == home.trim, "ramp locks on the band and trim the calibration picks");
    check(std::isnan(ramp.lol_time), "no lol on the held pair");
    check(periods == 20000 && at_hot.drift == 1, "the watch sees every period of both ramps");
    check_near(ramp.vslow_before, home.vslow_lock, 1e-3, "vslow settled at the cold lock point before the ramp");
    check_near(band_curve(hot, home.band).at(at_hot.vctrl) + 150e6 * (at_hot.vslow - 0.9), 3.2e9, 0.5e6,
               "locked at the hot end with Ks vslow");
    const double lead = 5e-6 * (vslow_hot - home.vslow_lock) / plan.ramp;
    check_near(at_hot.vctrl - hot.preset[1], lead, 0.3 * lead, "vctrl leads the mid preset by Ts dV/T_ramp");
    check(ramp.vctrl_low > cold.preset[1] - 1.5 * lead && ramp.vctrl_high < cold.preset[1] + 1.5 * lead,
          "vctrl within that lead of the mid preset throughout");
    check(std::isnan(ramp.window_time) && ramp.slow_margin_low > 0.3, "no window pin on the held pair, vslow in range");
    check_fails([&] { run_drift_ramp(parse_text(typical_text()), hot, plan); }, "slow path", "ramp on a mismatched pair");

    // Low threshold above the lock point: the first lock's offset alone must not raise the pin
    const DriftRamp early = run_drift_ramp(parse_text(case_text("drift_cold_narrow.params")),
                                           parse_text(case_text("drift_hot_narrow.params")), plan);
    check(std::isnan(early.window_time), "no window pin on the narrow pair before the flag is armed by time");

    // Low threshold above the lock point: vctrl never comes inside, so the flag is armed by time
    // alone, 2^22 cycles after the preset lets go of vslow, and the pin is up before the ramp
    // with vslow near mid
    DriftRampPlan armed = plan;
    armed.settle = 42.1e-3;
    const DriftRamp narrow = run_drift_ramp(parse_text(case_text("drift_cold_narrow.params")),
                                            parse_text(case_text("drift_hot_narrow.params")), armed);
    check(std::fabs(narrow.window_time - narrow.ramp_from - 10e-9) < 1e-12 && narrow.window_slow_margin > 0.3,
          "window pin in the first period of the ramp on the narrow pair, with vslow in range");
}

// ENGINE IN STEPS

void test_engine_steps()
{
    const Parameters p = parse_text(typical_text());

    // Many short steps give the edges of one long run
    auto lock_run = [&p](bool stepped) {
        HoldController hold(running(true));
        EngineStart start;
        start.enabled = true;
        start.vctrl = start.vzero = band_curve(p, 8).solve(3.2e9 * 1.01);
        Engine engine(p, hold, Reference(5e-9, 10e-9), start);
        if (!stepped)
            return engine.run(2e-6);
        for (double end = 7e-9; end < 2e-6; end += 7e-9)
            engine.advance(end);
        engine.advance(2e-6);
        return engine.result();
    };
    const EngineResult whole = lock_run(false), stepped = lock_run(true);
    bool same = whole.fb_rise.size() == stepped.fb_rise.size() && whole.fb_rise.size() > 150;
    for (std::size_t k = 0; same && k < whole.fb_rise.size(); ++k)
        same = std::fabs(whole.fb_rise[k] - stepped.fb_rise[k]) < 1e-18;
    check(same, "a run in 7 ns steps gives the edges of one run");

    // With the pump open the phase holds, and the detector sees fb less ref less the static offset
    for (double offset : {0.3, -0.1}) {
        HoldController hold(running(false));
        EngineStart start;
        start.enabled = true;
        start.vctrl = start.vzero = p.preset[1];
        const double f = band_curve(p, 8).at(p.preset[1]);
        start.osc_cycles = aligned_start(p, f, 5e-9, offset);
        Engine engine(p, hold, Reference(5e-9, 10e-9), start);
        engine.open_pump(true);
        check(std::isnan(engine.last_error()), "no comparison before the run");
        engine.advance(15e-9);
        check_near(engine.last_error(), offset * 10e-9 - p.static_offset, 1e-15,
                   "first comparison with fb " + std::to_string(offset) + " of a period late");
    }

    // A frequency shift moves the divider period
    ControlOutputs out = running(false);
    out.pump_en = false;
    out.preset = true;
    HoldController hold(out);
    EngineStart start;
    start.vctrl = start.vzero = p.preset[1];
    Engine engine(p, hold, Reference(5e-9, 10e-9), start);
    engine.advance(0.5e-6);
    engine.shift_frequency(32e6);
    const EngineResult run = engine.run(1e-6);
    const double f = band_curve(p, 8).at(p.preset[1]) + 32e6;
    const std::size_t last = run.fb_rise.size() - 1;
    check_near(run.fb_rise[last] - run.fb_rise[last - 1], 32 / f, 1e-18, "divider period after a shift");
}

// THE VERILATED LOGIC

void test_logic()
{
    const Parameters p = parse_text(typical_text());
    const Calibration cal = calibrate(p);

    // Reset values, then the overrides reach the outputs
    LogicController logic;
    logic.start({});
    check(logic.read(reg_band) == 8 && logic.read(reg_lockcfg) == 112 && logic.state() == state_off,
          "logic reset values");
    check(logic.outputs().pd && logic.outputs().preset && !logic.outputs().pump_en, "logic outputs in OFF");
    check_fails([&] { logic.window(); }, "window_low_v", "window flag without thresholds");
    check_fails([&] { logic.window_register(); }, "window_low_v", "WINDOW register without thresholds");

    // The comparators' levels reach WINDOW through two flops, each against its own threshold
    LogicController windowed;
    windowed.use_window(parse_text(typical_text() + "window_low_v = 0.6\nwindow_high_v = 1.1\n"));
    windowed.start({});
    auto levels_at = [&windowed](double vctrl, int edges) {
        for (int k = 0; k < edges; ++k) {
            windowed.sense_vctrl(vctrl);
            windowed.clock_ref(true, 0.0);
            windowed.clock_ref(false, 0.0);
        }
        return windowed.window_register();
    };
    check(levels_at(0.59, 1) == 0 && levels_at(0.59, 1) == 1, "low level after two edges");
    check(levels_at(0.61, 2) == 0 && levels_at(1.11, 2) == 2 && levels_at(1.09, 2) == 0,
          "high level, and neither inside");
    check(!windowed.window(), "no flag outside TRACK");
    LogicController overridden;
    overridden.start({{reg_band, 3}, {reg_trim, 12}, {reg_ctrl, 0x31}});
    overridden.clock_ref(true, 1e-9);
    overridden.clock_ref(false, 6e-9);
    const ControlOutputs out = overridden.outputs();
    check(out.band == 3 && out.trim == 12 && !out.pd && out.fast && overridden.state() == state_bias,
          "overrides reach the outputs, BIAS on the first edge");
    check(overridden.transitions().size() == 1 && overridden.transitions()[0].time == 1e-9,
          "transition recorded at its edge");

    // Start phase: the first fbclk rise after a reference rise lands the given fraction behind it
    for (double offset : {0.125, 0.75}) {
        ControlOutputs held = running(false);
        held.pump_en = false;
        held.preset = true;
        HoldController hold(held);
        EngineStart start;
        start.vctrl = start.vzero = p.preset[1];
        const double f = band_curve(p, 8).at(p.preset[1]);
        const double rise = 0.4e-6 + 5e-9;
        start.osc_cycles = aligned_start(p, f, rise, offset);
        Engine engine(p, hold, Reference(5e-9, 10e-9), start);
        const EngineResult run = engine.run(0.6e-6);
        const auto next = std::lower_bound(run.fb_rise.begin(), run.fb_rise.end(), rise);
        check(next != run.fb_rise.end(), "a feedback edge after the aligned rise");
        if (next != run.fb_rise.end())
            check_near(*next - rise, offset * 10e-9, 1e-15, "aligned start phase " + std::to_string(offset));
    }

    // Lock through the logic, both modes, with the release as in the dry run
    const double release = logic_release(p, cal, DetectorMode::automatic);
    check(release > 3e-6 && release < 3.5e-6, "release after BIAS and the ACQ preset");
    const LockCase dual = run_logic_lock_case(p, cal, 0.01, 2, DetectorMode::automatic, release);
    const LockCase single = run_logic_lock_case(p, cal, -0.01, 6, DetectorMode::single,
                                                logic_release(p, cal, DetectorMode::single));
    check(dual.lock_time > 1e-6 && dual.lock_time < 6e-6 && std::fabs(dual.settled) < 50e-12, "dual lock case");
    check(single.lock_time > 1e-6 && single.lock_time < 6e-6 && std::fabs(single.settled) < 50e-12,
          "single lock case");

    // Cold start: the state times the sequence fixes, and the calibration's own picks
    const StartupResult cold = run_startup(p);
    check_near(cold.time_in(state_bias), 2e-6, 1e-12, "BIAS 200 cycles");
    check_near(cold.time_in(state_band), 15.3e-6, 1e-12, "BAND 1530 cycles");
    check_near(cold.time_in(state_kcal), 168.96e-6, 1e-12, "KCAL 16896 cycles");
    check(cold.time_in(state_acq) >= 5.76e-6 && cold.time_in(state_acq) < 20e-6, "ACQ from 576 cycles to the timeout");
    check_near(cold.locked - cold.enabled, 10e-9 + 2e-6 + 15.3e-6 + 168.96e-6 + cold.time_in(state_acq), 1e-12,
               "time to lock is the sum of the states");
    check(cold.band == cal.band && cold.trim == cal.trim, "cold start picks the model's band and trim");
    check(!cold.record.empty() && cold.record.front().state == state_bias && cold.record.back().state == state_track,
          "start-up record from BIAS to TRACK");
    Parameters unreachable = p;
    for (auto& band : unreachable.band_f)
        for (double& f : band)
            f += 300e6;
    check_fails([&] { run_startup(unreachable); }, "FAIL", "start-up with no band near 3.2 GHz");
}

// REFERENCE CASES
// omega_i/K = 10 with K tau = 1 for one detector (damping 0.5)

SampledLoop normalised(int detectors)
{
    const double fi = 1e6, k = 2 * pi * fi / 10, r = 10e3, ip = 100e-6;
    return {2 * pi * fi, 2 * pi * k / (ip * r), ip, r, 1 / (k * r), detectors};
}

double largest(const std::vector<double>& values, int from = 0)
{
    double peak = 0;
    for (std::size_t n = from; n < values.size(); ++n)
        if (std::fabs(values[n]) > std::fabs(peak))
            peak = values[n];
    return peak;
}

// Exact engine: the error at the start of each pulse, the nearest-edge error in cycles at the end
struct ExactStep {
    std::vector<double> theta;
    double end_cycles;
    bool overload;
};

ExactStep exact_step(int detectors, double step_over_k, double theta0)
{
    const SampledLoop loop = normalised(detectors);
    const double fi = loop.omega_i / (2 * pi), k = fi * 2 * pi / 10;
    const Parameters p = reference_loop(fi, loop.ko / (2 * pi), loop.ip, loop.r, loop.c);
    ControlOutputs out = running(detectors == 2);
    out.band = out.trim = 0;
    HoldController hold(out);
    const double shift = theta0 / (2 * pi);
    EngineStart start;
    start.enabled = true;
    start.stop_on_overload = false;
    start.vctrl = start.vzero = band_curve(p, 0).solve(fi - step_over_k * k / (2 * pi));
    start.osc_cycles = theta0 >= 0 ? 1 - (shift > 0 ? shift : 1e-9) : -shift;
    Engine engine(p, hold, Reference(theta0 >= 0 ? 0.0 : 1 / fi, 1 / fi), start);
    const EngineResult run = engine.run(60 / fi);

    ExactStep result{{}, run.phase.back().error * fi, !std::isnan(run.overload_time)};
    const double offset = std::round(run.phase.front().unwrapped - shift);
    for (const PhaseRecord& r : run.phase)
        result.theta.push_back(r.error > 0 ? 2 * pi * (r.unwrapped - offset) : 2 * pi * fi * r.error);
    return result;
}

void test_reference_cases()
{
    // Sampled loop against the linear second-order loop: peak error of a frequency step
    // of 2 K is 2 K/omega_n times 0.546 (damping 0.5) or 0.456 (0.707)
    for (int detectors : {1, 2}) {
        const std::string mode = detectors == 1 ? "single" : "dual";
        const double linear_peak = detectors == 1 ? 2 * 0.5463 : std::sqrt(2.0) * 0.4559;
        for (double step : {2.0, -2.0}) {
            const SampledLoop loop = normalised(detectors);
            const double k = loop.omega_i / 10;
            const SampledRun run = run_sampled(loop, 0.0, step * k, 60 * detectors);
            check_near(largest(run.error), step / 2 * linear_peak, 0.2 * linear_peak,
                       mode + " sampled peak for step " + std::to_string(step));
            check(std::fabs(largest(run.error, 20 * detectors)) < 0.01, mode + " sampled loop settles");
        }
        for (double theta0 : {6.0, -6.0}) {
            const SampledRun run = run_sampled(normalised(detectors), theta0, 0.0, 60 * detectors);
            const double undershoot = *std::min_element(run.error.begin(), run.error.end(), [theta0](double a, double b) {
                return a * theta0 < b * theta0;
            });
            check(undershoot * theta0 < 0 && std::fabs(undershoot) < std::fabs(theta0) / 2,
                  mode + " sampled undershoot for phase step " + std::to_string(theta0));
        }
    }

    // Settling: cycles until within 5% of the step, dual in about half the cycles
    auto settle_cycles = [](int detectors, double step) {
        const SampledLoop loop = normalised(detectors);
        const SampledRun run = run_sampled(loop, 0.0, step * loop.omega_i / 10, 80 * detectors);
        int last = 0;
        for (std::size_t n = 0; n < run.error.size(); ++n)
            if (std::fabs(run.error[n]) > 0.05 * std::fabs(step))
                last = static_cast<int>(n) + 1;
        return last / static_cast<double>(detectors);
    };
    check(settle_cycles(2, 2.0) < 0.7 * settle_cycles(1, 2.0), "dual settles in fewer cycles");

    // Exact engine: DN pulses have the sampled widths, UP pulses shrink by 1 + a
    const double a = 2 * pi / 10;
    for (int detectors : {1, 2}) {
        const std::string mode = detectors == 1 ? "single" : "dual";
        const SampledLoop loop = normalised(detectors);
        const double sampled = largest(run_sampled(loop, 0.0, -2 * loop.omega_i / 10, 60 * detectors).error);
        const ExactStep down = exact_step(detectors, -2.0, 0.0);
        check_near(largest(down.theta), sampled, 0.1 * std::fabs(sampled), mode + " exact peak, step -2");
        const ExactStep up = exact_step(detectors, 2.0, 0.0);
        check(largest(up.theta) > -sampled && largest(up.theta) < -sampled * (1 + a), mode + " exact peak, step +2");
        check(std::fabs(largest(down.theta, 40)) < 1e-3 && std::fabs(largest(up.theta, 40)) < 1e-3,
              mode + " exact frequency steps settle");
    }

    // Phase steps of +-6 rad end at zero phase, never half a cycle away
    for (int detectors : {1, 2})
        for (double theta0 : {6.0, -6.0}) {
            const ExactStep run = exact_step(detectors, 0.0, theta0);
            check(std::fabs(run.end_cycles) < 1e-3, std::string(detectors == 1 ? "single" : "dual")
                                                          + " exact phase step " + std::to_string(theta0) + " ends at zero");
        }

    // The 37 kHz loop
    const double fi = 37e3, ko = 9e3, ip = 0.309e-3, r = 6.8e3, c = 0.022e-6;
    const SampledLoop dual{2 * pi * fi, 2 * pi * ko, ip, r, c, 2};
    SampledLoop single = dual;
    single.detectors = 1;
    check_near(k_tau(dual), 5.658, 0.001, "(K tau) dual of the 37 kHz loop");
    check_near(k_tau(single), 2.829, 0.001, "K tau single of the 37 kHz loop");
    check_near(sampled_bound_closed_form(dual), 21.18, 0.01, "closed-form dual bound");
    check_near(sampled_bound_closed_form(single), 10.153, 0.001, "reference's equation (10)");
    const double found_dual = sampled_bound_found(dual), found_single = sampled_bound_found(single);
    check(std::fabs(found_dual / 21.18 - 1) < 0.02, "sampled engine finds the dual bound within 2%");
    check(std::fabs(found_single / 10.153 - 1) < 0.02, "sampled engine finds the single bound within 2%");

    const ExactLimit limit = exact_limit(reference_loop(fi, ko, ip, r, c), 2);
    check(std::fabs(limit.ip / 0.605e-3 - 1) < 0.02, "exact engine limit at Ip = 0.605 mA");
    check_near(limit.k_tau, 11.07, 0.2, "exact engine limit at (K tau) dual 11.07");
    check(limit.reason.find("VCO overload") == 0, "exact engine limit reason is VCO overload");
}

// JITTER

std::vector<NoiseSource> sources_from(const std::string& text)
{
    std::istringstream in(text);
    return parse_noise_sources(in, "sources");
}

void test_jitter()
{
    const Parameters p = parse_text(typical_text());
    const Calibration cal = calibrate(p);

    // Output timing passes untouched: flat S gives sqrt(S (f2 - f1)), and a/f^2 gives sqrt(a (1/f1 - 1/f2))
    const auto sources = sources_from("offset_hz,source,kind,value\n"
                                      "1e3,flat,output_timing,1e-32\n1e9,flat,output_timing,1e-32\n"
                                      "1e3,falling,output_timing,1e-22\n1e9,falling,output_timing,1e-34\n");
    const JitterResult result = integrate_jitter(p, cal, sources);
    check(result.by_source.size() == 3 && result.by_source[2].first == "r1", "one figure a source, R1 last");
    const double flat = std::sqrt(1e-32 * (50e6 - 10e3));
    const double falling = std::sqrt(1e-16 * (1 / 10e3 - 1 / 50e6));
    check_near(result.by_source[0].second, flat, 1e-4 * flat, "flat output timing");
    check_near(result.by_source[1].second, falling, 1e-4 * falling, "1/f^2 output timing");
    const double r1 = result.by_source[2].second;
    check(r1 > 1e-15 && r1 < 2e-12, "R1 noise of a sensible size");
    const double a = result.by_source[0].second, b = result.by_source[1].second;
    check_near(result.total, std::sqrt(a * a + b * b + r1 * r1), 1e-9 * result.total, "RSS total");

    // The loop passes feedback timing inside its band and stops it outside; the oscillator the other way
    const auto shaped = sources_from("offset_hz,source,kind,value\n"
                                     "1e3,fb,feedback_timing,1e-32\n1e9,fb,feedback_timing,1e-32\n"
                                     "1e3,osc,oscillator_phase,1e-10\n1e9,osc,oscillator_phase,1e-10\n");
    const JitterResult loop = integrate_jitter(p, cal, shaped);
    const std::size_t low = 0, high = loop.offset.size() - 1;
    const double carrier_squared = std::pow(2 * pi * 3.2e9, 2);
    check_near(loop.spectrum[0][low], 1e-32 * carrier_squared, 0.01 * 1e-32 * carrier_squared, "feedback passes at 10 kHz");
    check(loop.spectrum[0][high] < 0.1 * 1e-32 * carrier_squared, "feedback stopped at 50 MHz");
    check(loop.spectrum[1][low] < 1e-4 * 1e-10 && std::fabs(loop.spectrum[1][high] / 1e-10 - 1) < 0.1,
          "oscillator stopped at 10 kHz and passed at 50 MHz");

    // Locked output at 1 MHz: 1e-26 s^2/Hz of output timing there, L = S (2 pi 3.2 GHz)^2 / 2
    const JitterResult single = integrate_jitter(p, cal, sources_from("offset_hz,source,kind,value\n"
                                                                      "1e3,edge,output_timing,1e-20\n"
                                                                      "1e9,edge,output_timing,1e-32\n"));
    const double locked = 10 * std::log10(1e-26 * carrier_squared / 2);
    check_near(10 * std::log10(output_phase_noise(single, 1e6) / 2), locked, 0.01, "output phase noise at 1 MHz");
    check(std::fabs(output_phase_noise(loop, 10e3) / (1e-32 * carrier_squared) - 1) < 0.02
              && std::fabs(output_phase_noise(loop, 50e6) / 1e-10 - 1) < 0.1,
          "output phase noise read at both ends");
    check_fails([&] { output_phase_noise(single, 60e6); }, "outside the integration", "phase noise beyond 50 MHz");

    // Flat 4e-16 V^2/Hz on vslow with Ks = 270 MHz/V. Without loop gain the phase is Ks^2 S/f^2 and
    // the jitter Ks sqrt(S (1/f1 - 1/f2))/(2 pi N fref), about 2.7 ps. In the loop it must match the
    // oscillator phase it stands for, Ks^2 S = 29.16 Hz^2/Hz over f^2.
    const auto slow = sources_from("offset_hz,source,kind,value\n1e3,slow,slow_voltage,4e-16\n1e9,slow,slow_voltage,4e-16\n");
    const double ks = 270e6;
    Calibration no_gain = cal;
    no_gain.ip = 1e-18;
    const double slow_closed = ks * std::sqrt(4e-16 * (1 / 10e3 - 1 / 50e6)) / (2 * pi * 3.2e9);
    check_near(integrate_jitter(p, no_gain, slow, ks).by_source[0].second, slow_closed, 1e-3 * slow_closed,
               "flat vslow noise without loop gain");
    const JitterResult slow_loop = integrate_jitter(p, cal, slow, ks);
    const JitterResult stand_in = integrate_jitter(p, cal, sources_from("offset_hz,source,kind,value\n"
                                                                         "1e3,osc,oscillator_phase,2.916e-5\n"
                                                                         "1e9,osc,oscillator_phase,2.916e-17\n"));
    check_near(slow_loop.by_source[0].second, stand_in.by_source[0].second, 1e-6 * stand_in.by_source[0].second,
               "vslow noise through the oscillator's transfer");
    check(slow_loop.by_source[0].second < 0.5 * slow_closed, "the loop takes most of the vslow noise at 10 kHz away");
    check_near(integrate_jitter(p, cal, slow, 2 * ks).by_source[0].second, 2 * slow_loop.by_source[0].second,
               1e-9 * slow_loop.by_source[0].second, "vslow jitter in proportion to Ks");
    check_fails([&] { integrate_jitter(p, cal, slow); }, "positive slow gain", "vslow noise without a slow gain");
    check_fails([&] { integrate_jitter(p, cal, slow, -ks); }, "positive slow gain", "vslow noise with a negative gain");
    check_fails([] { sources_from("offset_hz,source,kind,value\n1e3,slow,slow_voltage,nan\n1e9,slow,slow_voltage,4e-16\n"); },
                "value 'nan'", "garbled vslow density");

check_fails([] { sources_from("offset_hz,source,kind,value\n2e4,x,output_timing,1e-30\n1e9,x,output_timing,1e-30\n"); },
                "does not cover", "source starting above 10 kHz");
    check_fails([] { sources_from("offset_hz,source,kind,value\n1e3,x,shot,1e-30\n1e9,x,shot,1e-30\n"); },
                "unknown kind 'shot'", "unknown kind");
    check_fails([] { sources_from("offset_hz,source,kind,value\n1e3,x,output_timing,-1\n"); }, "value '-1'",
                "negative density");
    check_fails([] { sources_from("offset_hz,source,kind\n"); }, "header", "wrong header");
    check_fails([] { sources_from("offset_hz,source,kind,value\n1e3,x,output_timing\n"); }, "4 fields", "short row");
    check_fails([] { sources_from("offset_hz,source,kind,value\n1e3,r1,output_timing,1e-30\n"); }, "'r1'",
                "source named r1");
    check_fails([] { sources_from(""); }, "empty", "empty file");

    // Flat 40 nV/rtHz on the supply at -220 MHz/V. Without loop gain the phase is (Kp d)^2/f^2 and
    // the jitter |Kp| d sqrt(1/f1 - 1/f2)/(2 pi N fref), about 4.38 ps. In the loop it must match
    // vslow noise of the same density through a Ks of the same size, since both pass 1 - H.
    const double density = 40e-9, pushing = -220e6;
    const std::vector<NoiseSource> supply = {white_supply(density)};
    const double supply_closed = 220e6 * density * std::sqrt(1 / 10e3 - 1 / 50e6) / (2 * pi * 3.2e9);
    check_near(integrate_jitter(p, no_gain, supply, 0, pushing).by_source[0].second, supply_closed, 1e-3 * supply_closed,
               "flat supply noise without loop gain");
    const JitterResult supply_loop = integrate_jitter(p, cal, supply, 0, pushing);
    const double supply_rms = supply_loop.by_source[0].second;
    const JitterResult as_slow = integrate_jitter(p, cal, sources_from("offset_hz,source,kind,value\n"
                                                                        "1e3,slow,slow_voltage,1.6e-15\n"
                                                                        "1e9,slow,slow_voltage,1.6e-15\n"), 220e6);
    check_near(supply_rms, as_slow.by_source[0].second, 1e-9 * supply_rms, "supply noise through 1 - H as vslow's");
    check(supply_rms < 0.5 * supply_closed, "the loop takes most of the supply noise at 10 kHz away");
    const double top = supply_loop.offset.back();
    check(std::fabs(supply_loop.spectrum[0].back() / std::pow(220e6 * density / top, 2) - 1) < 0.1,
          "supply noise passes at 50 MHz");

    // Twice the density is twice the rms, the pushing's sign does not count, and a flat table
    // is the white density
    check_near(integrate_jitter(p, cal, {white_supply(2 * density)}, 0, pushing).by_source[0].second, 2 * supply_rms,
               1e-9 * supply_rms, "supply jitter in proportion to its density");
    check_near(integrate_jitter(p, cal, supply, 0, -pushing).by_source[0].second, supply_rms, 1e-12 * supply_rms,
               "supply jitter the same for either sign of the pushing");
    std::istringstream flat_table("offset_hz,density_v_per_rthz\n1e4,4e-8\n1e6,4e-8\n5e7,4e-8\n");
    check_near(integrate_jitter(p, cal, {parse_supply_table(flat_table, "table")}, 0, pushing).by_source[0].second,
               supply_rms, 1e-9 * supply_rms, "flat supply table as the white density");

    // The decades alone add in power to the whole band
    double decades = 0.0;
    const std::vector<double> edges = {1e4, 1e5, 1e6, 1e7, 5e7};
    for (std::size_t k = 0; k + 1 < edges.size(); ++k)
        decades += std::pow(integrate_jitter(p, cal, supply, 0, pushing, edges[k], edges[k + 1]).by_source[0].second, 2);
    check_near(std::sqrt(decades), supply_rms, 1e-3 * supply_rms, "supply decades add to the whole band");

    // 10 mV at 10 MHz moves the oscillator by 2.2 MHz peak, 0.22 rad or 10.94 ps without loop
    // gain, and the loop leaves |1 - H| of it
    const double tone_open = 0.22 / (2 * pi * 3.2e9);
    check_near(supply_tone_peak(p, no_gain, pushing, 0.01, 10e6), tone_open, 1e-6 * tone_open, "supply tone without loop gain");
    const double left = std::abs(1.0 / (1.0 + linear_loop(p, cal, 1).open_loop(10e6)));
    check_near(supply_tone_peak(p, cal, -pushing, 0.01, 10e6), tone_open * left, 1e-9 * tone_open, "supply tone in the loop");
    check_near(supply_tone_peak(p, cal, pushing, 0.02, 10e6), 2 * tone_open * left, 1e-9 * tone_open,
               "supply tone in proportion to its amplitude");

    check_fails([] { white_supply(0); }, "supply density", "zero supply density");
    check_fails([] { white_supply(-4e-8); }, "supply density", "negative supply density");
    check_fails([] { white_supply(std::nan("")); }, "supply density", "supply density not a number");
    check_fails([] { white_supply(40); }, "below 1 mV", "supply density in nV/rtHz");
    check_fails([&] { integrate_jitter(p, cal, supply); }, "nonzero pushing", "supply noise without a pushing");
    check_fails([&] { integrate_jitter(p, cal, supply, 0, HUGE_VAL); }, "nonzero pushing", "infinite pushing");
    check_fails([&] { integrate_jitter(p, cal, supply, 0, 4e9); }, "carrier per volt", "pushing above the carrier per volt");
    check_fails([&] { supply_tone_peak(p, cal, 0, 0.01, 10e6); }, "nonzero pushing", "supply tone without a pushing");
    check_fails([&] { supply_tone_peak(p, cal, pushing, -0.01, 10e6); }, "amplitude", "negative supply tone");
    auto table_of = [](const std::string& text) {
        std::istringstream in(text);
        return parse_supply_table(in, "table");
    };
    check_fails([&] { table_of("offset_hz,density_v_per_rthz\n1e4,4e-8\n1e6,forty\n5e7,4e-8\n"); }, "density 'forty'",
                "garbled supply table");
    check_fails([&] { table_of("offset_hz,density_v_per_rthz\n1e5,4e-8\n5e7,4e-8\n"); }, "does not cover",
                "supply table starting above 10 kHz");
    check_fails([&] { table_of("offset_hz,density_v_per_rthz\n1e4,4e-8\n1e4,4e-8\n5e7,4e-8\n"); }, "rise",
                "supply table offsets not rising");
    check_fails([&] { table_of("offset_hz,density\n1e4,4e-8\n5e7,4e-8\n"); }, "header", "supply table header");
    check_fails([&] { table_of("offset_hz,density_v_per_rthz\n1e4,4e-8,1\n5e7,4e-8\n"); }, "2 fields",
                "supply table row of three");
    check_fails([&] { table_of(""); }, "empty", "empty supply table");
}

// COMMAND LINE

struct Run {
    int status;
    std::string out;
};

Run run(const std::string& arguments)
{
    Run result{-1, ""};
    FILE* pipe = popen((arguments + " 2>/dev/null").c_str(), "r");
    if (!pipe)
        return result;
    char buffer[256];
    while (std::fgets(buffer, sizeof buffer, pipe))
        result.out += buffer;
    const int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return result;
}

double figure(const std::string& out, const std::string& name)
{
    std::istringstream lines(out);
    std::string line;
    while (std::getline(lines, line))
        if (line.rfind(name + " = ", 0) == 0)
            return std::stod(line.substr(name.size() + 3));
    return std::nan("");
}

// A figure's value as printed
std::string printed(const std::string& out, const std::string& name)
{
    std::istringstream lines(out);
    std::string line;
    while (std::getline(lines, line))
        if (line.rfind(name + " = ", 0) == 0)
            return line.substr(name.size() + 3);
    return "";
}

void test_command_line(const std::string& binary, const std::string& cases)
{
    const std::string tool = binary + " ";
    const std::string params = " --params " + cases + "/typical.params";

    const Run linear = run(tool + "linear" + params);
    check(linear.status == 0 && figure(linear.out, "band") == 8 && figure(linear.out, "trim") == 9, "cli linear");
    check(figure(linear.out, "bw_mhz") > 1 && figure(linear.out, "acq_bw_mhz") > figure(linear.out, "bw_mhz"),
          "cli bandwidths");

    // A bench's table for band 5: 3.19 and 3.21 GHz at the low and mid presets, 138.9 MHz/V,
    // so D = 8192 x 20 MHz / 3.2 GHz = 51.2 (trim 9) and 3.2 GHz at 0.774 V
    const Run table_linear = run(tool + "linear" + params + " --tuning " + cases + "/tuning.csv --band 5");
    check(table_linear.status == 0 && figure(table_linear.out, "band") == 5 && figure(table_linear.out, "trim") == 9,
          "cli linear on a bench's table keeps its band");
    check_near(figure(table_linear.out, "kvco_mhz_per_v"), 20.0 / 0.144, 1e-6, "cli Kvco from the table");
    check_near(figure(table_linear.out, "vctrl_lock_v"), 0.774, 1e-6, "cli lock point from the table");

    const std::string table = "/tmp/samdip_model_step_" + std::to_string(getpid()) + ".csv";
    const Run step = run(tool + "step" + params + " --out " + table);
    std::ifstream written(table);
    std::string header;
    std::getline(written, header);
    int rows = 0;
    for (std::string line; std::getline(written, line);)
        ++rows;
    std::remove(table.c_str());
    check(step.status == 0 && header == "time_s,error_s,vctrl_v" && rows > 300, "cli step table");
    check_near(figure(step.out, "start_error_ps"), 1000, 5, "cli step starts 1 ns early");
    const Run given = run(tool + "step" + params + " --out " + table + " --compared 221.7646417e-9");
    std::remove(table.c_str());
    check(given.status == 0, "cli step on a given compared edge");
    check_near(figure(given.out, "start_error_ps"), 1000, 5, "cli step 1 ns early on the given edge");

    // The loop bench's band, trim, curve and varactors
    const std::string matched = "/tmp/samdip_model_matched_" + std::to_string(getpid()) + ".csv";
    const Run settled = run(tool + "step" + params + " --out " + matched + " --band 5 --trim 3 --preset mid --tuning "
                            + cases + "/tuning.csv --cvar 1.5e-12");
    std::remove(matched.c_str());
    check(settled.status == 0 && figure(settled.out, "band") == 5 && figure(settled.out, "trim") == 3, "cli step codes");
    check_near(figure(settled.out, "kvco_mhz_per_v"), 138.889, 0.001, "cli step Kvco from the table");
    check_near(figure(settled.out, "c_vctrl_pf"), 2.2, 1e-9, "cli step C2 with the given varactors");
    check_near(figure(settled.out, "start_vctrl_v"), 0.846, 1e-9, "cli step starts at the mid preset");

    // The same step from a file without the band table and cvar_f, which it does not use
    const std::string bare = "/tmp/samdip_model_bare_" + std::to_string(getpid()) + ".params";
    const std::string no_table = "/tmp/samdip_model_no_table_" + std::to_string(getpid()) + ".params";
    {
        std::ifstream full(cases + "/typical.params");
        std::ofstream out(bare), varactors(no_table);
        for (std::string line; std::getline(full, line);)
            if (line.rfind("band", 0) != 0 && line.rfind("vco_v", 0) != 0) {
                varactors << line << "\n";
                if (line.rfind("cvar_f", 0) != 0)
                    out << line << "\n";
            }
    }
    const std::string matched_options = " --out " + matched + " --band 5 --trim 3 --preset mid --tuning " + cases
                                        + "/tuning.csv --cvar 1.5e-12";
    const Run bare_step = run(tool + "step --params " + bare + matched_options);
    std::remove(matched.c_str());
    check(bare_step.status == 0 && bare_step.out == settled.out, "cli step without the oscillator's part, same figures");
    const Run bare_lock = run("((" + tool + "lock --params " + bare + ") 2>&1)");
    check(bare_lock.status != 0 && bare_lock.out.find("no band table") != std::string::npos,
          "cli lock refuses a file without the band table");
    const Run bare_no_cvar = run("((" + tool + "step --params " + bare + " --out " + matched + " --band 5 --trim 3 --tuning "
                                 + cases + "/tuning.csv) 2>&1)");
    std::remove(matched.c_str());
    check(bare_no_cvar.status != 0 && bare_no_cvar.out.find("--cvar") != std::string::npos,
          "cli step without the oscillator's part needs --cvar");
    const Run bare_linear = run("((" + tool + "linear --params " + bare + " --tuning " + cases + "/tuning.csv --band 5) 2>&1)");
    check(bare_linear.status != 0 && bare_linear.out.find("cvar_f") != std::string::npos,
          "cli linear on a bench's table still needs cvar_f");
    std::remove(bare.c_str());

    // cvar_f without the band table, as the model bench writes it: the commands on a bench's
    // table print what they print on the whole file, and those that need the table refuse
    const std::string table_options = " --tuning " + cases + "/tuning.csv --band 5";
    const Run no_table_linear = run(tool + "linear --params " + no_table + table_options);
    check(no_table_linear.status == 0 && no_table_linear.out == table_linear.out,
          "cli linear without the band table, same figures");
    const std::string spectra = "/tmp/samdip_model_no_table_" + std::to_string(getpid()) + ".csv";
    const Run table_jitter = run(tool + "jitter" + params + table_options + " --sources " + cases + "/sources.csv --out "
                                 + spectra);
    const Run no_table_jitter = run(tool + "jitter --params " + no_table + table_options + " --sources " + cases
                                    + "/sources.csv --out " + spectra);
    std::remove(spectra.c_str());
    check(table_jitter.status == 0 && no_table_jitter.out == table_jitter.out,
          "cli jitter without the band table, same figures");
    const Run table_lock = run(tool + "lock" + params + table_options);
    const Run no_table_lock = run(tool + "lock --params " + no_table + table_options);
    check(table_lock.status == 0 && figure(table_lock.out, "lock_cases") == 32 && no_table_lock.out == table_lock.out,
          "cli lock without the band table, same figures");
    for (const std::string command : {"linear", "lock", "startup"}) {
        const Run refused = run("((" + tool + command + " --params " + no_table + ") 2>&1)");
        check(refused.status == 2 && refused.out.find("band table") != std::string::npos,
              "cli " + command + " without the band table or a bench's table refuses");
    }
    std::remove(no_table.c_str());

    const std::string spectrum = "/tmp/samdip_model_jitter_" + std::to_string(getpid()) + ".csv";
    const Run jitter = run(tool + "jitter" + params + " --sources " + cases + "/sources.csv --out " + spectrum);
    std::remove(spectrum.c_str());
    check(jitter.status == 0 && figure(jitter.out, "jitter_ps") > 0 && figure(jitter.out, "jitter_r1_ps") > 0
              && figure(jitter.out, "pn_1mhz_dbc") < 0
              && jitter.out.find("note: jitter is an estimate") != std::string::npos,
          "cli jitter with its note");

    // The bench's slow gain, or the parameter file's, scales the vslow source
    const std::string slow_sources = " --sources " + cases + "/sources_slow.csv --out " + spectrum;
    const Run slow = run(tool + "jitter" + params + slow_sources + " --slow-gain 2.761e8");
    const Run slow_double = run(tool + "jitter" + params + slow_sources + " --slow-gain 5.522e8");
    const std::string tt = " --params " + cases + "/tt.params";
    const Run slow_file = run(tool + "jitter" + tt + slow_sources);
    const Run slow_given = run(tool + "jitter" + tt + slow_sources + " --slow-gain 2.761e8");
    std::remove(spectrum.c_str());
    check(slow.status == 0 && figure(slow.out, "jitter_slow_ps") > 0.1 && figure(slow.out, "jitter_slow_ps") < 1,
          "cli jitter with a flat vslow density");
    check_near(figure(slow_double.out, "jitter_slow_ps"), 2 * figure(slow.out, "jitter_slow_ps"),
               1e-6 * figure(slow.out, "jitter_slow_ps"), "cli vslow jitter in proportion to --slow-gain");
    check(slow_file.status == 0 && slow_given.out == slow_file.out, "cli slow gain from the parameter file");

    // The supply's figures come after the others, which stay as they are without it
    const std::string sources = " --sources " + cases + "/sources.csv --out " + spectrum;
    const Run quiet = run(tool + "jitter" + tt + sources);
    const Run supplied = run(tool + "jitter" + tt + sources + " --supply-density 4e-8 --pushing -2.2e8");
    const Run doubled = run(tool + "jitter" + tt + sources + " --supply-density 8e-8 --pushing -2.2e8");
    const Run rising = run(tool + "jitter" + tt + sources + " --supply-density 4e-8 --pushing 2.2e8");
    const Run toned = run(tool + "jitter" + tt + sources + " --tone-amplitude 0.01 --tone-offset 1e7 --pushing -2.2e8");
    const Run tabled = run(tool + "jitter" + tt + sources + " --supply-table " + cases + "/supply_flat.csv --pushing -2.2e8");
    std::ifstream supply_spectrum(spectrum);
    std::string supply_header;
    std::getline(supply_spectrum, supply_header);
    std::remove(spectrum.c_str());
    const std::string figures = quiet.out.substr(0, quiet.out.find("note:"));
    check(quiet.status == 0 && supplied.status == 0 && !figures.empty() && supplied.out.rfind(figures, 0) == 0
              && quiet.out.find("supply") == std::string::npos,
          "cli jitter with a supply keeps the other figures");
    const double supply_ps = figure(supplied.out, "supply_jitter_ps");
    check(supply_ps > 0.1 && supply_ps < 2, "cli supply jitter of a sensible size");
    check_near(figure(supplied.out, "supply_total_jitter_ps"), std::hypot(figure(quiet.out, "jitter_ps"), supply_ps),
               1e-6 * supply_ps, "cli supply total in power");
    double decade_power = 0.0;
    for (const std::string decade : {"10k", "100k", "1m", "10m"})
        decade_power += std::pow(figure(supplied.out, "supply_jitter_" + decade + "_ps"), 2);
    check_near(std::sqrt(decade_power), supply_ps, 1e-3 * supply_ps, "cli supply decades");
    check_near(figure(doubled.out, "supply_jitter_ps"), 2 * supply_ps, 1e-6 * supply_ps, "cli supply jitter doubles with density");
    check(rising.status == 0 && printed(rising.out, "supply_jitter_ps") == printed(supplied.out, "supply_jitter_ps"),
          "cli supply jitter the same for either sign of the pushing");
    check(tabled.status == 0 && std::fabs(figure(tabled.out, "supply_jitter_ps") / supply_ps - 1) < 1e-6,
          "cli flat supply table as the white density");
    check(toned.status == 0 && figure(toned.out, "supply_tone_ps_peak") > 10 && figure(toned.out, "supply_tone_ps_peak") < 13
              && printed(toned.out, "supply_jitter_ps").empty(),
          "cli supply tone alone");
    check(supply_header.find(",supply,") != std::string::npos, "cli supply column in the spectrum");
    const Run alone = run(tool + "jitter" + tt + " --supply-density 4e-8 --pushing -2.2e8");
    check(alone.status == 0 && printed(alone.out, "supply_jitter_ps") == printed(supplied.out, "supply_jitter_ps")
              && printed(alone.out, "supply_jitter_1m_ps") == printed(supplied.out, "supply_jitter_1m_ps")
              && printed(alone.out, "jitter_ps").empty() && printed(alone.out, "supply_total_jitter_ps").empty(),
          "cli supply figures alone without --sources");

    const Run lock = run(tool + "lock" + params);
    check(lock.status == 0 && figure(lock.out, "lock_cases") == 32
              && figure(lock.out, "lock_time_us") < 5
              && figure(lock.out, "lock_time_us") < 1.05 * figure(lock.out, "lock_time_single_us"),
          "cli lock through the logic");
    check(figure(lock.out, "ref_duty_pct") == 50, "cli lock at 50% duty by default");
    const Run half = run(tool + "lock" + params + " --duty 50");
    check(half.status == 0 && half.out == lock.out, "cli lock --duty 50 prints the default figures");
    const Run forty = run(tool + "lock" + params + " --duty 40");
    check(forty.status == 0 && figure(forty.out, "ref_duty_pct") == 40 && figure(forty.out, "lock_cases") == 32
              && figure(forty.out, "lock_time_us") != figure(lock.out, "lock_time_us"),
          "cli lock through the logic at 40% duty");

    // A sweep of one duty prints the lock command's figure, and the CSV of two holds
    // its worst and both lines of the lock command
    const Run one_duty = run(tool + "lock-duty" + params + " --from 50 --to 50 --step 0.5");
    check(one_duty.status == 0 && !printed(lock.out, "lock_time_us").empty()
              && printed(one_duty.out, "lock_time_duty_us") == printed(lock.out, "lock_time_us")
              && figure(one_duty.out, "lock_time_duty_worst_pct") == 50 && figure(one_duty.out, "duty_points") == 1,
          "cli lock-duty at 50% alone gives the lock time of lock");

    const std::string swept = "/tmp/samdip_model_duty_" + std::to_string(getpid()) + ".csv";
    const Run two_duties = run(tool + "lock-duty" + params + " --from 49.5 --to 50 --step 0.5 --out " + swept);
    std::ifstream duty_table(swept);
    std::string duty_header;
    std::getline(duty_table, duty_header);
    std::vector<std::vector<double>> duty_rows;
    for (std::string line; std::getline(duty_table, line);) {
        std::vector<double> row;
        std::istringstream cells(line);
        for (std::string cell; std::getline(cells, cell, ',');)
            row.push_back(std::stod(cell));
        duty_rows.push_back(row);
    }
    std::remove(swept.c_str());
    const bool two_rows = duty_rows.size() == 2 && duty_rows[0].size() == 3 && duty_rows[1].size() == 3;
    check(two_duties.status == 0 && duty_header == "duty_pct,lock_time_us,lock_time_single_us" && two_rows
              && figure(two_duties.out, "duty_points") == 2,
          "cli lock-duty table of two duties");
    if (two_rows) {
        check(duty_rows[0][0] == 49.5 && duty_rows[1][0] == 50, "cli lock-duty rows in duty order");
        check_near(duty_rows[1][1], figure(lock.out, "lock_time_us"), 1e-6, "cli lock-duty row at 50% as lock");
        check_near(duty_rows[1][2], figure(lock.out, "lock_time_single_us"), 1e-6, "cli lock-duty single at 50% as lock");
        const int worse = duty_rows[1][1] > duty_rows[0][1] ? 1 : 0;
        check_near(figure(two_duties.out, "lock_time_duty_us"), duty_rows[worse][1], 1e-6, "cli lock-duty worst of its rows");
        check(figure(two_duties.out, "lock_time_duty_worst_pct") == duty_rows[worse][0], "cli lock-duty duty of the worst row");
        check_near(figure(two_duties.out, "lock_time_duty_single_us"), std::max(duty_rows[0][2], duty_rows[1][2]), 1e-6,
                   "cli lock-duty worst single-edge row");
    }
    const Run uneven = run("((" + tool + "lock-duty" + params + " --step 0.3) 2>&1)");
    check(uneven.status == 2 && uneven.out.find("whole steps") != std::string::npos,
          "cli lock-duty names a step that does not divide the span");

    const std::string record = "/tmp/samdip_model_startup_" + std::to_string(getpid()) + ".csv";
    const Run startup = run(tool + "startup" + params + " --out " + record);
    std::ifstream started(record);
    std::string first;
    std::getline(started, first);
    int track_rows = 0;
    for (std::string line; std::getline(started, line);)
        track_rows += line.find(",TRACK,") != std::string::npos;
    std::remove(record.c_str());
    check(startup.status == 0 && first == "time_s,state,vctrl_v,error_s" && track_rows > 100, "cli startup record");
    check(figure(startup.out, "band") == 8 && figure(startup.out, "trim") == 9
              && figure(startup.out, "time_to_locked_us") > 190 && figure(startup.out, "time_to_locked_us") < 205,
          "cli startup figures");

    // Drift after calibration: a pure 20 MHz offset moves vslow by 20 MHz over Ks, and a pair
    // beyond the slow path's reach rests at the upper rail one way and the lower the other
    const std::string cold = " --params " + cases + "/drift_cold.params";
    const Run offset = run(tool + "drift" + cold + " --params-end " + cases + "/drift_cold_offset.params");
    check(offset.status == 0 && figure(offset.out, "a_to_b_slow_rail") == 0, "cli drift on an offset pair");
    check_near(figure(offset.out, "a_to_b_vslow_v") - figure(offset.out, "a_vslow_v"), 20e6 / 150e6, 1e-8,
               "cli drift moves vslow by the offset over Ks");
    check_near(figure(offset.out, "a_to_b_vctrl_v"), 0.846, 1e-9, "cli drift keeps vctrl at the mid preset");
    const Run beyond = run(tool + "drift" + cold + " --params-end " + cases + "/drift_hot_beyond.params");
    check(beyond.status == 0 && figure(beyond.out, "a_to_b_slow_rail") == 1 && figure(beyond.out, "b_to_a_slow_rail") == -1
              && figure(beyond.out, "a_to_b_vslow_v") == 1.5 && figure(beyond.out, "drift_rails") == 2
              && figure(beyond.out, "a_to_b_in_range") == 0,
          "cli drift reports the rails");
    const Run held = run(tool + "drift" + cold + " --params-end " + cases + "/drift_hot_held.params");
    const Run hot_linear = run(tool + "linear --params " + cases + "/drift_hot_held.params");
    check(held.status == 0 && figure(held.out, "drift_rails") == 0 && figure(held.out, "b_band") == figure(hot_linear.out, "band")
              && printed(held.out, "b_vslow_v") != "",
          "cli drift calibrates at the other end as linear does there");
    check(figure(held.out, "drift_bw_mhz_min") == std::min(figure(held.out, "a_to_b_bw_mhz"), figure(held.out, "b_to_a_bw_mhz"))
              && figure(held.out, "drift_bw_mhz_max")
                     == std::max(figure(held.out, "a_to_b_bw_mhz"), figure(held.out, "b_to_a_bw_mhz"))
              && figure(held.out, "drift_bw_mhz_min") < figure(held.out, "drift_bw_mhz_max"),
          "cli drift bandwidth range over both directions");
    const Run cold_linear = run(tool + "linear" + cold);
    const std::string pair = cold + " --params-end " + cases + "/drift_hot_held.params";
    check(cold_linear.status == 0 && run(tool + "linear" + pair + " --drift 0").out == cold_linear.out
              && run(tool + "linear" + pair + " --drift 1").out == hot_linear.out,
          "cli linear at drift states 0 and 1 prints each end's figures");
    const Run half_way = run(tool + "linear" + pair + " --drift 0.5");
    check(half_way.status == 0 && figure(half_way.out, "ip_ua") != figure(cold_linear.out, "ip_ua"),
          "cli linear half way");

    const std::vector<std::pair<std::string, std::string>> failures = {
        {"linear --params " + cases + "/garbled.params", "garbled parameters"},
        {"linear --params " + cases + "/no_such.params", "missing parameters"},
        {"linear", "missing --params"},
        {"linear" + params + " --bogus 1", "unknown option"},
        {"step" + params, "step without --out"},
        {"step" + params + " --out /tmp/x.csv --preset middle", "bad preset"},
        {"step" + params + " --out /tmp/x.csv --step-at 4e-6", "step after the end"},
        {"step" + params + " --out /tmp/x.csv --tuning " + cases + "/no_such.csv", "missing tuning table"},
        {"step" + params + " --out /tmp/x.csv --tuning " + cases + "/tuning_garbled.csv", "garbled tuning table"},
        {"step" + params + " --out /tmp/x.csv --band 16", "band out of range"},
        {"linear" + params + " --tuning " + cases + "/tuning.csv", "table without its band"},
        {"lock" + params + " --band 5", "band without its table"},
        {"lock" + params + " --duty 29.9", "duty below 30%"},
        {"lock" + params + " --duty 75", "duty above 70%"},
        {"lock" + params + " --duty 0.5", "duty as a fraction"},
        {"lock" + params + " --duty half", "duty not a number"},
        {"linear" + params + " --tuning " + cases + "/tuning_garbled.csv --band 5", "garbled table"},
        {"step" + params + " --out /tmp/x.csv --trim 2.5", "trim not whole"},
        {"step" + params + " --out /tmp/x.csv --compared -2e-7", "compared edge not after the start"},
        {"step" + params + " --out /tmp/x.csv --compared 2e-6", "compared edge after single mode"},
        {"step" + params + " --out /tmp/x.csv --compared abc", "garbled compared edge"},
        {"step" + params + " --out /tmp/x.csv --cvar -1e-12", "negative varactors"},
        {"jitter" + params + " --sources " + cases + "/typical.params --out /tmp/x.csv", "parameters as sources"},
        {"jitter" + params + " --sources " + cases + "/sources_slow.csv --out /tmp/x.csv", "vslow source without a slow gain"},
        {"jitter" + params + " --sources " + cases + "/sources_slow.csv --out /tmp/x.csv --slow-gain -2.7e8",
         "negative slow gain"},
        {"jitter" + params + " --sources " + cases + "/sources_slow.csv --out /tmp/x.csv --slow-gain fast",
         "slow gain not a number"},
        {"jitter" + params + " --sources " + cases + "/sources.csv --out /tmp/x.csv --supply-density 4e-8", "supply without pushing"},
        {"jitter" + params + " --sources " + cases + "/sources.csv --out /tmp/x.csv --pushing -2.2e8", "pushing without supply"},
        {"jitter" + params + " --sources " + cases + "/sources.csv --out /tmp/x.csv --supply-density 0 --pushing -2.2e8",
         "zero supply density"},
        {"jitter" + params + " --sources " + cases + "/sources.csv --out /tmp/x.csv --supply-density 40nV --pushing -2.2e8",
         "supply density with a unit"},
        {"jitter" + params + " --sources " + cases + "/sources.csv --out /tmp/x.csv --supply-density 4e-8 --pushing 0",
         "zero pushing"},
        {"jitter" + params + " --sources " + cases + "/sources.csv --out /tmp/x.csv --supply-density 4e-8 --pushing fast",
         "pushing not a number"},
        {"jitter" + params + " --sources " + cases + "/sources.csv --out /tmp/x.csv --supply-density 4e-8 --supply-table "
             + cases + "/supply_flat.csv --pushing -2.2e8",
         "supply density and table"},
        {"jitter" + params + " --sources " + cases + "/sources.csv --out /tmp/x.csv --supply-table " + cases
             + "/supply_garbled.csv --pushing -2.2e8",
         "garbled supply table"},
        {"jitter" + params + " --sources " + cases + "/sources.csv --out /tmp/x.csv --supply-table " + cases
             + "/supply_short.csv --pushing -2.2e8",
         "supply table short of 10 kHz"},
        {"jitter" + params + " --sources " + cases + "/sources.csv --out /tmp/x.csv --tone-amplitude 0.01 --pushing -2.2e8",
         "supply tone without its offset"},
        {"jitter" + params + " --out /tmp/x.csv", "jitter without sources or supply"},
        {"jitter" + params + " --supply-density 4e-8 --pushing -2.2e8 --out /tmp/x.csv", "supply alone with a spectrum"},
        {"lock-duty" + params + " --from 60 --to 40", "duty sweep downwards"},
        {"lock-duty" + params + " --step 0", "zero duty step"},
        {"lock-duty" + params + " --step -0.5", "negative duty step"},
        {"lock-duty" + params + " --from 25", "duty sweep below 30%"},
        {"lock-duty" + params + " --to 75", "duty sweep above 70%"},
        {"lock-duty" + params + " --step 0.3", "duty step not dividing the span"},
        {"lock-duty" + params + " --from forty", "duty sweep start not a number"},
        {"lock-duty" + params + " --duty 50", "lock-duty with --duty"},
        {"lock-duty --params " + cases + "/garbled.params", "duty sweep on garbled parameters"},
        {"lock-duty" + params + " --out /no/such/folder/x.csv", "duty table unwritable"},
        {"transmogrify" + params, "unknown subcommand"},
        {"drift --params " + cases + "/drift_cold.params", "drift without the other end"},
        {"drift --params " + cases + "/drift_cold.params --params-end " + cases + "/no_such.params", "drift to a missing file"},
        {"drift --params " + cases + "/drift_cold.params --params-end " + cases + "/garbled.params", "drift to a garbled file"},
        {"drift --params " + cases + "/typical.params --params-end " + cases + "/drift_cold.params",
         "drift between a file with the slow path and one without"},
        {"linear --params " + cases + "/drift_cold.params --params-end " + cases + "/drift_hot_held.params",
         "other end without a drift state"},
        {"linear --params " + cases + "/drift_cold.params --params-end " + cases + "/drift_hot_held.params --drift 1.2",
         "drift state beyond 1"},
        {"linear --params " + cases + "/drift_cold.params --params-end " + cases + "/drift_hot_held.params --drift 0.5"
             + " --tuning " + cases + "/tuning.csv --band 5",
         "drift with a bench's tuning table"},
        {"startup --params " + cases + "/garbled.params", "startup on garbled parameters"},
        {"startup" + params + " --out /no/such/folder/x.csv", "startup record unwritable"},
    };
    for (const auto& [arguments, what] : failures) {
        const Run failure = run(tool + arguments);
        check(failure.status == 2 && failure.out.empty(), "cli " + what + " exits 2 silently");
    }
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::cout << "usage: test-model SAMDIP_MODEL CASES_DIR\n0 passed, 1 failed\n";
        return 1;
    }
    cases_dir = argv[2];

    const std::vector<std::pair<std::string, std::function<void()>>> groups = {
        {"parameters", test_parameters},
        {"calibration", test_calibration},
        {"measured tuning", test_measured_tuning},
        {"linear", test_linear},
        {"reference clock", test_reference},
        {"reference stop", test_reference_stop},
        {"feedback stop", test_stop_feedback},
        {"pump enable reset", test_pump_enable_reset},
        {"oscillator", test_engine_oscillator},
        {"lock", test_engine_lock},
        {"pump gain width", test_pump_gain_width},
        {"false lock", test_false_lock},
        {"lock time", test_lock_time},
        {"reference duty", test_reference_duty},
        {"duty sweep", test_duty_sweep},

        {"sequencer switch", test_sequencer_switch},
        {"reference cases", test_reference_cases},
        {"jitter", test_jitter},
        {"engine steps", test_engine_steps},
        {"logic", test_logic},
        {"slow parameters", test_slow_parameters},
        {"drift pair", test_drift_pair},
        {"slow lock point", test_slow_lock_point},
        {"slow engine", test_slow_engine},
        {"drift ramp", test_drift_ramp},
    };

    // An escaped exception ends its group as one failure
    for (const auto& [name, group] : groups) {
        try {
            group();
        } catch (const std::exception& error) {
            check(false, name + " stopped: " + error.what());
        }
    }
    test_command_line(argv[1], argv[2]);

    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
