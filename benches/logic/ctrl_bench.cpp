#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <cstdio>
#include <functional>
#include <limits>
#include <memory>
#include <string>
#include <vector>

#include "harness.hpp"
#include "plant.hpp"

using samdip::Parameters;

namespace {

int failures = 0;
int cases = 0;

void check(bool condition, const std::string& what)
{
    if (!condition) {
        ++failures;
        std::printf("  FAIL %s\n", what.c_str());
    }
}

std::string format(const char* pattern, double a, double b = 0.0, double c = 0.0)
{
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c);
    return text;
}

// CONSTANTS OF THE SEQUENCE, IN REFERENCE CYCLES
constexpr long bias_cycles = 200;
constexpr long band_cycles = 5 * (50 + 256);
constexpr long band_recount = 50 + 2048;
constexpr long kcal_cycles = 2 * (256 + 8192);
constexpr long acq_preset = 128;
constexpr long acq_limit = 2000;
constexpr long quiet_default = 448;
constexpr long pullin_quiet = 8;
constexpr long level_run = 16;                  // a level held this long sets the armed flag
constexpr long settle_limit = 1L << 22;         // from the preset's release, arms the flag by time

// Phase error over the next cycles of a run in TRACK, worst magnitude
double track_phase_error(Harness& harness, long count)
{
    double worst = 0.0;
    for (long i = 0; i < count; ++i) {
        harness.cycle();
        worst = std::max(worst, std::fabs(harness.phase_error()));
    }
    return worst;
}

// BENCH ARITHMETIC
// The plant variants and the K ratio against answers worked by hand from the file
void bench_arithmetic(const Parameters& p)
{
    ++cases;
    std::printf("case bench_arithmetic: scaled curves, supply, shift and K ratio on %s\n", p.corner.c_str());
    const Parameters flat = scaled(p, 150e6, 1.71);
    bool slopes = true;
    for (int band = 0; band < samdip::band_count; ++band)
        slopes = slopes && std::fabs(ladder_kvco(flat, band) / 150e6 - 1.0) < 1e-9;
    check(slopes, "every band scaled to a ladder Kvco of 150 MHz/V");
    check(std::fabs(flat.preset[1] - p.preset[1] * 1.71 / p.vdd) < 1e-12 && flat.vdd == 1.71,
          "ladder scaled with the supply");
    const double by_hand = p.ip_trim[11] * (1.71 / p.vdd) * p.r1 * 150e6 / p.ratio / (100e-6 * 22e3 * 150e6 / 32 / 1.21);
    check(std::fabs(gain_ratio(flat, 4, 11) - by_hand) < 1e-12, "K ratio from Ip R1 Kvco / N");
    check(std::fabs(gain_ratio(scaled(p, 300e6, 1.71), 4, 11) - 2 * by_hand) < 1e-9, "K ratio doubles with Kvco");

    const samdip::TuningCurve before = samdip::band_curve(p, 6), after = samdip::band_curve(shifted(p, 7e6), 6);
    check(std::fabs(after.at(0.9) - before.at(0.9) - 7e6) < 1e-3, "shift moves a band by its frequency");
    const double step = before.at(p.preset[1]) - samdip::band_curve(p, 7).at(p.preset[1]);
    check(std::fabs(band_error(p, 6) - (before.at(p.preset[1]) - 3.2e9) / step) < 1e-12, "band error in steps");
    check(std::fabs(band_error(shifted(p, 0.5 * step), 6) - band_error(p, 6) - 0.5) < 1e-9,
          "half a step of shift is half a step of error");
    const Parameters hold = held(p, 0.77);
    check(hold.preset[0] == 0.77 && hold.preset[1] == 0.77 && hold.preset[2] == 0.77, "held ladder");
}

// COLD START TO LOCK
void cold_start(const Parameters& p)
{
    ++cases;
    const int ideal = samdip::pick_band(p);
    std::printf("case cold_%s: VDD %.2f V, ladder Kvco %.0f MHz/V in band %d\n", p.corner.c_str(), p.vdd,
                ladder_kvco(p, ideal) / 1e6, ideal);
    Harness harness(p);
    harness.reset();
    harness.write(CTRL, 0x01);

    const bool reached = harness.run_until(TRACK, 25000);
    check(reached, "reaches TRACK within 250 us on " + p.corner);
    if (!reached)
        return;
    const double worst = track_phase_error(harness, 2000);
    const int band = harness.controls().band;
    const int trim = harness.controls().trim;
    const double ratio = gain_ratio(p, band, trim);
    const double steps = band_error(p, band);
    std::printf("  band %d (ideal %d, %+.2f steps at mid), trim %d, K ratio %.4f, KCAL %d\n", band, ideal, steps,
                trim, ratio, harness.read(KCAL_REG));
    std::printf("  cycles: BIAS %ld, BAND %ld, KCAL %ld, ACQ %ld; worst phase error in TRACK %.1f ps\n",
                harness.time_in(BIAS), harness.time_in(BAND), harness.time_in(KCAL), harness.time_in(ACQ),
                worst * 1e12);

    const std::string on = " on " + p.corner;
    check(harness.time_in(BIAS) == bias_cycles, "BIAS lasts 200 cycles" + on);
    check(harness.time_in(BAND) == band_cycles || harness.time_in(BAND) == band_cycles + band_recount,
          "BAND lasts 1530 cycles, or 3628 with the recount" + on);
    check(harness.time_in(KCAL) == kcal_cycles, "KCAL lasts 16896 cycles" + on);
    check(harness.time_in(ACQ) >= acq_preset + pullin_quiet + quiet_default && harness.time_in(ACQ) < acq_limit,
          "ACQ lasts from 584 to 1999 cycles" + on);
    check(steps >= 0.0 && steps <= 1.0, "band at or above 3.2 GHz at mid, within a step" + on);
    check(std::fabs(ratio - 1.0) <= 0.06, "K within 6% of its target" + on);
    check(worst < 0.1e-9, "phase error in TRACK under 100 ps" + on);
    check(harness.locked() && !harness.lol() && !harness.cal_fail(), "locked, no lol, no cal_fail" + on);
    check(!harness.controls().dual && harness.controls().pump_en && !harness.controls().preset,
          "TRACK runs single-edge with the pump on and the preset off" + on);
}

// CALIBRATION SWEEP
// The file's curves are scaled to each ladder Kvco, and its supply, ladder and pump
// current to each VDD.
void kcal_sweep(const Parameters& base, bool dense)
{
    ++cases;
    std::printf("case kcal_sweep_%s: Kvco 100 to 220 MHz/V, VDD 1.71 to 1.89 V%s\n", base.corner.c_str(),
                dense ? ", dense" : "");
    std::vector<double> kvcos = {100e6, 120e6, 140e6, 150e6, 160e6, 180e6, 200e6, 220e6};
    std::vector<double> vdds = {1.71, 1.755, 1.80, 1.845, 1.89};
    if (dense) {
        kvcos.clear();
        vdds.clear();
        for (int i = 0; i <= 24; ++i)
            kvcos.push_back(100e6 + 5e6 * i);
        for (int i = 0; i <= 6; ++i)
            vdds.push_back(1.71 + 0.03 * i);
    }
    double worst = 0.0;
    int points = 0;
    int index = 0;
    for (double kvco : kvcos) {
        for (double vdd : vdds) {
            // A different band and count phase at each point
            const Parameters p = shifted(scaled(base, kvco, vdd), -40e6 + std::fmod(7.3e6 * index, 80e6));
            Harness harness(p, 0.137 * index);
            ++index;
            harness.reset();
            harness.write(CTRL, 0x01);
            const bool reached = harness.run_until(ACQ, 21000);
            const int band = harness.controls().band;
            const int trim = harness.controls().trim;
            const double ratio = gain_ratio(p, band, trim);
            ++points;
            worst = std::max(worst, std::fabs(ratio - 1.0));
            const bool good = reached && !harness.cal_fail() && std::fabs(ratio - 1.0) <= 0.06;
            if (!good || std::fabs(ratio - 1.0) > 0.045)
                std::printf("  Kvco %.0f MHz/V, VDD %.3f V: band %d, KCAL %d, trim %d, K ratio %.4f%s\n",
                            kvco / 1e6, vdd, band, harness.read(KCAL_REG), trim, ratio, good ? "" : "  <-");
            check(good, format("K within 6%% at Kvco %.0f MHz/V, VDD %.3f V", kvco / 1e6, vdd) + " on "
                            + base.corner);
        }
    }
    std::printf("  %d points, worst K error %.2f%%\n", points, worst * 100.0);
}

// CALIBRATION THAT CANNOT SUCCEED
void safe_state(Harness& harness)
{
    harness.cycles(5000);
    const samdip::ControlOutputs& controls = harness.controls();
    check(harness.state() == FAIL && harness.cal_fail(), "stays in FAIL with cal_fail");
    check(!controls.pd && controls.preset && controls.plev == 0 && !controls.pump_en && !controls.dual
              && !harness.locked(),
          "parked at the mid preset with the pump off");
    check((harness.read(STATUS) & 0x04) != 0, "STATUS shows cal_fail");
}

void cal_fail_gain(const Parameters& base)
{
    ++cases;
    std::printf("case cal_fail_gain: ladder Kvco 60 MHz/V at 1.80 V, beyond the trim\n");
    Harness harness(shifted(scaled(base, 60e6, 1.80), 10e6));
    harness.reset();
    harness.write(CTRL, 0x01);
    check(harness.run_until(FAIL, 21000), "KCAL ends in FAIL");
    check(harness.time_in(KCAL) == kcal_cycles, "after the whole of KCAL");
    std::printf("  KCAL %d half cycles, trim %d\n", harness.read(KCAL_REG), harness.controls().trim);
    safe_state(harness);
}

void cal_fail_band(const Parameters& base)
{
    ++cases;
    std::printf("case cal_fail_band: every band 300 MHz above its place\n");
    Harness harness(shifted(base, 300e6));
    harness.reset();
    harness.write(CTRL, 0x01);
    check(harness.run_until(FAIL, 4000), "BAND ends in FAIL");
    check(harness.entered(KCAL) < 0, "KCAL never runs");
    check(harness.controls().band == 15, "band 15, the slowest, kept");
    safe_state(harness);
}

// NO BAND WITHIN THE CONTROL WINDOW
// The shift is taken from the file's band table. Band 15 at its lowest point in the window
// (0.5 to 1.2 V) is moved 20 MHz above 3.2 GHz, so every band is too fast at every control
// voltage. The other way, band 0 at its highest point is moved 20 MHz below. Either way the
// nearest band misses 3.2 GHz at the mid preset by far more than a step.
void cal_fail_window(const Parameters& base)
{
    for (const bool fast : {true, false}) {
        ++cases;
        const int edge = fast ? samdip::band_count - 1 : 0;
        const samdip::TuningCurve curve = samdip::band_curve(base, edge);
        const double lowest = std::min({curve.at(0.5), curve.at(base.vco_v[1]), curve.at(1.2)});
        const double highest = std::max({curve.at(0.5), curve.at(base.vco_v[1]), curve.at(1.2)});
        const double shift = fast ? samdip::band_target_hz + 20e6 - lowest : samdip::band_target_hz - 20e6 - highest;
        std::printf("case cal_fail_all_%s: every band %+.1f MHz, band %d at %.4f to %.4f GHz in the window\n",
                    fast ? "fast" : "slow", shift / 1e6, edge, (lowest + shift) / 1e9, (highest + shift) / 1e9);
        Harness harness(shifted(base, shift));
        harness.reset();
        harness.write(CTRL, 0x01);
        check(harness.run_until(FAIL, 4000), "BAND ends in FAIL");
        check(harness.entered(KCAL) < 0, "KCAL never runs");
        check(harness.controls().band == edge, format("band %.0f kept", edge));
        std::printf("  band %d kept after %ld cycles of BAND\n", harness.controls().band, harness.time_in(BAND));
        safe_state(harness);
    }
}

// FAIL THRESHOLD
// Band 15 moved to miss 3.2 GHz at the mid preset by 28 to 35 MHz, then band 0 by -28 to
// -35 MHz, about the 5 half cycles (31.25 MHz) at which BAND gives up. Between 31.25 MHz
// and one recount half cycle more either outcome is right.
void fail_threshold(const Parameters& base)
{
    constexpr double threshold = samdip::band_target_hz * 5 / 512;
    constexpr double margin = samdip::band_target_hz / 4096;
    for (const bool fast : {true, false}) {
        ++cases;
        const int edge = fast ? samdip::band_count - 1 : 0;
        const double here = samdip::band_curve(base, edge).at(base.preset[1]) - samdip::band_target_hz;
        std::printf("case fail_threshold_%s: band %d misses 3.2 GHz at mid by 28 to 35 MHz\n", fast ? "fast" : "slow",
                    edge);
        int failed = 0, points = 0;
        for (double miss = 28e6; miss <= 35.01e6; miss += 0.5e6, ++points) {
            const double target = fast ? miss : -miss;
            Harness harness(shifted(base, target - here), 0.137 * points);
            harness.reset();
            harness.write(CTRL, 0x01);
            for (long i = 0; i < 4000 && harness.state() <= BAND; ++i)
                harness.cycle();
            const bool fail = harness.state() == FAIL;
            const bool left = fail || harness.state() == KCAL;
            failed += fail;
            const bool good = left && harness.controls().band == edge
                              && (miss > threshold + margin ? fail : miss > threshold || !fail);
            if (!good)
                std::printf("  miss %+.2f MHz: state %d, band %d, BAND %ld cycles  <-\n", target / 1e6,
                            harness.state(), harness.controls().band, harness.time_in(BAND));
            check(good, format("FAIL only beyond 31.25 MHz, always beyond 32.03 MHz, miss %+.2f MHz", target / 1e6)
                            + " on " + base.corner);
        }
        std::printf("  %d of %d points in FAIL\n", failed, points);
    }
}

// BAND CHOICE NEAR A BAND EDGE
// Every band is moved across one band step in fine steps, with a new start phase at each
// point, so each band edge passes 3.2 GHz at the mid preset. A band may be kept in place of
// the next faster one only when it lies less than the recount's half cycle below 3.2 GHz.
// The shift whose kept band lies highest above 3.2 GHz, so whose first lock lies deepest
// below mid, is returned for the window cases.
struct EdgeShift {
    double shift;
    double start_cycles;
    int band;
    double steps;                               // kept band above 3.2 GHz at mid, in band steps
};

EdgeShift band_edge(const Parameters& base)
{
    ++cases;
    constexpr int points = 48;
    constexpr double margin = samdip::band_target_hz / 4096;
    const int home = samdip::pick_band(base);
    const int neighbour = home == samdip::band_count - 1 ? home - 1 : home + 1;
    const double step = std::fabs(samdip::band_curve(base, home).at(base.preset[1])
                                  - samdip::band_curve(base, neighbour).at(base.preset[1]));
    std::printf("case band_edge_%s: %d shifts across a step of %.1f MHz about band %d\n", base.corner.c_str(),
                points, step / 1e6, home);

    int slower = 0, recounts = 0;
    double worst = std::numeric_limits<double>::infinity(), worst_hz = worst;
    EdgeShift deepest{0.0, 0.0, -1, -std::numeric_limits<double>::infinity()};
    for (int k = 0; k < points; ++k) {
        const double shift = step * (k - points / 2) / points;
        const Parameters p = shifted(base, shift);
        Harness harness(p, 0.137 * k);
        harness.reset();
        harness.write(CTRL, 0x01);
        const bool left = harness.run_until(KCAL, bias_cycles + band_cycles + band_recount + 10);
        const int band = harness.controls().band;
        const int ideal = samdip::pick_band(p);
        const double miss = samdip::band_curve(p, band).at(p.preset[1]) - samdip::band_target_hz;
        const long time = harness.time_in(BAND);
        recounts += time == band_cycles + band_recount;
        slower += band == ideal + 1;
        worst = std::min(worst, band_error(p, band));
        worst_hz = std::min(worst_hz, miss);
        if (left && band_error(p, band) > deepest.steps)
            deepest = {shift, 0.137 * k, band, band_error(p, band)};
        const bool good = left && (band == ideal || (band == ideal + 1 && miss >= -margin));
        const bool timed = time == band_cycles || time == band_cycles + band_recount;
        if (!good || !timed)
            std::printf("  shift %+.2f MHz: band %d (ideal %d), %+.3f MHz at mid, BAND %ld cycles  <-\n",
                        shift / 1e6, band, ideal, miss / 1e6, time);
        check(good, format("nearest band at or above 3.2 GHz at mid, or within %.2f MHz below, shift %+.2f MHz",
                           margin / 1e6, shift / 1e6) + " on " + base.corner);
        check(timed, format("BAND lasts %.0f or %.0f cycles", band_cycles, band_cycles + band_recount) + " on "
                         + base.corner);
    }
    std::printf("  %d recounts, %d kept one band slower than ideal, lowest kept band %+.3f steps (%+.3f MHz)"
                " at mid\n", recounts, slower, worst, worst_hz / 1e6);
    return deepest;
}

// LOSS OF LOCK AND RE-ACQUISITION
void lol_jump(const Parameters& p)
{
    ++cases;
    std::printf("case lol_jump: +1%% frequency jump in TRACK\n");
    Harness harness(p);
    harness.reset();
    harness.write(CTRL, 0x01);
    if (!harness.run_until(TRACK, 25000)) {
        check(false, "reaches TRACK before the jump");
        return;
    }
    harness.cycles(1000);
    const long jump = harness.cycle_count();
    harness.shift(0.01 * samdip::band_target_hz);
    const bool lost = harness.run_until(ACQ, 300);
    check(lost && harness.lol(), "lol and ACQ within 3 us of the jump");
    const long detect = harness.cycle_count() - jump;
    const bool relocked = harness.run_until(TRACK, 2000);
    check(relocked, "TRACK again without a timeout");
    std::printf("  lol after %ld cycles, TRACK again after %ld cycles\n", detect, harness.cycle_count() - jump);
    check(harness.lol() && (harness.read(STATUS) & 0x02) != 0, "lol sticky in TRACK");
    check((harness.read(STATUS) & 0x08) == 0, "no timeout");
    check(harness.controls().preset == false, "no preset on re-entry from TRACK");
    harness.cycles(1000);
    check(track_phase_error(harness, 500) < 0.1e-9, "settled again");
    harness.write(STATUS, 0x02);
    check(!harness.lol() && (harness.read(STATUS) & 0x03) == 0x01, "lol cleared by writing one, still locked");
}

// LOSS OF LOCK BY COUNT
// With far held low and the pump open, only the feedback count can see the jump.
void lol_count(const Parameters& p)
{
    ++cases;
    std::printf("case lol_count: +1%% jump with far held low and the pump open\n");
    Harness harness(p);
    harness.reset();
    harness.write(CTRL, 0x01);
    if (!harness.run_until(TRACK, 25000)) {
        check(false, "reaches TRACK before the jump");
        return;
    }
    harness.cycles(300);
    harness.hold_far_low();
    harness.break_pump();
    harness.cycles(600);
    check(harness.state() == TRACK && !harness.lol(), "no lol while the frequency holds");
    const long jump = harness.cycle_count();
    harness.shift(0.01 * samdip::band_target_hz);
    const bool lost = harness.run_until(ACQ, 520);
    std::printf("  lol after %ld cycles\n", harness.cycle_count() - jump);
    check(lost && harness.lol(), "lol and ACQ within two count windows");
}

// ACQ TIMEOUT
// With no pump current the oscillator stays at the ACQ preset, far from 3.2 GHz.
// A calibration that lands within a few hundred kHz of lock at the ACQ preset lets the
// phase stay inside the far window for a whole quiet count even with a dead pump. The
// case therefore moves every band up in 1 MHz steps from 0 until the preset misses lock
// by more than 2 MHz, and says which offset it took.
void acq_timeout(const Parameters& base)
{
    ++cases;
    std::printf("case acq_timeout: pump with no current\n");
    Parameters p = base;
    samdip::ControlOutputs preset{};
    double miss = 0, offset = 0;
    std::unique_ptr<Harness> run;
    for (int step = 0; step <= 10; ++step) {
        offset = 1e6 * step;
        p = shifted(base, offset);
        run = std::make_unique<Harness>(p);
        run->break_pump();
        run->reset();
        run->write(CTRL, 0x01);
        if (!run->run_until(ACQ, 21000)) {
            check(false, "reaches ACQ");
            return;
        }
        preset = run->controls();
        const double level = p.preset[preset.plev == 1 ? 0 : preset.plev == 2 ? 2 : 1];
        miss = samdip::band_curve(p, preset.band).at(level) - samdip::band_target_hz;
        std::printf("  bands %+.0f MHz: band %d at the ACQ preset is %+.1f MHz from 3.2 GHz\n", offset / 1e6,
                    preset.band, miss / 1e6);
        if (std::fabs(miss) > 2e6)
            break;
    }
    Harness& harness = *run;
    const bool back = harness.run_until(BAND, 2100);
    std::printf("  bands %+.0f MHz, band %d at the ACQ preset %+.1f MHz from 3.2 GHz, ACQ lasted %ld cycles\n",
                offset / 1e6, preset.band, miss / 1e6, harness.time_in(ACQ));
    check(std::fabs(miss) > 2e6, "oscillator at least 2 MHz from lock at the ACQ preset");
    check(back, "returns to BAND");
    check(harness.time_in(ACQ) == acq_limit, "after exactly 2000 cycles");
    check((harness.read(STATUS) & 0x08) != 0, "timeout flag set");
    check(harness.entered(TRACK) < 0 && !harness.locked(), "never locked");
    harness.write(STATUS, 0x08);
    check((harness.read(STATUS) & 0x08) == 0, "timeout cleared by writing one");

    // With both overrides the timeout skips the search and enters ACQ again with its preset
    harness.write(CTRL, 0x33);
    if (!harness.run_until(ACQ, 400)) {
        check(false, "overrides reach ACQ");
        return;
    }
    const long entry = harness.cycle_count();
    long elapsed = 0;
    while ((harness.read(STATUS) & 0x08) == 0 && elapsed < 2100) {
        harness.cycle();
        ++elapsed;
    }
    std::printf("  with overrides, timeout after %ld cycles, state %d\n", harness.cycle_count() - entry,
                harness.state());
    check(harness.cycle_count() - entry == acq_limit, "second timeout after exactly 2000 cycles");
    check(harness.state() == ACQ && harness.controls().preset && !harness.controls().pump_en,
          "ACQ entered again at its preset");
}

// REGISTERS
void registers(const Parameters& p)
{
    ++cases;
    std::printf("case registers: reset values, read-only, unmapped, reserved, out of range, restart\n");
    Harness harness(p);
    harness.reset();

    const int reset_values[16] = {0x00, 0x08, 0x08, 0x00, 0x00, 112};
    for (int address = 0; address < 16; ++address)
        check(harness.read(address) == reset_values[address], format("address %.0f reads its reset value", address));
    check(harness.controls().pd, "pd after reset");

    auto snapshot = [&harness]() {
        std::vector<int> values;
        for (int address = 0; address < 16; ++address)
            values.push_back(harness.read(address));
        return values;
    };

    // Read-only and unmapped writes change nothing
    std::vector<int> before = snapshot();
    harness.write(KCAL_REG, 0x5a);
    for (int address = 6; address < 16; ++address)
        harness.write(address, 0xff);
    check(snapshot() == before, "read-only and unmapped writes change nothing, refused not set");

    // Reserved bits read 0, restart reads 0
    harness.write(CTRL, 0xc0 | 0x04);
    check(harness.read(CTRL) == 0x04, "reserved CTRL bits and enable read back as written fields only");
    harness.write(STATUS, 0xe5);
    check(harness.read(STATUS) == 0x00, "STATUS ignores writes to its read-only bits");

    // Out-of-range values are refused and flagged
    harness.write(CTRL, 0x0c);
    check(harness.read(CTRL) == 0x04 && (harness.read(STATUS) & 0x10), "reserved mode 3 refused");
    harness.write(STATUS, 0x10);
    check((harness.read(STATUS) & 0x10) == 0, "refused cleared by writing one");
    harness.write(BAND_REG, 0x05);
    harness.write(BAND_REG, 0x15);
    check((harness.read(STATUS) & 0x10) != 0, "band 0x15 refused");
    harness.write(TRIM_REG, 0x0b);
    harness.write(TRIM_REG, 0x40);
    check((harness.read(STATUS) & 0x10) != 0, "trim 0x40 refused");
    harness.write(LOCKCFG, 0x00);
    check(harness.read(LOCKCFG) == 112, "LOCKCFG 0 refused");
    harness.write(STATUS, 0x10);

    // Overrides skip BAND and KCAL and use the last accepted codes
    harness.write(LOCKCFG, 50);
    harness.write(CTRL, 0x31);
    check(harness.run_until(ACQ, 400), "overrides go from BIAS to ACQ");
    check(harness.entered(BAND) < 0 && harness.entered(KCAL) < 0, "BAND and KCAL skipped");
    check(harness.controls().band == 5 && harness.controls().trim == 11, "band 5 and trim 11 in use");
    check(harness.read(BAND_REG) == 5 && harness.read(TRIM_REG) == 11, "BAND and TRIM read the codes in use");
    check(harness.run_until(TRACK, 2000), "locks on the overrides");
    std::printf("  ACQ with LOCKCFG 50 lasted %ld cycles\n", harness.time_in(ACQ));
    check(harness.time_in(ACQ) >= acq_preset + pullin_quiet + 200 && harness.time_in(ACQ) < acq_preset + 448,
          "LOCKCFG 50 shortens the quiet count to 200 cycles");

    // Modes
    harness.write(CTRL, 0x35);
    harness.cycles(3);
    check(harness.controls().dual, "dual only keeps dual in TRACK");
    harness.write(CTRL, 0x39);
    harness.cycles(3);
    check(!harness.controls().dual, "single only");
    harness.write(CTRL, 0x31);

    // Restart in the middle of every calibration state
    harness.write(CTRL, 0x01);
    const int states[] = {BIAS, BAND, KCAL, ACQ, TRACK};
    for (int target : states) {
        harness.write(CTRL, 0x03);
        if (!harness.run_until(target, 25000)) {
            check(false, format("reaches state %.0f before the restart", target));
            continue;
        }
        harness.cycles(37);
        const long restart = harness.cycle_count();
        harness.write(CTRL, 0x03);
        harness.cycles(2);
        const int status = harness.read(STATUS);
        check((status >> 5) == BIAS && (status & 0x1f) == 0,
              format("restart in state %.0f gives a clean BIAS", target));
        check(harness.controls().band == 8 && harness.controls().trim == 8 && harness.controls().fast
                  && harness.controls().preset && !harness.controls().pump_en,
              format("restart in state %.0f resets the outputs", target));
        check(harness.read(KCAL_REG) == 0, format("restart in state %.0f clears KCAL", target));
        harness.run_until(BAND, 400);
        check(harness.cycle_count() - restart >= bias_cycles && harness.cycle_count() - restart <= bias_cycles + 4,
              format("BIAS runs its full 200 cycles after the restart in state %.0f", target));
    }
    check(harness.run_until(TRACK, 25000), "locks after the last restart");

    // Disable
    harness.write(CTRL, 0x00);
    harness.cycles(2);
    check(harness.state() == OFF && harness.controls().pd && !harness.locked(), "enable 0 returns to OFF");
}

// OVERRIDE START
// The calibrated band and trim as overrides, with the ladder held at the vctrl that puts
// the oscillator at the given error. The logic alone sets the release, so a first run
// finds it and the oscillator's start phase then places the first compared edge.
struct OverrideStart {
    Parameters held;
    samdip::Calibration cal;
    double release;
    double frequency;
};

OverrideStart override_start(const Parameters& p, double error)
{
    OverrideStart start{p, samdip::calibrate(p), 0.0, 0.0};
    const samdip::TuningCurve curve = samdip::band_curve(p, start.cal.band);
    const double vctrl = curve.solve(samdip::band_target_hz * (1 + error));
    start.held = held(p, vctrl);
    start.frequency = curve.at(vctrl);

    Harness dry(start.held);
    dry.reset();
    dry.write(BAND_REG, start.cal.band);
    dry.write(TRIM_REG, start.cal.trim);
    dry.write(CTRL, 0x31);
    for (int i = 0; i < 1000 && std::isnan(dry.release_time()); ++i)
        dry.cycle();
    start.release = dry.release_time();
    return start;
}

void start_overrides(Harness& harness, const OverrideStart& start)
{
    harness.reset();
    harness.write(BAND_REG, start.cal.band);
    harness.write(TRIM_REG, start.cal.trim);
    harness.write(CTRL, 0x31);
}

double start_cycles(const OverrideStart& start, double offset)
{
    return samdip::aligned_start(start.held, start.frequency, start.release + 0.5 / start.held.fref, offset);
}

// START PHASES AND FREQUENCY ERRORS
// ACQ is started from eight phases at 0 and +-1% error. None may settle at 180 degrees.
void start_phases(const Parameters& p)
{
    ++cases;
    std::printf("case start_phases: 8 phases at -1%%, 0 and +1%%\n");
    int runs = 0;
    double worst = 0.0;
    for (double error : {-0.01, 0.0, 0.01}) {
        const OverrideStart start = override_start(p, error);
        if (std::isnan(start.release)) {
            check(false, format("pump released at %+.0f%%", error * 100));
            continue;
        }
        for (int phase = 0; phase < 8; ++phase) {
            Harness harness(start.held, start_cycles(start, phase / 8.0));
            start_overrides(harness, start);
            const bool locked = harness.run_until(TRACK, 3000);
            const bool same = std::fabs(harness.release_time() - start.release) < 1e-12;
            const double settled = locked ? track_phase_error(harness, 1000) : 1.0;
            worst = std::max(worst, settled);
            ++runs;
            if (!locked || !same || settled > 0.1e-9)
                std::printf("  error %+.0f%%, phase %d/8: %s, phase error %.3f ns\n", error * 100, phase,
                            locked ? "locked" : "no lock", settled * 1e9);
            check(same, format("released as in the first run at phase %.0f/8, %+.0f%%", phase, error * 100));
            check(locked && settled < 0.1e-9,
                  format("locks near 0 from phase %.0f/8 at %+.0f%%", phase, error * 100));
        }
    }
    std::printf("  %d runs, worst settled phase error %.1f ps\n", runs, worst * 1e12);
}

// RE-ENTRY INTO DUAL MODE
// A leakage current makes the feedback lead or lag at lock, so the rising-edge detector
// holds DN or UP when the mode changes. Dual mode is entered from TRACK by the mode
// register and by a loss of lock, and neither may move the lock point by more than 0.2 ns.
void dual_reentry(const Parameters& p)
{
    ++cases;
    std::printf("case dual_reentry: from TRACK with the feedback leading and lagging\n");
    for (double leakage : {-1e-6, 1e-6}) {
        Parameters leaky = p;
        leaky.leakage = leakage;
        const OverrideStart start = override_start(leaky, 0.0);
        Harness harness(start.held, start_cycles(start, 0.0));
        start_overrides(harness, start);
        if (!harness.run_until(TRACK, 3000)) {
            check(false, format("locks with %+.0f uA of leakage", leakage * 1e6));
            continue;
        }
        harness.cycles(1500);
        const double single = harness.phase_error();
        harness.write(CTRL, 0x35);
        double worst = 0.0;
        for (int i = 0; i < 1500; ++i) {
            harness.cycle();
            worst = std::max(worst, std::fabs(harness.phase_error() - single));
        }
        const double dual = harness.phase_error();
        check(harness.state() == TRACK && !harness.lol() && worst < 0.2e-9,
              format("mode write to dual keeps lock with %+.0f uA of leakage", leakage * 1e6));

        harness.write(CTRL, 0x31);
        harness.cycles(1500);
        harness.shift(0.01 * samdip::band_target_hz);
        const bool relocked = harness.run_until(ACQ, 300) && harness.run_until(TRACK, 2000);
        harness.cycles(1500);
        const double again = harness.phase_error();
        std::printf("  leakage %+.0f uA: phase error %.1f ps single, %.1f ps dual (worst move %.1f ps), "
                    "%.1f ps after the jump\n",
                    leakage * 1e6, single * 1e12, dual * 1e12, worst * 1e12, again * 1e12);
        check(relocked && std::fabs(again - single) < 0.2e-9,
              format("re-acquires at the same point after a jump with %+.0f uA of leakage", leakage * 1e6));
    }
}

// REFERENCE DUTY
// A duty away from 50% holds the dual-mode lock point off zero, and ACQ must still end.
void duty_start(const Parameters& p, double duty)
{
    ++cases;
    std::printf("case duty_%s_%.0f: cold start with a %.0f/%.0f reference\n", p.corner.c_str(), duty * 100,
                duty * 100, 100 - duty * 100);
    ReferencePlan plan;
    plan.duty = duty;
    Harness harness(p, 0.0, plan);
    harness.reset();
    harness.write(CTRL, 0x01);
    const long enabled = harness.cycle_count();
    const bool reached = harness.run_until(TRACK, 25000);
    const std::string on = format(" at %.0f%% duty on ", duty * 100) + p.corner;
    check(reached, "reaches TRACK" + on);
    if (!reached)
        return;
    const long acq = harness.time_in(ACQ);
    const long total = harness.cycle_count() - enabled;
    const double entry = std::fabs(harness.phase_error());
    harness.cycles(1500);
    const double worst = track_phase_error(harness, 500);
    std::printf("  phase error %.1f ps at TRACK entry\n", entry * 1e12);
    std::printf("  lock time %.2f us from enable, ACQ %ld cycles (%.2f us after the preset), single-edge fallback %s, "
                "worst phase error 15 to 20 us into TRACK %.1f ps\n",
                total * 1e6 / p.fref, acq, (acq - acq_preset) * 1e6 / p.fref,
                (harness.read(CLOCKS) & SINGLE_FALLBACK) ? "yes" : "no", worst * 1e12);
    check(harness.entered(BAND, 1) < 0 && (harness.read(STATUS) & 0x08) == 0, "no timeout" + on);
    check(worst < 0.1e-9, "phase error under 100 ps 15 us into TRACK" + on);
    check(harness.state() == TRACK && !harness.lol(), "stays in TRACK" + on);
}

// A loss of lock at 40% duty must not time out either
void duty_lol(const Parameters& p)
{
    ++cases;
    std::printf("case duty_lol: +1%% frequency jump in TRACK at 40%% duty, automatic and dual modes\n");
    for (int ctrl : {0x01, 0x05}) {
        ReferencePlan plan;
        plan.duty = 0.40;
        Harness harness(p, 0.0, plan);
        harness.reset();
        harness.write(CTRL, ctrl);
        if (!harness.run_until(TRACK, 25000)) {
            check(false, format("reaches TRACK before the jump, CTRL 0x%02.0f", ctrl));
            continue;
        }
        harness.cycles(1000);
        const long jump = harness.cycle_count();
        harness.shift(0.01 * samdip::band_target_hz);
        const bool lost = harness.run_until(ACQ, 300);
        const bool relocked = harness.run_until(TRACK, 2000);
        std::printf("  CTRL 0x%02x: TRACK again after %ld cycles\n", ctrl, harness.cycle_count() - jump);
        check(lost && harness.lol() && relocked && (harness.read(STATUS) & 0x08) == 0,
              format("loses lock and locks again without a timeout, CTRL 0x%02.0f", ctrl));
        harness.cycles(1000);
        check(harness.state() == TRACK && track_phase_error(harness, 500) < 0.1e-9,
              format("settled again, CTRL 0x%02.0f", ctrl));
    }
}

// Lock time of the model through the logic against duty, for the datasheet
void duty_table(const std::vector<Parameters>& corners)
{
    ++cases;
    std::printf("case duty_table: lock_time_us, worst of 8 phases and +-1%%, automatic mode, LOCKCFG 448\n");
    std::printf("  %-8s", "corner");
    const double duties[] = {0.40, 0.44, 0.50, 0.56, 0.60};
    for (double duty : duties)
        std::printf(" %7.0f%%", duty * 100);
    std::printf("\n");
    for (const Parameters& p : corners) {
        std::printf("  %-8s", p.corner.c_str());
        for (double duty : duties) {
            try {
                const samdip::LockSummary summary = samdip::run_logic_lock(p, duty);
                std::printf(" %8.3f", summary.worst_dual * 1e6);
            } catch (const std::exception& error) {
                std::printf(" %8s", "none");
                check(false, format("lock at %.0f%% duty on ", duty * 100) + p.corner + ": " + error.what());
            }
        }
        std::printf("\n");
    }
}

// STOPPED REFERENCE
// The reference holds its level for 2 us in TRACK while the oscillator runs on.
void ref_stop(const Parameters& p)
{
    ++cases;
    std::printf("case ref_stop: reference held for 2 us in TRACK\n");
    const double period = 1 / p.fref;
    // The stop starts just before a rising edge, so the last rising edge is a period earlier
    const long stop_cycle = 24000;
    ReferencePlan plan;
    plan.stop_from = (stop_cycle + 0.25) * period - 1e-12;
    plan.stop_to = plan.stop_from + 2e-6;
    Harness harness(p, 0.0, plan);
    harness.reset();
    harness.write(CTRL, 0x01);
    if (!harness.run_until(TRACK, 23500)) {
        check(false, "reaches TRACK before the stop");
        return;
    }
    while (harness.time() < plan.stop_from - period)
        harness.cycle();

    // The DN pulse that runs until the watchdog trips moves C1, and nothing else may
    const double vctrl_before = harness.vctrl();
    const double total_c = p.c1 + p.c_vctrl();
    const double allowed = (p.ip_trim[harness.controls().trim] * 60e-9 + std::fabs(p.leakage) * 2e-6) / total_c;
    double fell = -1.0, released = -1.0, vctrl_end = 0.0;
    bool flagged = false;
    while (harness.time() < plan.stop_to - period) {
        harness.cycle();
        if (std::getenv("REF_STOP_TRACE"))
            std::printf("  trace %.1f ns state %d locked %d pump_en %d preset %d vctrl %.4f CLOCKS 0x%02x\n",
                        harness.time() * 1e9, harness.state(), harness.locked(), harness.pump_en(),
                        harness.controls().preset, harness.vctrl(), harness.read(CLOCKS));
        if (fell < 0 && !harness.locked() && !harness.pump_en())
            fell = harness.time();
        flagged = flagged || (fell > 0 && (harness.read(CLOCKS) & REF_STOP));
        vctrl_end = harness.vctrl();
    }
    // The harness samples once a period, so this is the first sample after the fall
    const double latency = fell - plan.stop_from;
    std::printf("  locked and pump_en low by %.0f ns after the first missing rising edge, vctrl %.1f mV from "
                "before the stop at its end (bound %.1f mV)\n",
                latency * 1e9, (vctrl_end - vctrl_before) * 1e3, allowed * 1e3);
    check(fell > 0 && latency <= 50e-9, "locked and pump_en low within 50 ns");
    check(flagged, "ref_stop reads 1 during the stop");
    check(std::fabs(vctrl_end - vctrl_before) < allowed, "vctrl held on C1");

    const bool left = harness.run_until(ACQ, 20);
    const bool relocked = left && harness.run_until(TRACK, 3000);
    released = harness.time() - plan.stop_to;
    std::printf("  TRACK again %.2f us after the reference returns\n", released * 1e6);
    check(relocked, "locks again after the reference returns");
    check((harness.read(CLOCKS) & REF_STOP) && harness.lol(), "ref_stop and lol sticky");
    check((harness.read(STATUS) & 0x08) == 0 && harness.entered(BAND, 1) < 0, "no timeout and no new calibration");
    harness.cycles(1000);
    check(harness.state() == TRACK && track_phase_error(harness, 500) < 0.1e-9, "settled again");
    harness.write(CLOCKS, REF_STOP);
    check((harness.read(CLOCKS) & REF_STOP) == 0, "ref_stop cleared by writing one");
}

// STOPPED FEEDBACK CLOCK
void fb_stop(const Parameters& p)
{
    ++cases;
    std::printf("case fb_stop: fbclk held in TRACK and in KCAL\n");
    for (int where : {TRACK, KCAL}) {
        Harness harness(p);
        harness.reset();
        harness.write(CTRL, 0x01);
        if (!harness.run_until(where, 25000)) {
            check(false, "reaches the state before the stop");
            continue;
        }
        harness.cycles(where == TRACK ? 500 : 300);
        harness.stop_feedback(true);
        const long stop = harness.cycle_count();
        const bool parked = harness.run_until(FAIL, 20);
        std::printf("  from %s: FAIL after %ld cycles, CLOCKS 0x%02x\n", where == TRACK ? "TRACK" : "KCAL",
                    harness.cycle_count() - stop, harness.read(CLOCKS));
        check(parked && harness.cycle_count() - stop <= 10, "FAIL within 10 reference cycles");
        check((harness.read(CLOCKS) & FB_STOP) != 0, "fb_stop set");
        safe_state(harness);
        harness.write(CLOCKS, FB_STOP);
        check((harness.read(CLOCKS) & FB_STOP) == 0, "fb_stop cleared by writing one");
    }
}


// OVERRIDE START AT A DUTY
// As override_start, with the first compared edge after the release at the given duty
OverrideStart duty_override_start(const Parameters& p, double error, double duty)
{
    OverrideStart start{p, samdip::calibrate(p), 0.0, 0.0};
    const samdip::TuningCurve curve = samdip::band_curve(p, start.cal.band);
    const double vctrl = curve.solve(samdip::band_target_hz * (1 + error));
    start.held = held(p, vctrl);
    start.frequency = curve.at(vctrl);

    ReferencePlan plan;
    plan.duty = duty;
    Harness dry(start.held, 0.0, plan);
    start_overrides(dry, start);
    for (int i = 0; i < 1000 && std::isnan(dry.release_time()); ++i)
        dry.cycle();
    start.release = dry.release_time();
    return start;
}

double duty_start_cycles(const OverrideStart& start, double duty, double offset)
{
    return samdip::aligned_start(start.held, start.frequency, start.release + (1 - duty) / start.held.fref, offset);
}

// PHASE AFTER LOCKED
// locked may rise only where the phase stays, so the phase must not move by 10 ps or more
// in the 15 us after TRACK is entered.
void locked_phase(const Parameters& p)
{
    ++cases;
    std::printf("case locked_phase_%s: phase after locked rises at 50%% and 45%% duty, +-1%%\n", p.corner.c_str());
    for (double duty : {0.50, 0.45}) {
        for (double error : {0.01, -0.01}) {
            const std::string at = format(" at %.0f%% duty and %+.0f%% on ", duty * 100, error * 100) + p.corner;
            const OverrideStart start = duty_override_start(p, error, duty);
            ReferencePlan plan;
            plan.duty = duty;
            Harness harness(start.held, duty_start_cycles(start, duty, 0.0), plan);
            start_overrides(harness, start);
            const bool locked = harness.run_until(TRACK, 3000) && harness.locked();
            check(locked, "reaches TRACK" + at);
            if (!locked)
                continue;

            const double entry = harness.phase_error();
            const double after = harness.time() - start.release;
            double moved = 0.0;
            for (int i = 0; i < 1500; ++i) {
                harness.cycle();
                moved = std::max(moved, std::fabs(harness.phase_error() - entry));
            }
            const bool fallback = (harness.read(CLOCKS) & SINGLE_FALLBACK) != 0;
            std::printf("  %.0f%% duty, %+.0f%%: locked %.2f us after the release at %.1f ps, moves %.2f ps in "
                        "15 us, single fallback %s\n",
                        duty * 100, error * 100, after * 1e6, entry * 1e12, moved * 1e12, fallback ? "yes" : "no");
            check(moved < 10e-12, "phase moves under 10 ps after locked rises" + at);
            check(harness.state() == TRACK && !harness.lol(), "stays in TRACK" + at);
            if (duty == 0.50)
                check(!fallback, "no single fallback" + at);
        }
    }
}

// FLICKERING FAR
// A duty whose dual-mode offset lies on far's threshold, with far random in every cycle
// of dual mode. Forced dual mode can leave only through the timeout fallback at p = 0.1.
void far_flicker(const Parameters& p)
{
    ++cases;
    const double duty = 0.5 - 2 * p.far_window * p.fref;
    std::printf("case far_flicker: far random in dual mode at %.1f%% duty on %s\n", duty * 100, p.corner.c_str());
    const OverrideStart start = duty_override_start(p, 0.01, duty);
    ReferencePlan plan;
    plan.duty = duty;
    struct Run {
        int ctrl;
        double probability;
    };
    const Run runs[] = {{0x31, 0.1}, {0x31, 0.5}, {0x31, 0.9}, {0x35, 0.1}};
    unsigned seed = 21;
    for (const Run& run : runs) {
        char at[64];
        std::snprintf(at, sizeof at, " with far at %.1f, CTRL 0x%02x", run.probability, run.ctrl);
        Harness harness(start.held, duty_start_cycles(start, duty, 0.0), plan);
        harness.flicker_far(run.probability, seed++);
        start_overrides(harness, start);
        harness.write(CTRL, run.ctrl);
        bool reached = harness.run_until(ACQ, 400);
        const long entry = harness.cycle_count();
        long dual_left = -1;
        for (long i = 0; reached && i < 4500 && harness.state() == ACQ; ++i) {
            const bool dual = harness.controls().dual;
            harness.cycle();
            if (dual && !harness.controls().dual && dual_left < 0)
                dual_left = harness.cycle_count() - entry;
        }
        reached = reached && harness.state() == TRACK;
        const bool timeout = (harness.read(STATUS) & 0x08) != 0;
        const bool fallback = (harness.read(CLOCKS) & SINGLE_FALLBACK) != 0;
        std::printf("  CTRL 0x%02x, far at %.1f: dual left %ld cycles into ACQ, %s after %ld, single fallback %s, "
                    "timeout %s\n",
                    run.ctrl, run.probability, dual_left, reached ? "TRACK" : "no TRACK",
                    harness.cycle_count() - entry, fallback ? "yes" : "no", timeout ? "yes" : "no");
        check(reached && !timeout, std::string("reaches TRACK with no timeout") + at);
        if (!reached)
            continue;
        harness.cycles(1000);
        check(harness.state() == TRACK && track_phase_error(harness, 500) < 0.1e-9,
              std::string("settled in TRACK") + at);
    }
}

// LOCKCFG LOWERED IN ACQ
// 300 quiet cycles counted on the rising edge, then LOCKCFG from 112 (448 cycles) to 50
// (200 cycles). ACQ must end at once rather than time out.
void lockcfg_lower(const Parameters& p)
{
    ++cases;
    std::printf("case lockcfg_lower: LOCKCFG 112 to 50 after 300 quiet cycles in ACQ\n");
    const OverrideStart start = override_start(p, 0.01);
    Harness harness(start.held, start_cycles(start, 0.0));
    start_overrides(harness, start);
    long limit = 2000;
    bool counting = harness.run_until(ACQ, 400);
    while (counting && limit-- > 0 && !(harness.pump_en() && !harness.controls().dual))
        harness.cycle();
    long quiet = 0;
    while (counting && limit-- > 0 && quiet < 300 && harness.state() == ACQ) {
        harness.cycle();
        quiet = harness.far() ? 0 : quiet + 1;
    }
    counting = counting && quiet == 300 && harness.state() == ACQ;
    check(counting, "300 quiet cycles on the rising edge in ACQ");
    if (!counting)
        return;

    const long entry = harness.entered(ACQ);
    const long written = harness.cycle_count();
    harness.write(LOCKCFG, 50);
    const bool reached = harness.run_until(TRACK, 10);
    std::printf("  LOCKCFG written %ld cycles into ACQ, TRACK %ld cycles after the write\n", written - entry,
                harness.cycle_count() - written);
    check(reached && (harness.read(STATUS) & 0x08) == 0, "TRACK within 10 cycles of the write, no timeout");
}

// TEMPERATURE AND SUPPLY RAMP
// A cold start at the first file of a pair, then the drift state from 0 to 1 and back with
// band and trim held; lol must never rise. Each way takes five of the slow path's time
// constants (the longer of the two ends), at least 1 ms, so vslow follows the drift.
// The window pin may rise only once vslow has reached an end of its range, and the flag
// must be armed by the end. A pair beyond the slow path's reach runs the same case and must
// raise the window pin and then lol, which shows that the case can fail and that the pin
// gives its warning first.
struct DriftPair {
    std::string from_name, to_name;
    Parameters from, to;
    bool beyond;
};

constexpr double slow_margin_left = 1e-3;       // vslow this far from both ends still has range, V

std::string file_name(const std::string& path)
{
    const std::string name = path.substr(path.find_last_of('/') + 1);
    return name.substr(0, name.rfind(".params"));
}

void drift_ramp(const DriftPair& pair)
{
    ++cases;
    samdip::DriftRampPlan plan;
    if (pair.from.slow.present)
        plan.ramp = std::max(plan.ramp, 5 * std::max(pair.from.slow.time, pair.to.slow.time));
    std::printf("case drift_ramp_%s: lock at %s, drift to %s and back over %.2f ms each way%s\n", pair.to_name.c_str(),
                pair.from_name.c_str(), pair.to_name.c_str(), plan.ramp * 1e3,
                pair.beyond ? ", expected to raise lol" : "");
    const std::string on = " from " + pair.from_name + " to " + pair.to_name;
    const bool windowed = pair.from.window_known();
    check(windowed && pair.from.slow.present, "the pair gives window thresholds and the slow path" + on);

    // A pair whose integrator reference lies beyond a threshold holds vctrl beyond it, so the
    // flag can be armed only by time, and the ramps start once that time has passed.
    const bool reference_outside = windowed && (pair.from.slow.reference < pair.from.window_low_v
                                                || pair.from.slow.reference > pair.from.window_high_v);
    if (reference_outside)
        plan.settle = std::max(plan.settle, settle_limit / pair.from.fref + 100e-6);

    // Checks in every cycle of the ramps
    long outside_track = 0;
    double armed_time = std::numeric_limits<double>::quiet_NaN();
    auto watch = [&](const samdip::LogicController& logic, const samdip::DriftSample& sample) {
        if (logic.state() != TRACK)
            ++outside_track;
        if (windowed && std::isnan(armed_time) && (logic.window_register() & WINDOW_ARMED))
            armed_time = sample.time;
    };

    samdip::DriftRamp ramp{};
    try {
        ramp = samdip::run_drift_ramp(pair.from, pair.to, plan, watch);
    } catch (const std::exception& error) {
        check(false, std::string("drift ramp runs: ") + error.what());
        return;
    }
    const bool lol = !std::isnan(ramp.lol_time);
    const bool flagged = !std::isnan(ramp.window_time);
    const bool armed = !std::isnan(armed_time);
    const std::string armed_text = !armed ? "never"
                                 : armed_time < ramp.ramp_from + 1.5 / pair.from.fref ? "before the ramp"
                                 : format("at %.2f us", armed_time * 1e6);
    std::printf("  band %d, trim %d, TRACK at %.2f us, ramp from %.2f us; vctrl %.4f to %.4f V, vslow %.4f to %.4f V "
                "(%.4f at the start), least slow-path margin %.1f mV; lol %s%s; armed %s; window %s%s; "
                "%ld cycles outside TRACK\n",
                ramp.band, ramp.trim, ramp.locked * 1e6, ramp.ramp_from * 1e6, ramp.vctrl_low, ramp.vctrl_high,
                ramp.vslow_low, ramp.vslow_high, ramp.vslow_before, ramp.slow_margin_low * 1e3, lol ? "at " : "never",
                lol ? format("%.2f us", ramp.lol_time * 1e6).c_str() : "", armed_text.c_str(), flagged ? "at " : "never",
                flagged ? format("%.2f us with %.1f mV of margin", ramp.window_time * 1e6,
                                 ramp.window_slow_margin * 1e3).c_str()
                        : "",
                outside_track);
    if (!windowed)
        return;
    check(!flagged || ramp.window_slow_margin <= slow_margin_left,
          "window pin only once vslow has reached an end of its range" + on);
    check(armed, "flag armed by the end of the ramps" + on);
    if (pair.beyond) {
        check(lol, "lol rises" + on + ", beyond the slow path's reach (expected failure of the ramp)");
        check(flagged && (!lol || ramp.window_time < ramp.lol_time), "window pin before lol" + on);
        return;
    }
    check(!lol, "lol never rises" + on);
    check(outside_track == 0, "TRACK throughout the ramps" + on);
}

// CONTROL WINDOW
// Thresholds of the file, or the ladder's ratios of vdd where it gives none
Parameters windowed(const Parameters& base)
{
    Parameters p = base;
    if (!p.window_known()) {
        p.window_low_v = 0.333 * p.vdd;
        p.window_high_v = 0.611 * p.vdd;
    }
    return p;
}

// The band override puts the first lock beyond a threshold of the window, or leaves it on
// the calibrated band inside. The flag is armed only in TRACK once both levels have been 0
// for 16 cycles, and a first lock beyond a threshold leaves it unarmed. Bands moved a little
// each cycle then take vctrl inside, which arms the flag, and out again, which raises it 16
// cycles after the level. It holds until written or restarted, and a restart also clears
// the arming. A file without the thresholds must make the flag an error; the case then
// takes the ladder's ratios of vdd.
struct WindowRun {
    bool tracked;
    long acq_marked;                             // ACQ cycles with the flag or the arming up
    long rise;                                   // TRACK cycles until the flag, -1 for none
    long armed;                                  // TRACK cycles until armed, -1 for none
};

WindowRun window_run(Harness& harness, int band, int trim, long watch)
{
    harness.reset();
    harness.write(BAND_REG, band);
    harness.write(TRIM_REG, trim);
    harness.write(CTRL, 0x31);
    WindowRun run{false, 0, -1, -1};
    for (long i = 0; i < 3000 && harness.state() != TRACK; ++i) {
        harness.cycle();
        if (harness.state() == ACQ && (harness.window() || (harness.window_register() & WINDOW_ARMED)))
            ++run.acq_marked;
    }
    run.tracked = harness.state() == TRACK;
    for (long i = 1; run.tracked && i <= watch; ++i) {
        harness.cycle();
        if (run.rise < 0 && harness.window())
            run.rise = i;
        if (run.armed < 0 && (harness.window_register() & WINDOW_ARMED))
            run.armed = i;
    }
    return run;
}

// Every band moved by hertz each cycle until vctrl passes the target, then 20 cycles more.
// The flag's delay is counted from the first cycle that reads the level.
struct WindowDrift {
    long cycles;
    long level;                                  // first cycle with the level bit, -1 for none
    long flag;                                   // first cycle with the flag, -1 for none
};

WindowDrift window_drift(Harness& harness, double hertz, double target, int level_bit)
{
    WindowDrift drift{0, -1, -1};
    const bool rising = harness.vctrl() < target;
    auto step = [&](bool moving) {
        if (moving)
            harness.shift(hertz);
        harness.cycle();
        ++drift.cycles;
        const int bits = harness.window_register();
        if (drift.level < 0 && (bits & level_bit))
            drift.level = drift.cycles;
        if (drift.flag < 0 && (bits & WINDOW_EDGE))
            drift.flag = drift.cycles;
    };
    while (drift.cycles < 3000 && (rising ? harness.vctrl() < target : harness.vctrl() > target))
        step(true);
    for (int i = 0; i < 20; ++i)
        step(false);
    return drift;
}

void window_flag(const Parameters& base)
{
    ++cases;
    std::printf("case window_flag: first lock beyond each end of the window and inside it\n");
    if (!base.window_known()) {
        Harness bare(base);
        bool refused = false;
        try {
            bare.window();
        } catch (const samdip::ModelError&) {
            refused = true;
        }
        check(refused, "reading the window flag without thresholds is an error");
        std::printf("  no window thresholds in the file, the case sets 0.333 and 0.611 of vdd\n");
    }
    const Parameters p = windowed(base);
    const samdip::Calibration cal = samdip::calibrate(p);
    auto lock_v = [&p](int band) { return samdip::band_curve(p, band).solve(samdip::band_target_hz); };
    constexpr double margin = 0.03;
    int low_band = -1, high_band = -1;
    for (int b = 0; b < samdip::band_count; ++b) {
        if (lock_v(b) < p.window_low_v - margin)
            low_band = b;
        if (high_band < 0 && lock_v(b) > p.window_high_v + margin)
            high_band = b;
    }
    std::printf("  thresholds %.3f and %.3f V, calibrated band %d at %.3f V, band %d at %.3f V, band %d at %.3f V\n",
                p.window_low_v, p.window_high_v, cal.band, cal.vctrl_lock, low_band,
                low_band < 0 ? 0.0 : lock_v(low_band), high_band, high_band < 0 ? 0.0 : lock_v(high_band));
    check(low_band >= 0 && high_band >= 0, "a band locks beyond each threshold");
    if (low_band < 0 || high_band < 0)
        return;

    // Inside the window, then a loss of lock
    Harness inside(held(p, cal.vctrl_lock));
    const WindowRun normal = window_run(inside, cal.band, cal.trim, 500);
    std::printf("  calibrated band: armed %ld cycles into TRACK\n", normal.armed);
    check(normal.tracked && normal.acq_marked == 0 && normal.rise < 0 && inside.window_register() == WINDOW_ARMED,
          "calibrated band: TRACK, no flag or arming in ACQ, and WINDOW reads armed alone for 500 cycles");
    check(normal.armed >= level_run && normal.armed <= level_run + 2, "calibrated band: armed 16 to 18 cycles into TRACK");
    // A +1% jump relocks below the low threshold, and the arming kept through ACQ raises the
    // flag 16 to 18 cycles into the new TRACK
    inside.shift(0.01 * samdip::band_target_hz);
    bool kept = true;
    long relocked = -1, rise = -1;
    for (long i = 1; i <= 3000 && rise < 0; ++i) {
        inside.cycle();
        const int bits = inside.window_register();
        kept = kept && (bits & WINDOW_ARMED);
        if (relocked < 0 && inside.lol() && inside.state() == TRACK)
            relocked = i;
        if (bits & WINDOW_EDGE)
            rise = i;
    }
    std::printf("  calibrated band: +1%% jump, TRACK again %ld cycles later at %.3f V, flag %ld cycles into it\n",
                relocked, inside.vctrl(), rise - relocked);
    check(inside.lol() && relocked > 0 && kept && inside.vctrl() < p.window_low_v
              && rise - relocked >= level_run && rise - relocked <= level_run + 2,
          "calibrated band: armed through a loss of lock, and the flag 16 to 18 cycles into TRACK below the low "
          "threshold");

    // First lock below the low threshold, then inside, out again and back inside
    Harness low(held(p, lock_v(low_band)));
    const WindowRun below = window_run(low, low_band, cal.trim, 40);
    std::printf("  low end: flag %ld and armed %ld cycles into TRACK, %ld ACQ cycles with either\n", below.rise,
                below.armed, below.acq_marked);
    check(below.tracked && below.acq_marked == 0 && below.rise < 0 && below.armed < 0,
          "low end: TRACK, and neither flag nor arming in ACQ or 40 cycles of TRACK");
    check(low.window_register() == WINDOW_LOW, "low end: WINDOW reads low alone");
    const WindowDrift in = window_drift(low, -50e3, p.window_low_v + 0.1, WINDOW_LOW);
    std::printf("  low end: drift of %.1f MHz over %ld cycles to %.3f V\n", 50e3 * (in.cycles - 20) / 1e6,
                in.cycles - 20, low.vctrl());
    check(in.flag < 0 && low.window_register() == WINDOW_ARMED, "low end: a drift inside arms the flag");
    const WindowDrift out = window_drift(low, 50e3, p.window_low_v - margin, WINDOW_LOW);
    std::printf("  low end: back below after %ld cycles, flag %ld cycles after the level\n", out.level,
                out.flag - out.level);
    check(out.level > 0 && out.flag - out.level == level_run, "low end: flag 16 cycles after the level");
    check(low.window_register() == (WINDOW_LOW | WINDOW_EDGE | WINDOW_ARMED),
          "low end: WINDOW reads low, edge and armed");
    low.write(WINDOW, WINDOW_EDGE);
    low.cycle();
    check(low.window(), "low end: a clear while the level lasts leaves the flag set");
    const WindowDrift back = window_drift(low, -50e3, p.window_low_v + 0.1, WINDOW_LOW);
    check(low.state() == TRACK && !low.lol() && low.window_register() == (WINDOW_EDGE | WINDOW_ARMED),
          "low end: after a drift inside, still TRACK without lol, flag held, live bits 0");
    std::printf("  low end: drift of %.1f MHz over %ld cycles to %.3f V\n", 50e3 * (back.cycles - 20) / 1e6,
                back.cycles - 20, low.vctrl());
    low.write(WINDOW, 0x03);
    check(low.window(), "low end: writing the live bits leaves the flag");
    low.write(WINDOW, WINDOW_EDGE);
    low.cycles(100);
    check(!low.window() && low.window_register() == WINDOW_ARMED, "low end: flag cleared by writing one, still armed");

    // First lock above the high threshold, then inside, out again and a restart
    Harness high(held(p, lock_v(high_band)));
    const WindowRun above = window_run(high, high_band, cal.trim, 40);
    std::printf("  high end: flag %ld and armed %ld cycles into TRACK, %ld ACQ cycles with either\n", above.rise,
                above.armed, above.acq_marked);
    check(above.tracked && above.acq_marked == 0 && above.rise < 0 && above.armed < 0,
          "high end: TRACK, and neither flag nor arming in ACQ or 40 cycles of TRACK");
    check(high.window_register() == WINDOW_HIGH, "high end: WINDOW reads high alone");
    const WindowDrift down = window_drift(high, 50e3, p.window_high_v - 0.1, WINDOW_HIGH);
    check(down.flag < 0 && high.window_register() == WINDOW_ARMED, "high end: a drift inside arms the flag");
    const WindowDrift up = window_drift(high, -50e3, p.window_high_v + margin, WINDOW_HIGH);
    std::printf("  high end: inside after %ld cycles, back above after %ld, flag %ld cycles after the level\n",
                down.cycles - 20, up.level, up.flag - up.level);
    check(up.level > 0 && up.flag - up.level == level_run, "high end: flag 16 cycles after the level");
    check(high.window_register() == (WINDOW_HIGH | WINDOW_EDGE | WINDOW_ARMED),
          "high end: WINDOW reads high, edge and armed");
    high.write(CTRL, 0x33);
    high.cycle();
    check(!high.window() && high.state() != TRACK, "high end: restart clears the flag");
    high.cycles(2);
    check((high.window_register() & WINDOW_ARMED) == 0 && high.controls().preset,
          "high end: the preset after the restart clears the arming");
}

// FIRST LOCK THROUGH THE SLOW PATH'S SETTLING
// A cold start, then TRACK until the slow path has brought vctrl back to a quarter of its
// first lock's distance from the integrator's reference, within five of the slow path's time
// constants (Kvco Ts / Ks at the first lock). WINDOW.edge and the pin must stay 0 in every
// cycle, and the flag must be armed by the end. Without the slow path vctrl holds its first
// lock, so 2000 cycles of TRACK are watched, and the flag is armed only if that lock lies
// inside the window. A case that stands for a first lock below vlow says so, and checks it.
constexpr long fixed_watch = 2000;

void window_settle(const std::string& name, const Parameters& base, double shift, double start_cycles,
                   bool below = false)
{
    ++cases;
    const Parameters p = windowed(shifted(base, shift));
    std::printf("case %s: cold start with every band %+.2f MHz on %s, TRACK through the slow path's settling%s\n",
                name.c_str(), shift / 1e6, base.corner.c_str(),
                base.window_known() ? "" : ", thresholds at 0.333 and 0.611 of vdd");
    const std::string on = format(" with every band %+.2f MHz on ", shift / 1e6) + base.corner;
    Harness harness(p, start_cycles, ReferencePlan(), false);
    harness.reset();
    harness.write(CTRL, 0x01);
    const bool reached = harness.run_until(TRACK, 25000);
    check(reached, "reaches TRACK" + on);
    if (!reached)
        return;

    const int band = harness.controls().band;
    const double locked = harness.time();
    const double entry = harness.vctrl();
    const double reference = p.slow.present ? p.slow.reference : std::numeric_limits<double>::quiet_NaN();
    const double tau = p.slow.present ? samdip::band_curve(p, band).slope(entry) * p.slow.time / p.slow.gain : 0.0;
    const long limit = p.slow.present ? std::lround(5 * tau * p.fref) : fixed_watch;
    long armed = -1, flagged = -1, settled = -1, outside = 0, i = 0;
    while (i < limit && settled < 0) {
        harness.cycle();
        ++i;
        const int bits = harness.window_register();
        if (armed < 0 && (bits & WINDOW_ARMED))
            armed = i;
        if (flagged < 0 && ((bits & WINDOW_EDGE) || harness.window()))
            flagged = i;
        if (harness.state() != TRACK || harness.lol())
            ++outside;
        if (p.slow.present && std::fabs(harness.vctrl() - reference) <= 0.25 * std::fabs(entry - reference))
            settled = i;
    }
    const double period = 1 / p.fref;
    const double slow_margin = p.slow.present ? std::min(harness.vslow() - p.slow.min, p.slow.max - harness.vslow())
                                              : std::numeric_limits<double>::quiet_NaN();
    std::printf("  band %d, %+.3f steps at mid, TRACK at %.2f us with vctrl %.4f V (thresholds %.4f and %.4f V)\n",
                band, band_error(p, band), locked * 1e6, entry, p.window_low_v, p.window_high_v);
    if (p.slow.present)
        std::printf("  slow path time constant %.2f ms; %s after %.3f ms of TRACK, vctrl %.4f V, vslow %.4f V "
                    "(%.0f mV from its nearer end); armed %s; flag %s\n",
                    tau * 1e3, settled > 0 ? "settled" : "not settled", i * period * 1e3, harness.vctrl(),
                    harness.vslow(), slow_margin * 1e3,
                    armed > 0 ? format("%.2f us into TRACK", armed * period * 1e6).c_str() : "never",
                    flagged > 0 ? format("%.2f us into TRACK", flagged * period * 1e6).c_str() : "never");
    else
        std::printf("  no slow path, %ld cycles of TRACK; armed %s; flag %s\n", i,
                    armed > 0 ? format("%.0f cycles into TRACK", armed).c_str() : "never",
                    flagged > 0 ? format("%.0f cycles into TRACK", flagged).c_str() : "never");

    if (below)
        check(entry < p.window_low_v, "first lock below the low threshold" + on);
    check(flagged < 0, "WINDOW.edge and the pin stay 0 through TRACK" + on);
    check(outside == 0, "TRACK throughout without lol" + on);
    if (p.slow.present) {
        check(settled > 0, "vctrl within a quarter of its first offset from mid within five time constants" + on);
        check(armed > 0, "flag armed by the end" + on);
    } else {
        const bool inside = entry > p.window_low_v && entry < p.window_high_v;
        check((armed > 0) == inside, "without the slow path, armed exactly when the first lock lies inside" + on);
    }
}

// ARMING BY TIME
// The logic alone, with fbclk at the reference rate, far low and vctrl held below the low
// threshold from the start, so vctrl never comes inside. The flag must be armed exactly
// 2^22 cycles after the preset lets go of vslow and rise on the next cycle, since the level
// has lasted throughout, and a restart must clear both.
void window_settle_limit(const Parameters& base)
{
    ++cases;
    std::printf("case window_settle_limit: the logic alone in TRACK with vctrl held below the low threshold\n");
    const Parameters p = windowed(base);
    const double period = 1 / p.fref;
    samdip::LogicController logic;
    logic.use_window(p);
    logic.start({{BAND_REG, 8}, {TRIM_REG, 8}, {CTRL, 0x31}});
    logic.sense_vctrl(p.window_low_v - 0.05);
    long cycle = 0;
    auto tick = [&]() {
        const double time = cycle * period;
        logic.clock_ref(true, time);
        logic.clock_fb(true, time + 0.2 * period);
        logic.clock_ref(false, time + 0.5 * period);
        logic.clock_fb(false, time + 0.7 * period);
        ++cycle;
    };

    // Both flags are sticky, so a read every 1024 cycles sees an early one
    long released = -1, tracked = -1, armed = -1, flagged = -1, left = -1;
    while (cycle < settle_limit + 5000 && (armed < 0 || flagged < 0 || cycle < armed + 64)) {
        tick();
        if (released < 0 && !logic.outputs().preset)
            released = cycle;
        if (tracked < 0 && logic.state() == TRACK)
            tracked = cycle;
        if (tracked >= 0 && left < 0 && (logic.state() != TRACK || logic.lol()))
            left = cycle;
        if (cycle % 1024 == 0 || (released >= 0 && cycle >= released + settle_limit - 64)) {
            const int bits = logic.read(WINDOW);
            if (armed < 0 && (bits & WINDOW_ARMED))
                armed = cycle;
            if (flagged < 0 && (bits & WINDOW_EDGE))
                flagged = cycle;
        }
    }
    const int bits = logic.read(WINDOW);
    std::printf("  preset released at cycle %ld, TRACK at %ld, armed %ld cycles after the release, flag %ld after the "
                "arming, WINDOW 0x%02x\n",
                released, tracked, armed - released, flagged - armed, bits);
    check(tracked > 0 && left < 0, "TRACK without lol throughout");
    check(released > 0 && armed - released == settle_limit, "armed exactly 2^22 cycles after the preset's release");
    check(armed > 0 && flagged == armed + 1, "flag on the cycle after the arming");
    check(bits == (WINDOW_LOW | WINDOW_EDGE | WINDOW_ARMED), "WINDOW reads low, edge and armed");

    logic.post(CTRL, 0x33);
    for (int k = 0; k < 10; ++k)
        tick();
    check(logic.state() == BIAS && logic.read(WINDOW) == WINDOW_LOW, "restart clears the flag and the arming");
}

}  // namespace

// The first parameter file is the nominal corner, which the cases that need one corner use.
// --drift A B and --drift-beyond A B give the ramp's file pairs; --drift-only runs their
// ramps alone, without corner files.
int main(int argc, char** argv)
{
    bool dense = false;
    bool drift_only = false;
    std::vector<Parameters> corners;
    std::vector<DriftPair> pairs;
    try {
        for (int k = 1; k < argc; ++k) {
            const std::string argument = argv[k];
            if (argument == "--dense") {
                dense = true;
            } else if (argument == "--drift-only") {
                drift_only = true;
            } else if (argument == "--drift" || argument == "--drift-beyond") {
                if (k + 2 >= argc)
                    throw samdip::ModelError(argument + " needs two parameter files");
                const std::string from = argv[k + 1], to = argv[k + 2];
                pairs.push_back({file_name(from), file_name(to), samdip::read_parameters(from),
                                 samdip::read_parameters(to), argument == "--drift-beyond"});
                samdip::check_drift_pair(pairs.back().from, pairs.back().to, to);
                k += 2;
            } else {
                corners.push_back(samdip::read_parameters(argument));
            }
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic-bench: %s\n", error.what());
        return 2;
    }
    if (drift_only ? pairs.empty() || !corners.empty() || dense : corners.empty()) {
        std::fprintf(stderr, "usage: logic-bench [--dense] PARAMS... [--drift A B] [--drift-beyond A B]\n"
                             "       logic-bench --drift-only [--drift A B] [--drift-beyond A B]\n");
        return 2;
    }

    if (drift_only) {
        for (const DriftPair& pair : pairs)
            drift_ramp(pair);
        std::printf("failures = %d\n", failures);
        std::printf("cases = %d\n", cases);
        return failures == 0 ? 0 : 1;
    }

    // The dense sweep alone, 175 points a file
    if (dense) {
        for (const Parameters& p : corners)
            kcal_sweep(p, true);
        std::printf("failures = %d\n", failures);
        std::printf("cases = %d\n", cases);
        return failures == 0 ? 0 : 1;
    }

    const Parameters& nominal = corners.front();
    bench_arithmetic(nominal);
    for (const Parameters& p : corners)
        cold_start(p);
    std::vector<EdgeShift> deepest;
    for (const Parameters& p : corners)
        deepest.push_back(band_edge(p));
    for (const Parameters& p : corners)
        kcal_sweep(p, false);
    cal_fail_gain(nominal);
    cal_fail_band(nominal);
    cal_fail_window(nominal);
    fail_threshold(nominal);
    lol_jump(nominal);
    lol_count(nominal);
    acq_timeout(nominal);
    registers(nominal);
    start_phases(nominal);
    dual_reentry(nominal);
    for (const Parameters& p : corners)
        for (double duty : {0.40, 0.44, 0.56, 0.60})
            duty_start(p, duty);
    duty_lol(nominal);
    ref_stop(nominal);
    fb_stop(nominal);
    duty_table(corners);
    for (const Parameters& p : corners)
        locked_phase(p);
    far_flicker(nominal);
    lockcfg_lower(nominal);
    window_flag(nominal);
    window_settle_limit(nominal);
    for (std::size_t k = 0; k < corners.size(); ++k)
        window_settle("window_band_edge_" + corners[k].corner, corners[k], deepest[k].shift, deepest[k].start_cycles);
    const auto slow_corner = std::find_if(corners.begin(), corners.end(),
                                          [](const Parameters& p) { return p.corner == "ss_hot"; });
    // Band 4 lies 0.97 of a step above 3.2 GHz at mid at -63 MHz and 0.98 at -62.5 MHz,
    // where the first lock sits below vlow
    if (slow_corner != corners.end()) {
        window_settle("window_first_lock_ss_hot", *slow_corner, -63e6, 0.0);
        window_settle("window_first_lock_ss_hot_deeper", *slow_corner, -62.5e6, 0.0, true);
    } else
        check(false, "window_first_lock_ss_hot needs the ss_hot parameter file");
    for (const DriftPair& pair : pairs)
        drift_ramp(pair);
    check(Harness::violations == 0, "outputs agree with the state in every cycle of every case");
    if (Harness::violations != 0)
        std::printf("  %ld cycles with outputs that disagree with the state\n", Harness::violations);

    std::printf("failures = %d\n", failures);
    std::printf("cases = %d\n", cases);
    return failures == 0 ? 0 : 1;
}
