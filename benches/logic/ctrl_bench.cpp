#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

#include "harness.hpp"
#include "plant.hpp"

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
constexpr long kcal_cycles = 2 * (256 + 4096);
constexpr long acq_preset = 128;
constexpr long acq_limit = 2000;
constexpr long quiet_default = 448;

// Band whose frequency at the mid ladder level is nearest 3.2 GHz
int ideal_band(const SimplePlant& plant)
{
    const double mid = 0.47 * plant.parameters().vdd;
    int best = 0;
    for (int band = 1; band < 16; ++band)
        if (std::fabs(plant.frequency(band, mid) - 3.2e9) < std::fabs(plant.frequency(best, mid) - 3.2e9))
            best = band;
    return best;
}

// Phase error over the last cycles of a run in TRACK, worst magnitude
double track_phase_error(Harness& harness, const SimplePlant& plant, long count)
{
    double worst = 0.0;
    for (long i = 0; i < count; ++i) {
        harness.cycle();
        worst = std::max(worst, std::fabs(plant.phase_error()));
    }
    return worst;
}

// COLD START TO LOCK
void cold_start(const char* name, double kvco, double vdd, double offset)
{
    ++cases;
    std::printf("case %s: Kvco %.0f MHz/V, VDD %.2f V, band offset %.0f MHz\n", name, kvco / 1e6, vdd,
                offset / 1e6);
    SimplePlantParameters parameters;
    parameters.kvco = kvco;
    parameters.vdd = vdd;
    parameters.offset = offset;
    SimplePlant plant(parameters);
    Harness harness(plant);
    harness.reset();
    harness.write(CTRL, 0x01);

    const bool reached = harness.run_until(TRACK, 20000);
    check(reached, "reaches TRACK within 200 us");
    if (!reached)
        return;
    const double worst = track_phase_error(harness, plant, 2000);
    const int band = harness.controls().band;
    const int trim = harness.controls().trim;
    const double ratio = gain_ratio(trim, vdd, kvco);
    const double mid = 0.47 * vdd;
    const double band_error = (plant.frequency(band, mid) - 3.2e9) / parameters.band_step;
    std::printf("  band %d (ideal %d, %+.2f steps at mid), trim %d, K ratio %.4f, KCAL %d\n", band,
                ideal_band(plant), band_error, trim, ratio, harness.read(KCAL_REG));
    std::printf("  cycles: BIAS %ld, BAND %ld, KCAL %ld, ACQ %ld; worst phase error in TRACK %.1f ps\n",
                harness.time_in(BIAS), harness.time_in(BAND), harness.time_in(KCAL), harness.time_in(ACQ),
                worst * 1e12);

    check(harness.time_in(BIAS) == bias_cycles, "BIAS lasts 200 cycles");
    check(harness.time_in(BAND) == band_cycles, "BAND lasts 1530 cycles");
    check(harness.time_in(KCAL) == kcal_cycles, "KCAL lasts 8704 cycles");
    check(harness.time_in(ACQ) >= acq_preset + quiet_default && harness.time_in(ACQ) < acq_limit,
          "ACQ lasts from 576 to 1999 cycles");
    check(std::fabs(band_error) <= 0.6, "band within 0.6 of a step of 3.2 GHz at mid");
    check(std::fabs(ratio - 1.0) <= 0.06, "K within 6% of its target");
    check(worst < 0.1e-9, "phase error in TRACK under 100 ps");
    check(harness.locked() && !harness.lol() && !harness.cal_fail(), "locked, no lol, no cal_fail");
    check(!harness.controls().dual && harness.controls().pump_en && !harness.controls().preset,
          "TRACK runs single-edge with the pump on and the preset off");
}

// CALIBRATION SWEEP
void kcal_sweep(bool dense)
{
    ++cases;
    std::printf("case kcal_sweep: Kvco 100 to 220 MHz/V, VDD 1.71 to 1.89 V%s\n", dense ? ", dense" : "");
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
            SimplePlantParameters parameters;
            parameters.kvco = kvco;
            parameters.vdd = vdd;
            parameters.offset = -40e6 + std::fmod(7.3e6 * index, 80e6);   // a different band and count phase at each point
            parameters.start_phase = 0.137 * index;
            ++index;
            SimplePlant plant(parameters);
            Harness harness(plant);
            harness.reset();
            harness.write(CTRL, 0x01);
            const bool reached = harness.run_until(ACQ, 12000);
            const int trim = harness.controls().trim;
            const double ratio = gain_ratio(trim, vdd, kvco);
            ++points;
            worst = std::max(worst, std::fabs(ratio - 1.0));
            const bool good = reached && !harness.cal_fail() && std::fabs(ratio - 1.0) <= 0.06;
            if (!good || std::fabs(ratio - 1.0) > 0.045)
                std::printf("  Kvco %.0f MHz/V, VDD %.3f V: KCAL %d, trim %d, K ratio %.4f%s\n", kvco / 1e6,
                            vdd, harness.read(KCAL_REG), trim, ratio, good ? "" : "  <-");
            check(good, format("K within 6%% at Kvco %.0f MHz/V, VDD %.3f V", kvco / 1e6, vdd));
        }
    }
    std::printf("  %d points, worst K error %.2f%%\n", points, worst * 100.0);
}

// CALIBRATION THAT CANNOT SUCCEED
void safe_state(Harness& harness)
{
    harness.cycles(5000);
    const LoopControls& controls = harness.controls();
    check(harness.state() == FAIL && harness.cal_fail(), "stays in FAIL with cal_fail");
    check(!controls.pd && controls.preset && controls.plev == 0 && !controls.pump_en && !controls.dual
              && !harness.locked(),
          "parked at the mid preset with the pump off");
    check((harness.read(STATUS) & 0x04) != 0, "STATUS shows cal_fail");
}

void cal_fail_gain()
{
    ++cases;
    std::printf("case cal_fail_gain: Kvco 60 MHz/V at 1.80 V, beyond the trim\n");
    SimplePlantParameters parameters;
    parameters.kvco = 60e6;
    parameters.offset = 10e6;
    SimplePlant plant(parameters);
    Harness harness(plant);
    harness.reset();
    harness.write(CTRL, 0x01);
    check(harness.run_until(FAIL, 12000), "KCAL ends in FAIL");
    check(harness.time_in(KCAL) == kcal_cycles, "after the whole of KCAL");
    std::printf("  KCAL %d half cycles, trim %d\n", harness.read(KCAL_REG), harness.controls().trim);
    safe_state(harness);
}

void cal_fail_band()
{
    ++cases;
    std::printf("case cal_fail_band: every band 300 MHz above 3.2 GHz\n");
    SimplePlantParameters parameters;
    parameters.offset = 300e6;
    SimplePlant plant(parameters);
    Harness harness(plant);
    harness.reset();
    harness.write(CTRL, 0x01);
    check(harness.run_until(FAIL, 4000), "BAND ends in FAIL");
    check(harness.entered(KCAL) < 0, "KCAL never runs");
    check(harness.controls().band == 15, "band 15, the slowest, kept");
    safe_state(harness);
}

// LOSS OF LOCK AND RE-ACQUISITION
void lol_jump()
{
    ++cases;
    std::printf("case lol_jump: +1%% frequency jump in TRACK\n");
    SimplePlantParameters parameters;
    parameters.offset = 12e6;
    SimplePlant plant(parameters);
    Harness harness(plant);
    harness.reset();
    harness.write(CTRL, 0x01);
    if (!harness.run_until(TRACK, 20000)) {
        check(false, "reaches TRACK before the jump");
        return;
    }
    harness.cycles(1000);
    const long jump = harness.cycle_count();
    plant.shift(32e6);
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
    check(track_phase_error(harness, plant, 500) < 0.1e-9, "settled again");
    harness.write(STATUS, 0x02);
    check(!harness.lol() && (harness.read(STATUS) & 0x03) == 0x01, "lol cleared by writing one, still locked");
}

// LOSS OF LOCK BY COUNT
// With far held low and the pump open, only the feedback count can see the jump.
void lol_count()
{
    ++cases;
    std::printf("case lol_count: +1%% jump with far held low and the pump open\n");
    SimplePlantParameters parameters;
    parameters.offset = 12e6;
    SimplePlant plant(parameters);
    Harness harness(plant);
    harness.reset();
    harness.write(CTRL, 0x01);
    if (!harness.run_until(TRACK, 20000)) {
        check(false, "reaches TRACK before the jump");
        return;
    }
    harness.cycles(300);
    plant.hold_far_low();
    plant.break_pump();
    harness.cycles(600);
    check(harness.state() == TRACK && !harness.lol(), "no lol while the frequency holds");
    const long jump = harness.cycle_count();
    plant.shift(32e6);
    const bool lost = harness.run_until(ACQ, 520);
    std::printf("  lol after %ld cycles\n", harness.cycle_count() - jump);
    check(lost && harness.lol(), "lol and ACQ within two count windows");
}

// ACQ TIMEOUT
void acq_timeout()
{
    ++cases;
    std::printf("case acq_timeout: pump with no current, band 8 at 12 MHz from lock\n");
    SimplePlantParameters parameters;
    parameters.pump_broken = true;
    parameters.offset = 27.6e6;
    SimplePlant plant(parameters);
    Harness harness(plant);
    harness.reset();
    harness.write(CTRL, 0x01);
    if (!harness.run_until(ACQ, 12000)) {
        check(false, "reaches ACQ");
        return;
    }
    const bool back = harness.run_until(BAND, 2100);
    std::printf("  ACQ lasted %ld cycles\n", harness.time_in(ACQ));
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
void registers()
{
    ++cases;
    std::printf("case registers: reset values, read-only, unmapped, reserved, out of range, restart\n");
    SimplePlantParameters parameters;
    parameters.offset = 12e6;
    SimplePlant plant(parameters);
    Harness harness(plant);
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
    check(harness.time_in(ACQ) >= acq_preset + 200 && harness.time_in(ACQ) < acq_preset + 448,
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
        if (!harness.run_until(target, 20000)) {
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
    check(harness.run_until(TRACK, 20000), "locks after the last restart");

    // Disable
    harness.write(CTRL, 0x00);
    harness.cycles(2);
    check(harness.state() == OFF && harness.controls().pd && !harness.locked(), "enable 0 returns to OFF");
}

// START PHASES AND FREQUENCY ERRORS
// ACQ is started from eight phases at 0 and +-1% error. None may settle at 180 degrees.
void start_phases()
{
    ++cases;
    std::printf("case start_phases: 8 phases at -1%%, 0 and +1%%\n");
    int runs = 0;
    double worst = 0.0;
    for (double error : {-0.01, 0.0, 0.01}) {
        for (int phase = 0; phase < 8; ++phase) {
            SimplePlantParameters parameters;
            parameters.offset = -15e6 + error * 3.2e9;   // band 8 sits on 3.2 GHz at mid
            parameters.start_phase = phase / 8.0;
            SimplePlant plant(parameters);
            Harness harness(plant);
            harness.reset();
            harness.write(CTRL, 0x31);
            const bool locked = harness.run_until(TRACK, 3000);
            const double settled = locked ? track_phase_error(harness, plant, 1000) : 1.0;
            worst = std::max(worst, settled);
            ++runs;
            if (!locked || settled > 0.1e-9)
                std::printf("  error %+.0f%%, phase %d/8: %s, phase error %.3f ns\n", error * 100, phase,
                            locked ? "locked" : "no lock", settled * 1e9);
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
void dual_reentry()
{
    ++cases;
    std::printf("case dual_reentry: from TRACK with the feedback leading and lagging\n");
    for (double leakage : {-1e-6, 1e-6}) {
        SimplePlantParameters parameters;
        parameters.offset = -15e6;
        parameters.leakage = leakage;
        SimplePlant plant(parameters);
        Harness harness(plant);
        harness.reset();
        harness.write(CTRL, 0x31);
        if (!harness.run_until(TRACK, 3000)) {
            check(false, format("locks with %+.0f uA of leakage", leakage * 1e6));
            continue;
        }
        harness.cycles(1500);
        const double single = plant.phase_error();
        harness.write(CTRL, 0x35);
        double worst = 0.0;
        for (int i = 0; i < 1500; ++i) {
            harness.cycle();
            worst = std::max(worst, std::fabs(plant.phase_error() - single));
        }
        const double dual = plant.phase_error();
        check(harness.state() == TRACK && !harness.lol() && worst < 0.2e-9,
              format("mode write to dual keeps lock with %+.0f uA of leakage", leakage * 1e6));

        harness.write(CTRL, 0x31);
        harness.cycles(1500);
        plant.shift(32e6);
        const bool relocked = harness.run_until(ACQ, 300) && harness.run_until(TRACK, 2000);
        harness.cycles(1500);
        const double again = plant.phase_error();
        std::printf("  leakage %+.0f uA: phase error %.1f ps single, %.1f ps dual (worst move %.1f ps), "
                    "%.1f ps after the jump\n",
                    leakage * 1e6, single * 1e12, dual * 1e12, worst * 1e12, again * 1e12);
        check(relocked && std::fabs(again - single) < 0.2e-9,
              format("re-acquires at the same point after a jump with %+.0f uA of leakage", leakage * 1e6));
    }
}

}  // namespace

int main(int argc, char** argv)
{
    // The dense sweep alone, 175 points
    if (argc > 1 && std::string(argv[1]) == "--dense") {
        kcal_sweep(true);
        std::printf("failures = %d\n", failures);
        std::printf("cases = %d\n", cases);
        return failures == 0 ? 0 : 1;
    }

    cold_start("cold_nominal", 150e6, 1.80, 12e6);
    cold_start("cold_slow", 100e6, 1.71, -20e6);
    cold_start("cold_fast", 220e6, 1.89, 41e6);
    kcal_sweep(false);
    cal_fail_gain();
    cal_fail_band();
    lol_jump();
    lol_count();
    acq_timeout();
    registers();
    start_phases();
    dual_reentry();
    check(Harness::violations == 0, "outputs agree with the state in every cycle of every case");
    if (Harness::violations != 0)
        std::printf("  %ld cycles with outputs that disagree with the state\n", Harness::violations);

    std::printf("failures = %d\n", failures);
    std::printf("cases = %d\n", cases);
    return failures == 0 ? 0 : 1;
}
