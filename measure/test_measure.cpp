#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <fstream>
#include <functional>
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

void check_fails(const std::function<void()>& action, const std::string& what)
{
    bool thrown = false;
    try {
        action();
    } catch (const MeasureError&) {
        thrown = true;
    }
    check(thrown, what + " fails");
}

// SIGNAL SYNTHESIS

constexpr double pi = 3.14159265358979323846;

// Uneven steps of 0.6 to 1.4 times the nominal, like a simulator's own time points
std::vector<double> uneven_grid(double end, double step)
{
    std::vector<double> grid{0.0};
    std::uint32_t state = 12345;
    while (grid.back() < end) {
        state = state * 1664525u + 1013904223u;
        const double u = (state >> 8) / 16777216.0;
        grid.push_back(grid.back() + step * (0.6 + 0.8 * u));
    }
    return grid;
}

Waveform sine(const std::vector<double>& grid, double frequency, double amplitude, double offset, double phase = 0.0)
{
    Waveform wave{grid, {}};
    for (double t : grid)
        wave.value.push_back(offset + amplitude * std::sin(2 * pi * frequency * t + phase));
    return wave;
}

// Trapezoid from 0 to 1, each edge centred on its listed time
Waveform trapezoid(const std::vector<double>& grid, const std::vector<double>& rise, const std::vector<double>& fall,
                   double edge)
{
    auto ramp = [edge](double x) { return std::clamp(x / edge + 0.5, 0.0, 1.0); };
    Waveform wave{grid, {}};
    for (double t : grid) {
        double v = 0.0;
        for (double c : rise)
            v += ramp(t - c);
        for (double c : fall)
            v -= ramp(t - c);
        wave.value.push_back(v);
    }
    return wave;
}

std::vector<double> train(double first, double period, int count, double shift = 0.0)
{
    std::vector<double> times;
    for (int k = 0; k < count; ++k)
        times.push_back(first + k * period + shift);
    return times;
}

Edges clock_edges(double first, double period, double high, int count)
{
    return {train(first, period, count), train(first + high, period, count)};
}

// WRDATA

void test_wrdata()
{
    std::istringstream good(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4.5\n\n 2e-9 -1 0\n");
    const Record record = parse_wrdata(good, "good");
    check(record.names.size() == 3 && record.time().size() == 3, "wrdata reads header and three lines");
    check_near(record.column("v(b)")[1], 4.5, 0, "wrdata column by name");

    const auto parse = [](const std::string& text) {
        std::istringstream in(text);
        parse_wrdata(in, "case");
    };
    check_fails([] { read_wrdata("tests/cases/measure/no_such_file.wrdata"); }, "missing file");
    check_fails([&] { record.column("v(c)"); }, "missing column");
    check_fails([&] { parse(" time v(a)\n 0 1\n 1e-9 1.2.3\n"); }, "non-numeric token");
    check_fails([&] { parse(" time v(a)\n 0 1\n 1e-9 nan\n"); }, "nan token");
    check_fails([&] { parse(" time v(a)\n 0 1\n 1e-9 1e400\n"); }, "overflowing token");
    std::istringstream tiny(" time v(a)\n 0 1\n 1e-9 1.3e-308\n 2e-9 -4.9e-324\n");
    const Record decayed = parse_wrdata(tiny, "tiny");
    check_near(decayed.column("v(a)")[1], 0, 1e-300, "subnormal value read as itself");
    check_near(decayed.column("v(a)")[2], 0, 1e-300, "negative subnormal value read as itself");
    check_fails([&] { parse(" time v(a) v(b)\n 0 1 2\n 1e-9 3\n"); }, "short line");
    check_fails([&] { parse(" time v(a)\n 0 1\n 1e-9 3 4\n"); }, "long line");
    check_fails([&] { parse(" time v(a)\n 2e-9 1\n 1e-9 3\n"); }, "time running backwards");
    check_fails([&] { parse(" time v(a) time v(a)\n 0 1 0 1\n 1e-9 1 1e-9 1\n"); }, "duplicate column");
    check_fails([&] { parse(" time v(a)\n"); }, "header without data");
    check_fails([&] { parse(""); }, "empty file");
}

// EDGES

void test_edges()
{
    // Exact crossing on a ramp
    const Waveform ramp{{0, 1e-9, 2e-9, 3e-9}, {0, 0, 1.8, 1.8}};
    const Edges up = crossings(ramp, 0.45, Window{});
    check(up.rise.size() == 1 && up.fall.empty(), "ramp gives one rising edge");
    check_near(up.rise.at(0), 1.25e-9, 1e-21, "ramp crossing interpolated");

    // Differential sign
    const std::vector<double> grid = uneven_grid(20e-9, 10e-12);
    const Waveform plus = trapezoid(grid, train(2e-9, 10e-9, 2), train(7e-9, 10e-9, 2), 50e-12);
    Record record{"synthetic", {"time", "p", "n"}, {grid, plus.value, {}}};
    for (double v : plus.value)
        record.columns[2].push_back(1.0 - v);
    const Edges forward = find_edges(waveform(record, "p", "n"), std::nullopt, Window{});
    const Edges reverse = find_edges(waveform(record, "n", "p"), std::nullopt, Window{});
    check_near(forward.rise.at(0), 2e-9, 1e-15, "differential rises on p rising");
    check_near(reverse.rise.at(0), 7e-9, 1e-15, "swapped differential rises on p falling");

    check_fails([&] { find_edges(waveform(record, "p", "p"), std::nullopt, Window{}); }, "flat signal");
    check_fails([&] { find_edges(plus, std::nullopt, {30e-9, 40e-9}); }, "window after the record");
    check_fails([&] { find_edges(plus, 0.5, {5e-9, 4e-9}); }, "reversed window");
}

// FREQUENCY, DUTY, DELAY, PULSE

void test_clock_timing()
{
    // 3.2 GHz sine, 50 points a cycle
    const Waveform carrier = sine(uneven_grid(10e-9, 1.0 / 3.2e9 / 50), 3.2e9, 0.4, 0.9, 0.7);
    check_near(frequency(find_edges(carrier, std::nullopt, Window{})) / 3.2e9, 1.0, 1e-4, "3.2 GHz sine frequency");

    // Window picks one half of a 100 / 200 MHz record
    const std::vector<double> grid = uneven_grid(200e-9, 10e-12);
    std::vector<double> rise = train(5e-9, 10e-9, 10), fall = train(10e-9, 10e-9, 10);
    for (double t : train(105e-9, 5e-9, 19))
        rise.push_back(t);
    for (double t : train(107.5e-9, 5e-9, 19))
        fall.push_back(t);
    const Waveform chirp = trapezoid(grid, rise, fall, 50e-12);
    check_near(frequency(find_edges(chirp, std::nullopt, {0, 100e-9})), 100e6, 10, "window on the 100 MHz half");
    check_near(frequency(find_edges(chirp, std::nullopt, {100e-9, 200e-9})), 200e6, 20, "window on the 200 MHz half");

    // 30% duty and its complement
    const Waveform square = trapezoid(grid, train(5e-9, 10e-9, 19), train(8e-9, 10e-9, 19), 50e-12);
    const Edges square_edges = find_edges(square, std::nullopt, Window{});
    check_near(100 * duty_cycle(square_edges), 30.0, 0.01, "30% duty square");
    check_near(100 * duty_cycle({square_edges.fall, square_edges.rise}), 70.0, 0.01, "inverted square gives 70%");
    check_fails([] { duty_cycle(clock_edges(1e-9, 10e-9, 3e-9, 1)); }, "duty from one edge pair");

    // Delay of rising and falling edges
    const Edges start = clock_edges(5e-9, 10e-9, 5e-9, 10);
    const Edges stop{train(5e-9, 10e-9, 10, 150e-12), train(10e-9, 10e-9, 10, 250e-12)};
    check_near(mean_delay(start.rise, stop.rise), 150e-12, 1e-16, "rising delay 150 ps");
    check_near(mean_delay(start.fall, stop.fall), 250e-12, 1e-16, "falling delay 250 ps");
    check_fails([&] { mean_delay(stop.rise, {}); }, "delay without stop edges");

    // Pulse widths, widest first and last
    const Spread last = pulse_widths({{1e-9, 11e-9, 21e-9}, {1.2e-9, 11.25e-9, 21.3e-9}});
    const Spread first = pulse_widths({{1e-9, 11e-9, 21e-9}, {1.3e-9, 11.25e-9, 21.2e-9}});
    check_near(last.mean, 250e-12, 1e-16, "mean pulse width");
    check_near(last.worst, 300e-12, 1e-16, "widest pulse last");
    check_near(first.worst, 300e-12, 1e-16, "widest pulse first");
    check_fails([] { pulse_widths({{5e-9}, {}}); }, "pulse without a falling edge");
}

// QUADRATURE

Edges shifted(const Edges& edges, double rise_shift, double fall_shift)
{
    Edges moved = edges;
    for (double& t : moved.rise)
        t += rise_shift;
    for (double& t : moved.fall)
        t += fall_shift;
    return moved;
}

void test_quadrature()
{
    const double period = 625e-12, quarter = period / 4;
    const Edges i = clock_edges(50e-12, period, period / 2, 16);

    for (double skew : {3e-12, -3e-12}) {
        const std::string label = skew > 0 ? "Q 3 ps late" : "Q 3 ps early";
        const Quadrature q = quadrature(i, shifted(i, quarter + skew, quarter + skew));
        check_near(q.rise_error, skew, 1e-16, label + ", rising error");
        check_near(q.fall_error, skew, 1e-16, label + ", falling error");
        check_near(q.worst_error, 3e-12, 1e-16, label + ", worst");
        check_near(q.period, period, 1e-18, label + ", period");
    }

    // Worst from either edge, either sign
    const Quadrature rise_worst = quadrature(i, shifted(i, quarter + 4e-12, quarter + 1e-12));
    const Quadrature fall_worst = quadrature(i, shifted(i, quarter + 1e-12, quarter - 4e-12));
    check_near(rise_worst.worst_error, 4e-12, 1e-16, "worst from the rising pairs");
    check_near(rise_worst.fall_error, 1e-12, 1e-16, "falling error kept apart");
    check_near(fall_worst.worst_error, 4e-12, 1e-16, "worst from the falling pairs");
    check_near(fall_worst.fall_error, -4e-12, 1e-16, "negative falling error");
    check_near(100 * fall_worst.duty_q, 100 * (period / 2 - 5e-12) / period, 1e-9, "Q duty from its own edges");

    const Quadrature swapped = quadrature(shifted(i, quarter, quarter), i);
    check_near(swapped.rise_error, period / 2, 1e-16, "Q leading I reads as half a period");

    // Single-pair worst above the mean
    Edges wobble = shifted(i, quarter, quarter);
    wobble.rise[7] += 6e-12;
    check_near(quadrature(i, wobble).worst_error, 6e-12, 1e-16, "one late Q edge sets the worst");

    check_fails([&] { quadrature(i, Edges{}); }, "quadrature without Q edges");
    check_fails([&] { quadrature(Edges{{1e-9}, {1.3e-9}}, i); }, "quadrature from one I edge");
}

// PHASE AND LOCK

const double ref_period = 10e-9;

std::vector<double> fb_from_errors(const std::vector<double>& ref, const std::function<double(double)>& error)
{
    std::vector<double> fb;
    for (double t : ref)
        fb.push_back(t + error(t));
    return fb;
}

void test_phase()
{
    const std::vector<double> ref = train(5e-9, ref_period, 20);
    for (double offset : {20e-12, -20e-12}) {
        const std::vector<PhaseSample> samples = phase_errors(ref, train(5e-9, ref_period, 20, offset));
        bool all = samples.size() == ref.size();
        for (const PhaseSample& s : samples)
            all = all && std::fabs(s.error - offset) < 1e-15;
        check(all, offset > 0 ? "fb 20 ps late reads +20 ps" : "fb 20 ps early reads -20 ps");
    }
    check_fails([&] { phase_errors(ref, {}); }, "phase without feedback edges");
}

void test_lock()
{
    // 1 ns start error settling with 0.3 us, 20 ps static, then a 0.2% period step at 2.0 us
    const std::vector<double> ref = train(5e-9, ref_period, 350);
    const auto settling = [](double t) {
        const double x = (t - 2.0e-6) / 1.06e-6;
        return 1e-9 * std::exp(-t / 0.3e-6) + 20e-12 + (x > 0 ? 150e-12 * x * std::exp(-x) : 0.0);
    };
    const std::vector<double> fb = fb_from_errors(ref, settling);
    const LockJudgement before = judge_lock(ref, fb, {1.8e-6, 2.0e-6}, LockLimits{});
    check(before.locked, "DR1, locked on the 20 cycles before the step");
    check(before.cycles == 20, "DR1, window holds 20 cycles");
    check(before.slips == 0, "DR1, no slip through the step");
    check_near(before.mean, 21.9e-12, 1e-12, "DR1, window mean");
    const double entry = 0.3e-6 * std::log(1e-9 / (10e-12 + before.mean - 20e-12));
    check_near(before.settle, entry, ref_period, "DR1, settled into the band");

    LockLimits old_rule;
    old_rule.mean_max = 50e-12;
    const LockJudgement after = judge_lock(ref, fb, {3.3e-6, 3.5e-6}, old_rule);
    check(!after.locked && after.mean > 60e-12, "DR1, after the step still settling");

    // Cycle slip, fb losing one period between 1.0 and 1.5 us
    const auto slipping = [](double t) { return 1e-12 + ref_period * std::clamp((t - 1.0e-6) / 0.5e-6, 0.0, 1.0); };
    const LockJudgement slip = judge_lock(ref, fb_from_errors(ref, slipping), {1.8e-6, 2.0e-6}, LockLimits{});
    check(slip.slips == 1 && !slip.locked && slip.wander < 1e-15, "cycle slip unlocks a quiet window");

    const auto early_slip = [](double t) { return 1e-12 + ref_period * std::clamp((t - 0.02e-6) / 0.15e-6, 0.0, 1.0); };
    check(judge_lock(ref, fb_from_errors(ref, early_slip), {1.8e-6, 2.0e-6}, LockLimits{}).locked,
          "slip in the first 0.2 us is ignored");

    // Wander of one cycle, both signs
    for (double wander : {15e-12, -15e-12, 8e-12}) {
        const auto bump = [wander](double t) { return 30e-12 + (std::fabs(t - 1.905e-6) < 1e-12 ? wander : 0.0); };
        const LockJudgement result = judge_lock(ref, fb_from_errors(ref, bump), {1.8e-6, 2.0e-6}, LockLimits{});
        const bool expect_locked = std::fabs(wander) < 10e-12;
        check(result.locked == expect_locked, "window wander " + std::to_string(wander * 1e12) + " ps");
        check_near(result.wander, std::fabs(wander) * 19 / 20, 1e-15, "wander measured from the mean");
    }

    // Static error against the mean limit, both signs
    for (double mean : {120e-12, -120e-12, 90e-12}) {
        const LockJudgement result =
            judge_lock(ref, fb_from_errors(ref, [mean](double) { return mean; }), {1.8e-6, 2.0e-6}, LockLimits{});
        check(result.locked == (std::fabs(mean) <= 100e-12), "window mean " + std::to_string(mean * 1e12) + " ps");
    }

    check_fails([&] { judge_lock(ref, fb, {4.0e-6, 4.2e-6}, LockLimits{}); }, "empty lock window");
    check_fails([&] { judge_lock(ref, fb, {1.8e-6, 1.81e-6}, LockLimits{}); }, "lock window of one cycle");
    check_fails([&] { judge_lock(ref, {}, {1.8e-6, 2.0e-6}, LockLimits{}); }, "lock without feedback edges");
}

// DIVISION AND CORRECTION

void test_count()
{
    // 3.2 GHz clock, divided edges 0.3 of a clock period after every 32nd clock edge
    const double clock_period = ref_period / 32;
    const std::vector<double> clock = train(1e-9, clock_period, 32 * 12);
    std::vector<double> divided;
    for (int k = 0; k < 12; ++k)
        divided.push_back(clock[32 * k] + 0.3 * clock_period);
    const CycleCount steady = count_cycles(clock, divided, Window{});
    check(steady.least == 32 && steady.most == 32 && steady.periods == 11, "32 clock edges each divided period");

    // One period of 31 and one of 33, in both orders
    for (bool short_first : {true, false}) {
        std::vector<double> uneven = divided;
        uneven[short_first ? 3 : 8] -= clock_period;
        const CycleCount result = count_cycles(clock, uneven, Window{});
        check(result.least == 31 && result.most == 33,
              std::string("miscount of 31 and 33 found, ") + (short_first ? "short first" : "long first"));
    }

    const CycleCount windowed = count_cycles(clock, divided, {divided[2] - 1e-12, divided[5] + 1e-12});
    check(windowed.periods == 3 && windowed.least == 32, "count inside the window only");
    check_near(count_cycles(train(1e-9, 2 * clock_period, 16 * 12), divided, Window{}).most, 16, 0,
               "half-rate clock reads 16");
    check_fails([&] { count_cycles(clock, {divided[0]}, Window{}); }, "count over one divided edge");
    check_fails([&] { count_cycles(clock, divided, {10e-6, 11e-6}); }, "count over an empty window");
}

void test_correction()
{
    // Error from a free-running drift plus what the loop pulls, linear over the ten
    // cycles from the first compared edge at 55 ns to 155 ns
    const std::vector<double> ref = train(5e-9, ref_period, 30);
    const auto run = [](double first, double drift, double pulled) {
        return [first, drift, pulled](double t) {
            const double cycles = (t - 55e-9) / ref_period;
            return first + drift * cycles + pulled * std::clamp(cycles / 10, 0.0, 1.0);
        };
    };

    struct Case {
        double first, drift, pulled;
        bool correcting;
        const char* what;
    };
    const std::vector<Case> cases = {
        {200e-12, 0.0, -70e-12, true, "late feedback pulled in"},
        {-200e-12, 0.0, 70e-12, true, "early feedback pushed out"},
        {200e-12, -24e-12, -65e-12, true, "pulled in while drifting early"},
        {-200e-12, 24e-12, 65e-12, true, "pushed out while drifting late"},
        {200e-12, -24e-12, 0.0, false, "dead pump, drift alone crosses zero"},
        {200e-12, -24e-12, 65e-12, false, "wrong sign hidden by the drift"},
        {-200e-12, 24e-12, -65e-12, false, "wrong sign hidden by the drift, early"},
        {200e-12, 0.0, -30e-12, false, "pulled less than the least fraction"},
    };
    for (const Case& c : cases) {
        const Correction result =
            judge_correction(ref, fb_from_errors(ref, run(c.first, c.drift, c.pulled)), 54e-9, 10, 0.2, c.drift);
        check(result.toward_zero == c.correcting, std::string("correction, ") + c.what);
        check_near(result.first, c.first, 1e-15, std::string("first error, ") + c.what);
        check_near(result.last, c.first + 10 * c.drift + c.pulled, 1e-15, std::string("last error, ") + c.what);
        check_near(result.pulled, c.pulled, 1e-15, std::string("pulled, ") + c.what);
    }

    // The drift given with the wrong sign turns a dead pump into a correction
    const auto dead = fb_from_errors(ref, run(200e-12, -24e-12, 0.0));
    check(judge_correction(ref, dead, 54e-9, 10, 0.2, 24e-12).toward_zero, "drift sign matters");
    check(!judge_correction(ref, fb_from_errors(ref, [](double) { return 0.0; }), 54e-9, 10, 0.2, 0.0).toward_zero,
          "no error, nothing corrected");
    check_fails([&] { judge_correction(ref, ref, 54e-9, 40, 0.2, 0.0); }, "correction past the last edge");
    check_fails([&] { judge_correction(ref, ref, 54e-9, 0, 0.2, 0.0); }, "correction over no cycle");
}

// SPUR

void test_spur()
{
    const std::vector<double> grid = uneven_grid(203e-9, 10e-12);
    const auto vctrl = [&](double amplitude) {
        Waveform wave = sine(grid, 100e6, amplitude, 0.9, 0.4);
        const Waveform harmonic = sine(grid, 200e6, 3e-3, 0.0);
        const Waveform carrier_leak = sine(grid, 3.2e9, 10e-3, 0.0);
        for (std::size_t k = 0; k < grid.size(); ++k)
            wave.value[k] += harmonic.value[k] + carrier_leak.value[k];
        return wave;
    };
    const double kvco = 150e6, fref = 100e6;

    const double ripple = tone_amplitude(vctrl(5e-3), fref, {1.3e-9, 203e-9});
    check_near(ripple, 5e-3, 5e-6, "5 mV ripple at 100 MHz");
    check_near(fm_spur_dbc(kvco, ripple, fref), 20 * std::log10(kvco * 5e-3 / (2 * fref)), 0.01, "closed-form spur");

    const double doubled = tone_amplitude(vctrl(10e-3), fref, {1.3e-9, 203e-9});
    check_near(fm_spur_dbc(kvco, doubled, fref) - fm_spur_dbc(kvco, ripple, fref), 6.02, 0.01,
               "double ripple adds 6.02 dB");

    // 0.1 mV on 0.85 V at 1 ns steps, where a trapezoidal sum read several millivolts
    const std::vector<double> coarse = uneven_grid(203e-9, 1e-9);
    const double small = tone_amplitude(sine(coarse, 100e6, 1e-4, 0.85, 0.4), fref, {1.3e-9, 203e-9});
    check_near(small, 1e-4, 2e-6, "0.1 mV ripple on 0.85 V at coarse steps");
    const double twice = tone_amplitude(sine(coarse, 100e6, 2e-4, 0.85, 0.4), fref, {1.3e-9, 203e-9});
    check_near(twice / small, 2.0, 0.02, "coarse ripple scales with its amplitude");

    check_fails([&] { tone_amplitude(vctrl(5e-3), fref, {10e-9, 18e-9}); }, "window shorter than a period");
    check_fails([] { fm_spur_dbc(150e6, 0.0, 100e6); }, "spur of zero ripple");
}

// BAND TABLE

void test_bands()
{
    const auto summarize = [](const std::string& text) {
        std::istringstream in(text);
        return summarize_bands(parse_band_table(in, "table"));
    };

    // Band 0 highest, three points each, overlaps 30.8% first and 46.2% after it
    const BandSummary first = summarize("band,vctrl,freq_hz\n"
                                        "0,0.4,3.30e9\n0,0.9,3.34e9\n0,1.4,3.38e9\n"
                                        "1,0.4,3.26e9\n1,0.9,3.275e9\n1,1.4,3.32e9\n"
                                        "2,0.4,3.18e9\n2,0.9,3.21e9\n2,1.4,3.29e9\n");
    check_near(first.overlap_pct, 100 * 0.02 / 0.065, 1e-6, "least overlap in the first pair");
    check_near(first.f_low, 3.18e9, 1, "lowest frequency");
    check_near(first.f_high, 3.38e9, 1, "highest frequency");
    check_near(first.kvco.at(0), 80e6, 1, "kvco of band 0");
    check_near(first.kvco.at(2), 110e6, 1, "kvco of band 2");

    const BandSummary last = summarize("2,1.4,3.25e9\n2,0.4,3.18e9\n1,0.4,3.24e9\n1,1.4,3.33e9\n"
                                       "0,0.4,3.30e9\n0,1.4,3.40e9\n");
    check_near(last.overlap_pct, 100 * 0.01 / 0.07, 1e-6, "least overlap in the last pair");

    const BandSummary gap = summarize("0,0.4,3.30e9\n0,1.4,3.40e9\n1,0.4,3.20e9\n1,1.4,3.28e9\n");
    check_near(gap.overlap_pct, 100 * -0.02 / 0.11, 1e-6, "gap between bands is negative overlap");

    check_fails([&] { summarize("0,0.4,3.30e9\n0,1.4,3.40e9\n1,0.4,3.20e9\n"); }, "band with one point");
    check_fails([&] { summarize("0,0.4,3.30e9\n0,1.4,3.40e9\n"); }, "table of one band");
    check_fails([&] { summarize("0,0.4,3.30e9\n0,1.4\n1,0.4,3.2e9\n1,1.4,3.3e9\n"); }, "row with two fields");
    check_fails([&] { summarize("0,0.4,3.30e9\n0,1.4,fast\n1,0.4,3.2e9\n1,1.4,3.3e9\n"); }, "non-numeric frequency");
    check_fails([&] { summarize("0.5,0.4,3.30e9\n0.5,1.4,3.4e9\n1,0.4,3.2e9\n1,1.4,3.3e9\n"); }, "fractional band code");
    check_fails([] { read_band_table("tests/cases/measure/no_such_table.csv"); }, "missing band table");
}

// IMPULSE SENSITIVITY

// A 1 GHz tank voltage of 1 V, kicked every 1.625 ns so the kicks fall on multiples of 45 degrees. Each kick
// adds a short voltage bump of step volts and then moves the phase by lead(phase) over 0.3 ns.
struct KickedPair {
    Waveform free;
    Waveform kicked;
    std::vector<double> kicks;
};

KickedPair kicked_sine(std::vector<double> grid, double step, const std::function<double(double)>& lead)
{
    const double frequency = 1e9, width = 4e-12;
    KickedPair pair;
    for (int k = 0; k < 8; ++k)
        pair.kicks.push_back(2e-9 + k * 1.625e-9);

    // time points on the kick edges, as the simulator's breakpoints give
    for (double kick : pair.kicks) {
        grid.push_back(kick - width / 2);
        grid.push_back(kick + width / 2);
    }
    std::sort(grid.begin(), grid.end());
    pair.free = sine(grid, frequency, 1.0, 0.0);
    pair.kicked = pair.free;
    for (std::size_t n = 0; n < grid.size(); ++n) {
        const double t = grid[n];
        double theta = 0, bump = 0;
        for (double kick : pair.kicks) {
            const double phase = 2 * pi * std::fmod(kick * frequency, 1.0);
            const double start = kick + width / 2;
            theta += lead(phase) * std::clamp((t - start) / 0.3e-9, 0.0, 1.0);
            if (t >= kick - width / 2 && t < start)
                bump += step * (t - kick + width / 2) / width;
            else if (t >= start)
                bump += step * std::exp(-(t - start) / 20e-12);
        }
        pair.kicked.value[n] = std::sin(2 * pi * frequency * t + theta) + bump;
    }
    return pair;
}

void test_isf()
{
    const std::vector<double> grid = uneven_grid(16e-9, 5e-12);
    IsfSettings settings;
    settings.charge = 1e-14;
    settings.width = 4e-12;
    settings.window = 1.2e-9;
    const double step = 0.01, mean = 0.005, swing = 0.02;

    // Known curve, kicked run ahead
    const KickedPair pair = kicked_sine(grid, step, [=](double phase) { return mean + swing * std::cos(phase); });
    const Isf isf = measure_isf(pair.free, pair.kicked, pair.kicks, settings);
    check(isf.kicks.size() == 8, "isf counts eight kicks");
    check_near(isf.period, 1e-9, 1e-14, "isf period");
    check_near(isf.kicks[2].phase, pi / 2, 1e-3, "isf kick phase from the rising crossing");
    check_near(isf.kicks[0].shift, mean + swing, 2e-4, "isf shift at phase 0");
    check_near(isf.kicks[4].shift, mean - swing, 2e-4, "isf shift at phase pi, sign kept");
    check_near(isf.capacitance, 1e-12, 1e-14, "isf tank capacitance from the steps");
    check_near(isf.qmax, 1e-12, 1e-14, "isf qmax");
    check_near(isf.dc, mean / step, 0.01, "isf dc");
    const double ideal = std::sqrt(mean * mean + swing * swing / 2) / step;
    // straight lines between eight samples of the cosine keep 0.956 of its rms
    check_near(isf.rms / ideal, 0.956, 0.01, "isf rms");
    check_near(isf_at(isf, 0.0) * settings.charge, mean + swing, 2e-4, "isf at phase 0");
    check_near(isf_at(isf, 2 * pi - 1e-9) * settings.charge, mean + swing, 2e-4, "isf wraps at 2 pi");

    // Kicked run behind
    const KickedPair late = kicked_sine(grid, step, [=](double) { return -mean; });
    const Isf behind = measure_isf(late.free, late.kicked, late.kicks, settings);
    check_near(behind.dc, -mean / step, 0.01, "isf dc of a lagging kick");
    check_near(behind.rms, mean / step, 0.01, "isf rms of a constant lag");

    // Tank points and phase noise
    const Waveform tail = sine(pair.free.time, 2e9, 0.1, 0.4);
    const auto points = tank_points(pair.free, sine(pair.free.time, 1e9, -0.5, 0.0), &tail, 1e-9, pair.kicks[1], 4);
    check(points.size() == 4, "four tank points");
    check_near(points[1].plus, 1.0, 1e-3, "tank point a quarter cycle on");
    check_near(points[1].minus, -0.5, 1e-3, "tank point of the other signal");
    check_near(points[1].extra, 0.4, 1e-3, "tank point of a third signal at twice the frequency");
    check_near(points[3].phase, 1.5 * pi, 1e-9, "tank point phase");

    Isf flat;
    flat.curve = {{0.0, 2e12}, {3.0, 2e12}};
    std::vector<NoiseSample> samples;
    for (int j = 0; j < 4; ++j) {
        samples.push_back({j * pi / 2, 1e5, 1e-22, 5e-22, 1e-23, 1e-22, 1e-23});
        samples.push_back({j * pi / 2, 1e6, 1e-22, 1e-22, 1e-23, 1e-22, 1e-23});
    }
    const auto noise = oscillator_phase_noise(flat, samples);
    check(noise.size() == 2, "phase noise at two offsets");
    const double white = 4e24 * 1e-22;
    check_near(noise[1].second * std::pow(2 * pi * 1e6, 2), white, white * 1e-9, "white phase noise");
    check_near(noise[0].second * std::pow(2 * pi * 1e5, 2), white + 1e24 * 4e-22, white * 1e-9,
               "flicker enters through half the ISF");
    samples.pop_back();
    check_fails([&] { oscillator_phase_noise(flat, samples); }, "phase noise with an offset short of a point");

    // Bad inputs
    std::vector<double> three(pair.kicks.begin(), pair.kicks.begin() + 3);
    check_fails([&] { measure_isf(pair.free, pair.kicked, three, settings); }, "isf with three kicks");
    KickedPair shifted = pair;
    for (double& t : shifted.kicked.time)
        t += 0.4e-9;
    check_fails([&] { measure_isf(shifted.free, shifted.kicked, shifted.kicks, settings); }, "isf of unrelated runs");
    IsfSettings negative = settings;
    negative.charge = -1e-14;
    check_fails([&] { measure_isf(pair.free, pair.kicked, pair.kicks, negative); }, "isf with negative charge");
    const KickedPair reversed = kicked_sine(grid, -step, [=](double phase) { return mean + swing * std::cos(phase); });
    check_fails([&] { measure_isf(reversed.free, reversed.kicked, reversed.kicks, settings); }, "isf with falling steps");
}

void test_noise_sources()
{
    // Flat 1e-16 V^2/Hz to 20 GHz, edges at 100 MHz: the 19.95 GHz above 50 MHz fold onto 50 MHz.
    std::vector<SpectrumPoint> flat;
    for (double f : {1e4, 1e6, 1e8, 1e10, 2e10})
        flat.push_back({f, 1e-16});
    const auto timing = timing_noise(flat, 1e10, 1e8, 5.02e7);
    check(timing.size() == 2, "timing rows up to the top offset");
    check_near(timing[0].density / (1e-16 * (1 + (2e10 - 5e7) / 5e7) / 1e20), 1.0, 1e-9, "timing floor from folding");
    check_fails([&] { timing_noise(flat, 1e10, 1e11, 5.02e7); }, "timing with the edge rate above the spectrum");
    check_fails([&] { timing_noise(flat, -1e10, 1e8, 5.02e7); }, "timing with a negative slope");

    const auto tail = pushed_phase_noise({{1e6, 1e-17}, {1e7, 1e-17}}, -2.5e10);
    check_near(tail[0].density / 6.25e-9, 1.0, 1e-9, "pushed phase noise at 1 MHz");
    check_near(tail[1].density / 6.25e-11, 1.0, 1e-9, "pushed phase noise falls as 1/f^2");

    const auto pump = duty_weighted({{1e6, 2e-22}, {1e7, 1e-22}}, {{1e6, 1e-24}, {1e7, 3e-24}}, 0.025);
    check_near(pump[0].density, 0.025 * 2e-22 + 0.975 * 1e-24, 1e-30, "pump weighted by the on-time");
    check_near(pump[1].density, 0.025 * 1e-22 + 0.975 * 3e-24, 1e-30, "pump idle weighted by the rest");
    check_fails([&] { duty_weighted({{1e6, 2e-22}}, {{2e6, 1e-24}}, 0.025); }, "pump spectra at other offsets");
    check_fails([&] { duty_weighted({{1e6, 2e-22}}, {{1e6, 1e-24}}, 1.5); }, "pump fraction above one");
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

// A loop's response: a step at 0.5 us that decays with a 0.4 us time constant and rings at 1 MHz,
// sampled at 100 MHz from 0.2 us, about a settled error of offset
std::vector<PhaseSample> step_response(double scale, double offset, double shift = 0.0)
{
    std::vector<PhaseSample> samples;
    for (int k = 0; k < 300; ++k) {
        const double t = 0.2e-6 + k * 10e-9 + shift;
        const double since = t - 0.5e-6;
        const double response = since < 0 ? 0.0 : 200e-12 * std::exp(-since / 0.4e-6) * std::cos(2 * pi * 1e6 * since);
        samples.push_back({t, offset + scale * response});
    }
    return samples;
}

void test_compare()
{
    const Window settled{0.3e-6, 0.49e-6};
    const Window response{0.495e-6, 3.095e-6};
    const auto transistor = step_response(1.0, 20e-12);

    // The same response about another static error, and 2 ps of time skew, agree
    const ResponseError same = response_error(step_response(1.0, -7e-12, 2e-12), transistor, settled, response, 5e-9);
    check_near(same.error_pct, 0.0, 0.01, "compare: same response, other static error");
    check_near(same.peak, 200e-12, 0.5e-12, "compare: transistor peak");
    check(same.pairs == 260, "compare: every transistor cycle of the window is paired");

    check_near(response_error(step_response(2.0, 0.0), transistor, settled, response, 5e-9).error_pct, 100.0, 0.01,
               "compare: model twice the transistors");
    check_near(response_error(step_response(1.1, 0.0), transistor, settled, response, 5e-9).error_pct, 10.0, 0.01,
               "compare: model 10% above");
    check_near(response_error(step_response(-1.0, 0.0), transistor, settled, response, 5e-9).error_pct, 200.0, 0.01,
               "compare: model with the sign swapped");

    // One stray cycle counts wherever it falls
    for (const int stray : {30, 200}) {
        auto model = step_response(1.0, 0.0);
        model[stray].error += 50e-12;
        check_near(response_error(model, transistor, settled, response, 5e-9).error_pct, 25.0, 0.01,
                   "compare: one stray cycle at " + std::to_string(stray));
    }

    // A model run 9.34 ns early would pair each cycle with its neighbour
    check_fails([&] { response_error(step_response(1.0, 0.0, -9.34e-9), transistor, settled, response, 1e-9); },
                "compare: a model record a cycle out");
    check_fails([&] { response_error(step_response(1.0, 0.0, 9.34e-9), transistor, settled, response, 1e-9); },
                "compare: a model record a cycle late");
    check_near(response_error(step_response(1.0, 0.0, 0.4e-9), transistor, settled, response, 1e-9).error_pct, 0.18, 0.01,
               "compare: a model record 0.4 ns off");

    // Records that cannot be paired or judged
    auto short_model = step_response(1.0, 0.0);
    short_model.resize(100);
    check_fails([&] { response_error(short_model, transistor, settled, response, 5e-9); },
                "compare: a model record that ends inside the window");
    check_fails([&] { response_error(step_response(1.0, 0.0), step_response(0.0, 20e-12), settled, response, 5e-9); },
                "compare: a transistor record without a response");
    check_fails([&] { response_error(step_response(1.0, 0.0), transistor, Window{5e-6, 6e-6}, response, 5e-9); },
                "compare: a settled window with no cycle");

    // Tables
    std::istringstream good("time_s,error_s,vctrl_v\n1e-7,2e-12,0.8\n2e-7,3e-12,0.8\n");
    check(parse_phase_table(good, "good").size() == 2, "compare: table with an extra column");
    for (const auto& [text, what] : std::vector<std::pair<std::string, std::string>>{
             {"", "empty table"},
             {"time,error\n1e-7,2e-12\n2e-7,3e-12\n", "wrong header"},
             {"time_s,error_s\n1e-7,2e-12\n2e-7,x\n", "garbled error"},
             {"time_s,error_s\n2e-7,2e-12\n1e-7,3e-12\n", "time running back"},
             {"time_s,error_s\n1e-7,2e-12\n", "one cycle"},
         }) {
        std::istringstream in(text);
        check_fails([&] { parse_phase_table(in, what); }, "compare: " + what);
    }
    check_fails([] { read_phase_table("/nonexistent/phase.csv"); }, "compare: missing table");
}

void test_command_line(const std::string& binary, const std::string& cases)
{
    const std::string tool = binary + " ";
    const std::string file = " --file " + cases + "/";

    const Run freq = run(tool + "freq" + file + "clocks.wrdata --signal 'v(ref)'");
    check(freq.status == 0, "cli freq exits 0");
    check_near(figure(freq.out, "freq_hz"), 100e6, 1, "cli freq_hz");

    const Run duty = run(tool + "duty" + file + "clocks.wrdata --signal 'v(fb)' --name fb_duty_pct");
    check_near(figure(duty.out, "fb_duty_pct"), 50, 1e-6, "cli duty with its own name");

    const Run delay = run(tool + "delay" + file + "clocks.wrdata --start 'v(ref)' --stop 'v(fb)' --edge fall");
    check_near(figure(delay.out, "delay_s"), 20e-12, 1e-16, "cli delay_s");

    const Run pulse = run(tool + "pulse" + file + "clocks.wrdata --signal 'v(ref)' --from 0 --to 60e-9");
    check_near(figure(pulse.out, "pulse_s"), 5e-9, 1e-15, "cli pulse_s");
    check_near(figure(pulse.out, "pulse_s_max"), 5e-9, 1e-15, "cli pulse_s_max");

    const Run quad = run(tool + "quad" + file + "quad.wrdata --i 'v(ip)' --i-minus 'v(in)' --q 'v(qp)' --q-minus 'v(qn)'");
    check_near(figure(quad.out, "quad_error_ps"), 3, 1e-6, "cli quad_error_ps");
    check_near(figure(quad.out, "quad_rise_ps"), 3, 1e-6, "cli quad_rise_ps");
    check_near(figure(quad.out, "quad_fall_ps"), 1, 1e-6, "cli quad_fall_ps");
    check_near(figure(quad.out, "duty_i_pct"), 50, 1e-6, "cli duty_i_pct");
    check_near(figure(quad.out, "duty_q_pct"), 100 * (312.5 - 2) / 625, 1e-6, "cli duty_q_pct");
    check_near(figure(quad.out, "period_ps"), 625, 1e-6, "cli period_ps");

    const Run lock = run(tool + "lock" + file + "clocks.wrdata --ref 'v(ref)' --fb 'v(fb)' --window 20e-9:90e-9");
    check(lock.status == 0 && figure(lock.out, "locked") == 1 && figure(lock.out, "slips") == 0
              && figure(lock.out, "cycles") == 7,
          "cli lock counts");
    check_near(figure(lock.out, "mean_ps"), 20, 1e-6, "cli mean_ps");
    check(figure(lock.out, "wander_ps") < 1e-6 && figure(lock.out, "settle_us") >= 0, "cli wander_ps, settle_us");

    const std::string table = "/tmp/samdip_measure_phase_" + std::to_string(getpid()) + ".csv";
    const Run phase = run(tool + "phase" + file + "clocks.wrdata --ref 'v(ref)' --fb 'v(fb)' --out " + table);
    std::ifstream written(table);
    std::string header, first_row;
    std::getline(written, header);
    std::getline(written, first_row);
    std::remove(table.c_str());
    check(phase.status == 0 && phase.out.empty() && header == "time_s,error_s"
              && first_row == "5.000000000000e-09,2.000000e-11",
          "cli phase table");

    const Run count = run(tool + "count" + file + "clocks.wrdata --clock 'v(ref)' --divided 'v(fb)'");
    check(count.status == 0 && figure(count.out, "count_least") == 1 && figure(count.out, "count_most") == 1
              && figure(count.out, "count_periods") > 2,
          "cli count of a clock against itself");

    const Run correct =
        run(tool + "correct" + file + "clocks.wrdata --ref 'v(ref)' --fb 'v(fb)' --from 5e-9 --cycles 3 --drift 0");
    check(correct.status == 0 && figure(correct.out, "correcting") == 0, "cli steady 20 ps is not a correction");
    check_near(figure(correct.out, "first_ps"), 20, 1e-6, "cli first_ps");
    check_near(figure(correct.out, "last_ps"), 20, 1e-6, "cli last_ps");
    const Run drifting =
        run(tool + "correct" + file + "clocks.wrdata --ref 'v(ref)' --fb 'v(fb)' --from 5e-9 --cycles 3 --drift 5e-12");
    check(drifting.status == 0 && figure(drifting.out, "correcting") == 1, "cli steady 20 ps against a late drift");
    check_near(figure(drifting.out, "free_ps"), 35, 1e-6, "cli free_ps");
    check_near(figure(drifting.out, "pulled_ps"), -15, 1e-6, "cli pulled_ps");

    const Run spur = run(tool + "spur" + file + "ripple.wrdata --signal 'v(vctrl)' --fref 100e6 --kvco 150e6");
    check_near(figure(spur.out, "ripple_mv"), 5, 1e-3, "cli ripple_mv");
    check_near(figure(spur.out, "spur_dbc"), 20 * std::log10(150e6 * 5e-3 / 200e6), 0.01, "cli spur_dbc");
    const Run divided = run(tool + "spur" + file + "ripple.wrdata --signal 'v(vctrl)' --fref 100e6 --kvco 150e6 "
                            "--carrier 1.6e9");
    check_near(figure(divided.out, "spur_dbc") - figure(spur.out, "spur_dbc"), -6.02, 0.01, "cli spur at 1.6 GHz");

    const Run bands = run(tool + "bands --table " + cases + "/bands.csv");
    check_near(figure(bands.out, "f_low_ghz"), 3.18, 1e-9, "cli f_low_ghz");
    check_near(figure(bands.out, "f_high_ghz"), 3.40, 1e-9, "cli f_high_ghz");
    check_near(figure(bands.out, "overlap_pct"), 100 * 0.02 / 0.065, 1e-6, "cli overlap_pct");
    check_near(figure(bands.out, "kvco_band2"), 80, 1e-6, "cli kvco_band2");

    // Impulse sensitivity of the kicked 1.5 V sine, and the phase noise at 1 MHz from four bias points:
    // white 1e-22 A^2/Hz and 2e-22 of flicker on outp give (225 + 12.5) / (2 pi 1e6)^2.
    const std::string isf = tool + "isf" + file + "isf_free.wrdata --kicked " + cases + "/isf_kicked.wrdata --kicks "
                            + cases + "/isf_kicks.csv --charge 1e-14 --width 4e-12 --window 1.2e-9 "
                              "--signal 'v(outp)' --minus 'v(outn)'";
    const std::string spectrum = "/tmp/samdip-isf-" + std::to_string(getpid()) + ".csv";
    const Run kicks = run(isf + " --noise " + cases + "/isf_noise.csv --phase-noise " + spectrum);
    check(kicks.status == 0 && figure(kicks.out, "kicks") == 8, "cli isf kicks");
    check_near(figure(kicks.out, "isf_dc"), 0.75, 0.01, "cli isf_dc");
    check_near(figure(kicks.out, "isf_rms"), 2.15, 0.03, "cli isf_rms");
    check_near(figure(kicks.out, "tank_c_f"), 1e-12, 2e-14, "cli isf tank_c_f on a 10 ps grid");
    std::ifstream noise_table(spectrum);
    std::string noise_header, row;
    std::getline(noise_table, noise_header);
    std::getline(noise_table, row);
    std::remove(spectrum.c_str());
    const auto comma = row.find(',');
    check(noise_header == "offset_hz,s_phi" && comma != std::string::npos, "cli isf phase-noise table");
    if (comma != std::string::npos)
        check_near(std::stod(row.substr(comma + 1)) / 6.0158e-12, 1.0, 0.01, "cli isf phase noise at 1 MHz");

    // Rows appended to a sources table
    const std::string sources = "/tmp/samdip-sources-" + std::to_string(getpid()) + ".csv";
    std::ofstream(sources) << "offset_hz,source,kind,value\n";
    const Run pumped = run(tool + "source --spectrum " + cases + "/isf_source_flat.txt --idle " + cases
                           + "/isf_source_idle.txt --fraction 0.1 --name pump --kind pump_current --out " + sources);
    const Run timed = run(tool + "source --spectrum " + cases + "/isf_source_flat.txt --slope 1e10 --rate 1e8 "
                          "--name divider --kind feedback_timing --out " + sources);
    check(pumped.status == 0 && figure(pumped.out, "rows") == 2 && figure(timed.out, "rows") == 2,
          "cli source rows up to 50 MHz");
    std::ifstream appended(sources);
    std::vector<std::string> lines;
    for (std::string line; std::getline(appended, line);)
        lines.push_back(line);
    std::remove(sources.c_str());
    check(lines.size() == 5 && lines[1] == "1.000000e+04,pump,pump_current,1.090000e-17", "cli source pump row");
    check(lines.size() == 5 && lines[3] == "1.000000e+04,divider,feedback_timing,4.000000e-34", "cli source timing row");

    // Failures exit 2 and print no figure
    const std::vector<std::pair<std::string, std::string>> failures = {
        {"freq" + file + "garbled.wrdata --signal 'v(ref)'", "garbled file"},
        {"freq" + file + "truncated.wrdata --signal 'v(ref)'", "short line"},
        {"freq" + file + "no_such_file.wrdata --signal 'v(ref)'", "missing file"},
        {"freq" + file + "clocks.wrdata --signal 'v(nothing)'", "missing column"},
        {"freq" + file + "clocks.wrdata --signal 'v(ref)' --from 4e-9 --to 6e-9", "one edge"},
        {"lock" + file + "clocks.wrdata --ref 'v(ref)' --fb 'v(fb)' --window 200e-9:300e-9", "empty window"},
        {"lock" + file + "clocks.wrdata --ref 'v(ref)' --fb 'v(fb)' --window 20e-9", "window without colon"},
        {"freq" + file + "clocks.wrdata --signal 'v(ref)' --threshold high", "non-numeric option"},
        {"freq" + file + "clocks.wrdata --signal 'v(ref)' --bogus 1", "unknown option"},
        {"spur" + file + "ripple.wrdata --signal 'v(vctrl)' --kvco 150e6", "missing --fref"},
        {"bands --table " + cases + "/clocks.wrdata", "wrdata as band table"},
        {"count" + file + "clocks.wrdata --clock 'v(ref)' --divided 'v(nothing)'", "count without divided clock"},
        {"correct" + file + "clocks.wrdata --ref 'v(ref)' --fb 'v(fb)' --from 5e-9 --cycles 500 --drift 0",
         "correct past the end"},
        {"correct" + file + "clocks.wrdata --ref 'v(ref)' --fb 'v(fb)' --from 5e-9 --cycles 2.5 --drift 0",
         "fractional cycles"},
        {"correct" + file + "clocks.wrdata --ref 'v(ref)' --fb 'v(fb)' --from 5e-9 --cycles 3", "correct without drift"},
        {"transmogrify" + file + "clocks.wrdata", "unknown subcommand"},
        {"source --spectrum " + cases + "/isf_source_garbled.txt --pushing 1e10 --name tail --kind oscillator_phase "
             "--out /dev/null",
         "source with a garbled spectrum"},
        {"source --spectrum " + cases + "/isf_source_flat.txt --pushing 1e10 --name tail --kind oscillator_phase "
             "--out " + cases + "/isf_kicks.csv",
         "source into a table without its header"},
        {"source --spectrum " + cases + "/isf_source_flat.txt --name tail --kind oscillator_phase --out /dev/null",
         "source without its pushing"},
        {"isf" + file + "isf_free.wrdata --kicked " + cases + "/no_such_file.wrdata --kicks " + cases
             + "/isf_kicks.csv --charge 1e-14 --width 4e-12 --signal 'v(outp)' --minus 'v(outn)'",
         "isf without its kicked run"},
        {"isf" + file + "isf_free.wrdata --kicked " + cases + "/isf_kicked.wrdata --kicks " + cases
             + "/isf_kicks_garbled.csv --charge 1e-14 --width 4e-12 --signal 'v(outp)' --minus 'v(outn)'",
         "isf with a garbled kick list"},
        {"isf" + file + "isf_free.wrdata --kicked " + cases + "/isf_kicked.wrdata --kicks " + cases
             + "/isf_kicks.csv --charge 1e-14 --width 4e-12 --window 1.2e-9 --signal 'v(outp)' --minus 'v(outn)' "
               "--noise " + cases + "/isf_noise_garbled.csv --phase-noise /dev/null",
         "isf with a garbled noise table"},
        {"isf" + file + "isf_free.wrdata --kicked " + cases + "/isf_kicked.wrdata --kicks " + cases
             + "/isf_kicks.csv --charge 1e-14 --width 4e-12 --window 1.2e-9 --signal 'v(outp)' --minus 'v(outn)' "
               "--noise " + cases + "/isf_noise.csv",
         "isf noise without its output"},
        {"isf" + file + "clocks.wrdata --kicked " + cases + "/isf_kicked.wrdata --kicks " + cases
             + "/isf_kicks.csv --charge 1e-14 --width 4e-12 --signal 'v(outp)' --minus 'v(outn)'",
         "isf on a record without the tank"},
    };
    for (const auto& [arguments, what] : failures) {
        const Run failure = run(tool + arguments);
        check(failure.status == 2 && failure.out.empty(), "cli " + what + " exits 2 silently");
    }
}

}  // namespace

int main(int argc, char** argv)
{
    const std::vector<std::pair<std::string, std::function<void()>>> groups = {
        {"wrdata", test_wrdata},
        {"edges", test_edges},
        {"clock timing", test_clock_timing},
        {"quadrature", test_quadrature},
        {"phase", test_phase},
        {"lock", test_lock},
        {"count", test_count},
        {"correction", test_correction},
        {"spur", test_spur},
        {"bands", test_bands},
        {"compare", test_compare},
        {"isf", test_isf},
        {"noise sources", test_noise_sources},
    };

    // An escaped exception ends its group as one failure
    for (const auto& [name, group] : groups) {
        try {
            group();
        } catch (const std::exception& error) {
            check(false, name + " stopped: " + error.what());
        }
    }

    // A command-line run that cannot start counts as a failure
    if (argc == 3)
        test_command_line(argv[1], argv[2]);
    else
        check(false, "command line not tested: give the samdip-measure binary and the cases folder");

    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
