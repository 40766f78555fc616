#include "logic.hpp"

#include <cmath>
#include <cstdio>

namespace samdip {

namespace {

constexpr double first_rise = 5e-9;
constexpr double lock_run = 15e-6;              // after the release
constexpr double settled_max = 100e-12;
constexpr double startup_limit = 400e-6;

std::vector<RegisterWrite> override_writes(const Calibration& cal, DetectorMode mode)
{
    return {{reg_band, cal.band},
            {reg_trim, cal.trim},
            {reg_ctrl, ctrl_enable | ctrl_band_override | ctrl_trim_override | ctrl_mode(mode)}};
}

// Every ladder level at the start vctrl, so ACQ's preset holds the oscillator there
Parameters held_at(const Parameters& p, double vctrl)
{
    Parameters held = p;
    held.preset = {vctrl, vctrl, vctrl};
    return held;
}

// The band register shows its reset code until the first reference edge takes the
// written override. The oscillator runs on the written band from the start, so the
// start phase is the one aligned_start gives and the run needs no other band's curve.
class WrittenBand : public Controller {
public:
    WrittenBand(LogicController& logic, int band) : logic_(logic), band_(band) {}

    void clock_ref(bool level, double time) override
    {
        logic_.clock_ref(level, time);
        clocked_ = clocked_ || level;
    }
    void clock_fb(bool level, double time) override { logic_.clock_fb(level, time); }
    void set_far(bool far) override { logic_.set_far(far); }
    void sense_vctrl(double vctrl) override { logic_.sense_vctrl(vctrl); }
    ControlOutputs outputs() const override
    {
        ControlOutputs out = logic_.outputs();
        if (!clocked_)
            out.band = band_;
        return out;
    }

private:
    LogicController& logic_;
    int band_;
    bool clocked_ = false;
};

}  // namespace

double aligned_start(const Parameters& p, double frequency, double ref_rise, double offset_cycles)
{
    const double at = ref_rise + offset_cycles / p.fref - p.divider_delay;
    double start = std::fmod(-frequency * at, static_cast<double>(p.ratio));
    if (start < 0)
        start += p.ratio;
    return start;
}

// LOCK THROUGH THE LOGIC
// The overrides skip BAND and KCAL, so the release time depends on the logic alone.

double logic_release(const Parameters& p, const Calibration& cal, DetectorMode mode, double duty)
{
    const Parameters held = held_at(p, cal.vctrl_lock);
    LogicController logic;
    logic.use_window(p);
    logic.start(override_writes(cal, mode));
    WrittenBand controller(logic, cal.band);
    EngineStart start;
    start.vctrl = start.vzero = cal.vctrl_lock;
    Engine engine(held, controller, Reference(first_rise, 1 / p.fref, duty), start);
    engine.advance(8e-6);
    const double release = engine.release_time();
    if (std::isnan(release))
        throw ModelError(std::string("logic did not release the pump within 8 us, state ") + state_name(logic.state()));
    return release;
}

LockCase run_logic_lock_case(const Parameters& p, const Calibration& cal, double error, int phase_index,
                             DetectorMode mode, double release, double duty)
{
    const double period = 1 / p.fref;
    const double vctrl = band_curve(p, cal.band).solve(p.ratio * p.fref * (1 + error));
    const Parameters held = held_at(p, vctrl);

    LogicController logic;
    logic.use_window(p);
    logic.start(override_writes(cal, mode));
    WrittenBand controller(logic, cal.band);
    EngineStart start;
    start.vctrl = start.vzero = vctrl;
    start.osc_cycles = aligned_start(p, band_curve(p, cal.band).at(vctrl), release + 0.5 * period, phase_index / 8.0);
    Engine engine(held, controller, Reference(first_rise, period, duty), start);
    const EngineResult result = engine.run(release + lock_run);

    const std::string name = "lock case " + std::to_string(error * 100) + "%, phase " + std::to_string(phase_index)
                           + "/8: ";
    if (result.reason == StopReason::overload)
        throw ModelError(name + "VCO overload at " + std::to_string(result.stop_time * 1e6) + " us");
    if (std::fabs(result.release_time - release) > 1e-12)
        throw ModelError(name + "the pump was released at another time than in the dry run");
    if (logic.state() != state_track || logic.lol() || (mode != DetectorMode::dual && logic.outputs().dual))
        throw ModelError(name + "logic ended in " + state_name(logic.state()) + (logic.lol() ? " with lol" : "")
                         + ", not in TRACK on the expected detector");
    if (logic.outputs().band != cal.band)
        throw ModelError(name + "logic ended on band " + std::to_string(logic.outputs().band) + ", not the written "
                         + std::to_string(cal.band));

    LockCase lock{error, phase_index, mode, 0.0, 0.0};
    lock.lock_time = lock_time(result.phase, result.release_time, lock_band, lock.settled);
    if (std::fabs(lock.settled) > settled_max)
        throw ModelError(name + "settled at " + std::to_string(lock.settled * 1e12) + " ps, not at zero phase");
    return lock;
}

LockSummary run_logic_lock(const Parameters& p, double duty)
{
    const Calibration cal = calibrate(p);
    std::vector<LockCase> cases;
    for (DetectorMode mode : {DetectorMode::automatic, DetectorMode::single}) {
        const double release = logic_release(p, cal, mode, duty);
        for (double error : {0.01, -0.01})
            for (int phase = 0; phase < 8; ++phase)
                cases.push_back(run_logic_lock_case(p, cal, error, phase, mode, release, duty));
    }
    return summarize_lock(cases);
}

// REFERENCE DUTY SWEEP

namespace {

std::string percent(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g%%", value);
    return text;
}

}  // namespace

std::vector<double> duty_points(double from, double to, double step)
{
    constexpr double lowest = 30, highest = 70;
    constexpr int most = 401;
    if (!std::isfinite(from) || !std::isfinite(to) || !std::isfinite(step))
        throw ModelError("duty sweep settings must be numbers");
    if (from < lowest || to > highest)
        throw ModelError("duty sweep must lie within 30 to 70%");
    if (from > to)
        throw ModelError("duty sweep runs from a lower to a higher duty, not from " + percent(from) + " to "
                         + percent(to));
    if (!(step > 0))
        throw ModelError("duty step must be above 0%");

    // The span must be a whole number of steps to within rounding, so that the
    // last point is the given upper duty
    const double span = to - from;
    const double steps = std::round(span / step);
    if (std::fabs(steps * step - span) > 1e-9)
        throw ModelError("duty step " + percent(step) + " does not divide " + percent(from) + " to " + percent(to)
                         + " into whole steps");
    if (steps + 1 > most)
        throw ModelError("duty sweep of " + std::to_string(static_cast<long>(steps + 1)) + " points, at most "
                         + std::to_string(most));

    const int count = static_cast<int>(steps);
    std::vector<double> duties;
    for (int k = 0; k <= count; ++k)
        duties.push_back(k == count ? to : from + k * step);
    return duties;
}

DutySweep summarize_duty(const std::vector<DutyLock>& points)
{
    if (points.empty())
        throw ModelError("duty sweep has no points");
    DutySweep sweep{points, 0, 0.0};
    for (std::size_t k = 0; k < points.size(); ++k) {
        const DutyLock& point = points[k];
        if (!(point.worst_dual > 0 && point.worst_single > 0 && std::isfinite(point.worst_dual)
              && std::isfinite(point.worst_single)))
            throw ModelError("duty sweep has no lock time at " + percent(point.duty_pct));
        const DutyLock& worst = points[sweep.worst];
        if (point.worst_dual > worst.worst_dual
            || (point.worst_dual == worst.worst_dual && point.duty_pct < worst.duty_pct))
            sweep.worst = k;
        sweep.worst_single = std::max(sweep.worst_single, point.worst_single);
    }
    return sweep;
}

DutySweep run_duty_sweep(const Parameters& p, const std::vector<double>& duties)
{
    std::vector<DutyLock> points;
    for (double duty : duties) {
        LockSummary summary;
        try {
            summary = run_logic_lock(p, duty / 100);
        } catch (const ModelError& error) {
            throw ModelError("at " + percent(duty) + " duty, " + error.what());
        }
        points.push_back({duty, summary.worst_dual, summary.worst_single});
    }
    return summarize_duty(points);
}

// COLD START
// From OFF with no overrides: the preset holds vctrl at mid while C1 charges from 0 V.

double StartupResult::time_in(int state) const
{
    for (std::size_t k = 0; k < transitions.size(); ++k)
        if (transitions[k].to == state) {
            for (std::size_t j = k + 1; j < transitions.size(); ++j)
                if (transitions[j].from == state)
                    return transitions[j].time - transitions[k].time;
            return std::numeric_limits<double>::quiet_NaN();
        }
    return std::numeric_limits<double>::quiet_NaN();
}

StartupResult run_startup(const Parameters& p)
{
    const double period = 1 / p.fref;
    LogicController logic;
    logic.use_window(p);
    logic.start({{reg_ctrl, ctrl_enable}});
    EngineStart start;
    start.vctrl = p.preset[1];
    start.vzero = 0.0;
    Engine engine(p, logic, Reference(first_rise, period), start);

    double locked = std::numeric_limits<double>::quiet_NaN();
    for (double end = 1e-6; end <= startup_limit; end += 1e-6) {
        if (engine.advance(end) == StopReason::overload)
            throw ModelError("start-up stopped by VCO overload at " + std::to_string(engine.time() * 1e6) + " us");
        if (std::isnan(locked) && logic.locked())
            locked = logic.transitions().back().time;
        if (logic.state() == state_fail)
            throw ModelError("start-up ended in FAIL with cal_fail");
        if (!std::isnan(locked) && end >= locked + 2e-6)
            break;
    }
    if (std::isnan(locked))
        throw ModelError(std::string("no lock within 400 us, state ") + state_name(logic.state()));
    if (logic.state() != state_track)
        throw ModelError(std::string("start-up left TRACK for ") + state_name(logic.state()));

    StartupResult result{};
    result.transitions = logic.transitions();
    result.enabled = first_rise - period;
    result.locked = locked;
    const ControlOutputs out = logic.outputs();
    result.band = out.band;
    result.trim = out.trim;
    result.kcal = logic.read(reg_kcal);
    const TuningCurve curve = band_curve(p, result.band);
    result.kvco = curve.slope(curve.solve(p.ratio * p.fref));
    result.gain_ratio = p.ip_trim[result.trim] * p.r1 * result.kvco / p.ratio / gain_target;

    const EngineResult run = engine.result();
    std::size_t next = 0;
    int state = state_off;
    for (const PhaseRecord& r : run.phase) {
        while (next < result.transitions.size() && result.transitions[next].time <= r.time)
            state = result.transitions[next++].to;
        result.record.push_back({r.time, state, r.vctrl, r.error});
    }
    return result;
}

// TEMPERATURE AND SUPPLY RAMP

DriftRamp run_drift_ramp(const Parameters& start_end, const Parameters& other_end, const DriftRampPlan& plan,
                         const DriftWatch& watch)
{
    check_drift_pair(start_end, other_end, "drift ramp");
    if (!(plan.settle >= 0 && plan.ramp > 0))
        throw ModelError("drift ramp needs a settling time of at least 0 and a ramp above 0");

    // Cold start at the first end
    const double period = 1 / start_end.fref;
    LogicController logic;
    if (start_end.window_known())
        logic.use_window(start_end);
    logic.start({{reg_ctrl, ctrl_enable}});
    EngineStart start;
    start.vctrl = start_end.preset[1];
    start.vzero = 0.0;
    start.stop_on_overload = false;
    start.record = false;
    Engine engine(start_end, logic, Reference(first_rise, period), start);

    double locked = std::numeric_limits<double>::quiet_NaN();
    for (double end = 1e-6; end <= startup_limit && std::isnan(locked); end += 1e-6) {
        engine.advance(end);
        if (logic.locked())
            locked = logic.transitions().back().time;
        if (logic.state() == state_fail)
            throw ModelError("drift ramp: the cold start ended in FAIL with cal_fail");
    }
    if (std::isnan(locked))
        throw ModelError(std::string("drift ramp: no lock within 400 us, state ") + state_name(logic.state()));

    DriftRamp ramp{};
    ramp.band = logic.outputs().band;
    ramp.trim = logic.outputs().trim;
    ramp.locked = locked;
    ramp.lol_time = std::numeric_limits<double>::quiet_NaN();
    ramp.window_time = std::numeric_limits<double>::quiet_NaN();
    ramp.window_slow_margin = std::numeric_limits<double>::quiet_NaN();

    // Settling in TRACK, on a whole number of periods from the first reference edge
    const long from_cycle = static_cast<long>(std::ceil((engine.time() + plan.settle - first_rise) / period));
    ramp.ramp_from = first_rise + from_cycle * period;
    engine.advance(ramp.ramp_from);
    if (logic.lol())
        throw ModelError("drift ramp: lol rose before the ramp");
    ramp.vctrl_before = ramp.vctrl_low = ramp.vctrl_high = engine.vctrl();
    ramp.vslow_before = ramp.vslow_low = ramp.vslow_high = engine.vslow();
    auto slow_margin = [&engine](const Parameters& p) {
        if (!p.slow.present)
            return std::numeric_limits<double>::quiet_NaN();
        return std::min(engine.vslow() - p.slow.min, p.slow.max - engine.vslow());
    };
    ramp.slow_margin_low = slow_margin(start_end);

    // Ramps out and back. The state is set at the start of every 16th period and at each
    // end, since a retune rebuilds every band's curve and a ramp of 5 slow-path time
    // constants is millions of periods; a step of the state is then under 1e-5 of the way.
    constexpr long retune_every = 16;
    const long steps = static_cast<long>(std::llround(plan.ramp / period));
    Parameters now = start_end;
    double state = 0;
    for (long k = 1; k <= 2 * steps; ++k) {
        if (k % retune_every == 0 || k == steps || k == 2 * steps) {
            state = static_cast<double>(k <= steps ? k : 2 * steps - k) / steps;
            now = drifted(start_end, other_end, state);
            engine.retune(now);
            if (now.window_known())
                logic.use_window(now);
        }
        const double time = ramp.ramp_from + k * period;
        engine.advance(time);

        const DriftSample sample{time, state, engine.vctrl(), engine.vslow(), slow_margin(now)};
        ramp.vctrl_low = std::min(ramp.vctrl_low, sample.vctrl);
        ramp.vctrl_high = std::max(ramp.vctrl_high, sample.vctrl);
        ramp.vslow_low = std::min(ramp.vslow_low, sample.vslow);
        ramp.vslow_high = std::max(ramp.vslow_high, sample.vslow);
        ramp.slow_margin_low = std::min(ramp.slow_margin_low, sample.slow_margin);
        if (logic.lol() && std::isnan(ramp.lol_time))
            ramp.lol_time = time;
        if (now.window_known() && logic.window() && std::isnan(ramp.window_time)) {
            ramp.window_time = time;
            ramp.window_slow_margin = sample.slow_margin;
        }
        if (watch)
            watch(logic, sample);
    }
    return ramp;
}

}  // namespace samdip
