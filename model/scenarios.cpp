#include "model.hpp"

#include <algorithm>
#include <cmath>

namespace samdip {

// LOCK TIME
// Measured from the release to the first cycle after the last one outside the band
// around the settled value, the mean of the run's last microsecond.

double lock_time(const std::vector<PhaseRecord>& phase, double release, double band, double& settled)
{
    if (phase.size() < 2 || !std::isfinite(release))
        throw ModelError("lock run has no release or too few cycles");
    const double last = phase.back().time;
    if (last - release < 2e-6)
        throw ModelError("lock run is shorter than 2 us after the release");

    double sum = 0.0;
    int count = 0;
    for (const PhaseRecord& r : phase)
        if (r.time >= last - 1e-6) {
            sum += r.error;
            ++count;
        }
    settled = sum / count;
    for (const PhaseRecord& r : phase)
        if (r.time >= last - 1e-6 && std::fabs(r.error - settled) > band)
            throw ModelError("lock run did not settle within its last microsecond");

    double locked_from = std::numeric_limits<double>::quiet_NaN();
    for (std::size_t k = 0; k < phase.size(); ++k) {
        if (phase[k].time < release)
            continue;
        if (std::isnan(locked_from))
            locked_from = phase[k].time;
        if (std::fabs(phase[k].error - settled) > band && k + 1 < phase.size())
            locked_from = phase[k + 1].time;
    }
    return locked_from - release;
}

LockCase run_lock_case(const Parameters& p, const Calibration& cal, double error, int phase_index, DetectorMode mode,
                       double duty)
{
    constexpr double run_end = 15e-6;
    constexpr double settled_max = 100e-12;
    const double period = 1.0 / p.fref;

    SequencerPlan plan;
    plan.band = cal.band;
    plan.trim = cal.trim;
    plan.mode = mode;
    plan.period = period;
    Sequencer sequencer(plan);

    EngineStart start;
    start.vctrl = band_curve(p, cal.band).solve(p.ratio * p.fref * (1 + error));
    start.vzero = start.vctrl;
    const Reference reference(20e-9 + phase_index * period / 8, period, duty);

    Engine engine(p, sequencer, reference, start);
    const EngineResult result = engine.run(run_end);
    if (result.reason == StopReason::overload)
        throw ModelError("lock run stopped by VCO overload at " + std::to_string(result.stop_time * 1e6) + " us");

    LockCase lock{error, phase_index, mode, 0.0, 0.0};
    lock.lock_time = lock_time(result.phase, result.release_time, lock_band, lock.settled);
    if (std::fabs(lock.settled) > settled_max)
        throw ModelError("lock run settled at " + std::to_string(lock.settled * 1e12) + " ps, not at zero phase");
    return lock;
}

LockSummary summarize_lock(const std::vector<LockCase>& cases)
{
    LockSummary summary{0.0, 0.0, 0.0, cases};
    for (const LockCase& lock : cases) {
        double& worst = lock.mode == DetectorMode::single ? summary.worst_single : summary.worst_dual;
        worst = std::max(worst, lock.lock_time);
    }
    if (!(summary.worst_single > 0 && summary.worst_dual > 0))
        throw ModelError("lock summary needs single-edge and dual-edge cases");
    summary.speedup_pct = 100 * (summary.worst_single - summary.worst_dual) / summary.worst_single;
    return summary;
}

LockSummary run_lock(const Parameters& p, double duty)
{
    const Calibration cal = calibrate(p);
    std::vector<LockCase> cases;
    for (DetectorMode mode : {DetectorMode::automatic, DetectorMode::single})
        for (double error : {0.01, -0.01})
            for (int phase = 0; phase < 8; ++phase)
                cases.push_back(run_lock_case(p, cal, error, phase, mode, duty));
    return summarize_lock(cases);
}

// SETTLING STEP
// The loop bench's settling run: the oscillator runs free at the preset until the
// release, the first compared reference edge comes early against the predicted
// feedback edge, dual mode ends at a set time and the reference period steps.

StepResult run_step(const Parameters& p, const Calibration& cal, const StepPlan& plan)
{
    const double period = 1.0 / p.fref;
    const double free_run = band_curve(p, cal.band).at(plan.vctrl);
    if (!(free_run > 0))
        throw ModelError("start vctrl gives no oscillation");
    const double fb_period = p.ratio / free_run;

    // First compared edge
    // Given the transistor run's own, the oscillator starts at the phase that puts a
    // feedback edge early after it, so both runs share every reference edge.
    double compared;
    double osc_cycles = 0.0;
    if (plan.compared > 0) {
        if (plan.compared < plan.release || plan.compared > plan.single_from - 20 * period)
            throw ModelError("the compared edge must fall after the release at " + std::to_string(plan.release * 1e6)
                             + " us and 20 cycles before single mode");
        compared = plan.compared;
        const double into = std::fmod(compared + plan.early - p.divider_delay, fb_period);
        osc_cycles = p.ratio - into * free_run;
        if (osc_cycles >= p.ratio)
            osc_cycles -= p.ratio;
    } else {
        double fb_edge = p.divider_delay + fb_period;
        while (fb_edge < plan.release + plan.early + period)
            fb_edge += fb_period;
        compared = fb_edge - plan.early;
    }
    double first = compared;
    while (first - period >= plan.first_ref)
        first -= period;

    Reference reference(first, period);
    reference.step_period(plan.step_at, period * plan.step_ratio);

    // The start vctrl is held through the preset switch until the release.
    Parameters held = p;
    held.preset = {plan.vctrl, plan.vctrl, plan.vctrl};

    SequencerPlan sequence;
    sequence.band = cal.band;
    sequence.trim = cal.trim;
    sequence.release_at = compared - 1.5 * period;
    sequence.mode = DetectorMode::dual;
    sequence.single_from = plan.single_from;
    sequence.period = period;
    sequence.preset_first = true;
    Sequencer sequencer(sequence);

    EngineStart start;
    start.vctrl = plan.vctrl;
    start.vzero = plan.vctrl;
    start.osc_cycles = osc_cycles;
    Engine engine(held, sequencer, reference, start);
    EngineResult run = engine.run(plan.end);
    if (run.reason == StopReason::overload)
        throw ModelError("step run stopped by VCO overload at " + std::to_string(run.stop_time * 1e6) + " us");

    StepResult result{};
    result.phase = run.phase;
    result.compared = compared;
    result.events = run.events;

    auto window = [&run](double from, double to, double& mean, double& wander) {
        double sum = 0.0;
        int count = 0;
        for (const PhaseRecord& r : run.phase)
            if (r.time >= from && r.time <= to) {
                sum += r.error;
                ++count;
            }
        if (count < 2)
            throw ModelError("fewer than two reference cycles in a step window");
        mean = sum / count;
        wander = 0.0;
        for (const PhaseRecord& r : run.phase)
            if (r.time >= from && r.time <= to)
                wander = std::max(wander, std::fabs(r.error - mean));
    };
    double end_wander;
    window(1.8e-6, 2.0e-6, result.mean_before, result.wander_before);
    window(plan.end - 0.1e-6, plan.end, result.mean_end, end_wander);

    result.start_error = std::numeric_limits<double>::quiet_NaN();
    for (const PhaseRecord& r : run.phase)
        if (r.time > compared - 1e-9) {
            result.start_error = r.error;
            break;
        }
    return result;
}

}  // namespace samdip
