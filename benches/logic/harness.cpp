#include "harness.hpp"

#include "Vsamdip_ctrl.h"
#include "verilated.h"

long Harness::violations = 0;

Harness::Harness(Plant& plant)
    : plant_(plant), context_(std::make_unique<VerilatedContext>()),
      top_(std::make_unique<Vsamdip_ctrl>(context_.get()))
{
    top_->clk = 0;
    top_->fbclk = 0;
    top_->__SYM__far = 0;
    top_->reg_we = 0;
    top_->reg_addr = 0;
    top_->reg_wdata = 0;
    top_->rst_n = 1;
    top_->eval();
}

Harness::~Harness()
{
    top_->final();
}

void Harness::reset()
{
    top_->rst_n = 0;
    top_->eval();
    cycles(4);
    top_->rst_n = 1;
    top_->eval();
    cycles(4);
}

void Harness::half_cycle()
{
    const double end = time_ + half_period_;
    events_.clear();
    plant_.advance(end, controls_, events_);
    for (const PlantEvent& event : events_) {
        if (event.kind == PlantEvent::Kind::fbclk)
            top_->fbclk = event.level;
        else
            top_->__SYM__far = event.level;
        top_->eval();
    }
    time_ = end;
    top_->clk = !top_->clk;
    top_->eval();
}

void Harness::sample()
{
    controls_.pd = top_->pd;
    controls_.fast = top_->fast;
    controls_.band = top_->band;
    controls_.trim = top_->trim;
    controls_.dual = top_->dual;
    controls_.pump_en = top_->pump_en;
    controls_.preset = top_->preset;
    controls_.plev = top_->plev;

    const int now = state();
    check_outputs(now);
    if (now != last_state_) {
        transitions_.push_back({cycle_, last_state_, now});
        last_state_ = now;
    }
}

void Harness::cycle()
{
    half_cycle();
    ++cycle_;
    sample();
    half_cycle();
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
    top_->reg_addr = address;
    top_->reg_wdata = data;
    top_->reg_we = 1;
    top_->eval();
    cycle();
    top_->reg_we = 0;
    top_->eval();
}

int Harness::read(int address)
{
    const int saved = top_->reg_addr;
    top_->reg_addr = address;
    top_->eval();
    const int data = top_->reg_rdata;
    top_->reg_addr = saved;
    top_->eval();
    return data;
}

void Harness::check_outputs(int now)
{
    const LoopControls& c = controls_;
    const bool band_override = (read(CTRL) & 0x10) != 0;
    bool good = c.pd == (now == OFF) && c.fast == (now == BIAS) && bool(top_->locked) == (now == TRACK)
             && bool(top_->cal_fail) == (now == FAIL) && c.preset == !c.pump_en && c.plev != 3;
    good = good && (!c.pump_en || now == ACQ || now == TRACK) && (!c.dual || c.pump_en);
    good = good && (now == KCAL ? c.plev != 0 : (now == ACQ || c.plev == 0));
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

bool Harness::locked() const { return top_->locked; }
bool Harness::lol() const { return top_->lol; }
bool Harness::cal_fail() const { return top_->cal_fail; }
