#include "harness.hpp"

#include <cmath>
#include <random>

using namespace samdip;

long Harness::violations = 0;

// The logic, with far held low or made random on request, and the engine that runs it
struct Harness::Bench : Controller {
    LogicController logic;
    bool far_low = false;
    bool far_seen = false;
    double flicker = -1.0;
    std::mt19937 random;
    std::unique_ptr<Engine> engine;

    void clock_ref(bool level, double time) override { logic.clock_ref(level, time); }
    void clock_fb(bool level, double time) override { logic.clock_fb(level, time); }
    void sense_vctrl(double vctrl) override { logic.sense_vctrl(vctrl); }
    void set_far(bool far) override
    {
        // The flicker stands for a dual-mode offset on far's threshold, so it stops with dual
        if (flicker >= 0 && logic.outputs().dual)
            far = std::bernoulli_distribution(flicker)(random);
        far_seen = far && !far_low;
        logic.set_far(far_seen);
    }
    ControlOutputs outputs() const override { return logic.outputs(); }
};

Harness::Harness(const Parameters& parameters, double start_cycles, const ReferencePlan& plan, bool record)
    : parameters_(parameters), bench_(std::make_unique<Bench>()), period_(1 / parameters.fref)
{
    Reference reference(0.25 * period_, period_, plan.duty);
    if (plan.stop_from >= 0)
        reference.stop(plan.stop_from, plan.stop_to);
    EngineStart start;
    start.vctrl = start.vzero = parameters_.preset[1];
    start.osc_cycles = start_cycles;
    start.stop_on_overload = false;
    start.record = record;
    bench_->logic.use_window(parameters_);
    bench_->engine = std::make_unique<Engine>(parameters_, *bench_, reference, start);
    controls_ = bench_->logic.outputs();
}

Harness::~Harness() = default;

const LogicController& Harness::logic() const { return bench_->logic; }

void Harness::reset()
{
    bench_->logic.hold_reset(true);
    cycles(4);
    bench_->logic.hold_reset(false);
    cycles(4);
}

void Harness::cycle()
{
    bench_->engine->advance(time_ + 0.5 * period_);
    ++cycle_;
    sample();
    bench_->engine->advance(time_ + period_);
    time_ += period_;
}

void Harness::cycles(long count)
{
    for (long i = 0; i < count; ++i)
        cycle();
}

bool Harness::run_until(int target, long limit)
{
    for (long i = 0; i < limit; ++i) {
        if (state() == target)
            return true;
        cycle();
    }
    return state() == target;
}

void Harness::write(int address, int data)
{
    bench_->logic.post(address, data);
    cycle();
}

void Harness::sample()
{
    controls_ = bench_->logic.outputs();
    const int now = state();
    check_outputs(now);
    if (now != last_state_) {
        transitions_.push_back({cycle_, last_state_, now});
        last_state_ = now;
    }
}

double Harness::phase_error() const { return bench_->engine->last_error(); }
double Harness::release_time() const { return bench_->engine->release_time(); }
void Harness::shift(double hertz) { bench_->engine->shift_frequency(hertz); }
void Harness::break_pump() { bench_->engine->open_pump(true); }
void Harness::stop_feedback(bool stopped) { bench_->engine->stop_feedback(stopped); }
double Harness::vctrl() const { return bench_->engine->vctrl(); }
double Harness::vslow() const { return bench_->engine->vslow(); }
bool Harness::pump_en() const { return bench_->logic.outputs().pump_en; }

void Harness::hold_far_low()
{
    bench_->far_low = true;
    bench_->logic.set_far(false);
}

void Harness::flicker_far(double probability, unsigned seed)
{
    bench_->flicker = probability;
    bench_->random.seed(seed);
}

bool Harness::far() const { return bench_->far_seen; }

void Harness::check_outputs(int now)
{
    const ControlOutputs& c = controls_;
    const bool band_override = (read(CTRL) & 0x10) != 0;
    // The watchdog clears locked and pump_en before the sequencer sees the stop, and the
    // sequencer then holds the pump with the preset off until the reference is back.
    const bool lost = (read(CLOCKS) & REF_LOST) != 0;
    const bool held = !c.pump_en && !c.preset && (now == ACQ || lost);
    bool good = c.pd == (now == OFF) && c.fast == (now == BIAS)
             && (locked() == (now == TRACK) || (lost && !locked()))
             && cal_fail() == (now == FAIL) && (c.preset == !c.pump_en || held) && c.plev <= 1;
    good = good && (!c.pump_en || now == ACQ || now == TRACK) && (!c.dual || c.pump_en);
    good = good && (now == KCAL || now == ACQ || c.plev == 0);
    good = good && (now != BIAS || band_override || c.band == 8);
    if (!good)
        ++violations;
}

long Harness::entered(int target, int occurrence) const
{
    int seen = 0;
    for (const Transition& transition : transitions_)
        if (transition.to == target && seen++ == occurrence)
            return transition.cycle;
    return -1;
}

long Harness::time_in(int target, int occurrence) const
{
    int seen = 0;
    for (std::size_t i = 0; i < transitions_.size(); ++i) {
        if (transitions_[i].to != target || seen++ != occurrence)
            continue;
        for (std::size_t j = i + 1; j < transitions_.size(); ++j)
            if (transitions_[j].from == target)
                return transitions_[j].cycle - transitions_[i].cycle;
        return -1;
    }
    return -1;
}
