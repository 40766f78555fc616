#include "logic.hpp"

#include "Vsamdip_ctrl.h"
#include "verilated.h"

namespace samdip {

int ctrl_mode(DetectorMode mode)
{
    switch (mode) {
    case DetectorMode::dual:
        return 1 << 2;
    case DetectorMode::single:
        return 2 << 2;
    default:
        return 0;
    }
}

const char* state_name(int state)
{
    static const char* const names[] = {"OFF", "BIAS", "BAND", "KCAL", "ACQ", "TRACK", "FAIL"};
    return state >= 0 && state < 7 ? names[state] : "unknown";
}

struct LogicController::Top {
    VerilatedContext context;
    Vsamdip_ctrl logic{&context};
};

LogicController::LogicController() : top_(std::make_unique<Top>())
{
    Vsamdip_ctrl& t = top_->logic;
    t.clk = 0;
    t.fbclk = 0;
    t.__SYM__far = 0;
    t.vctrl_low = 0;
    t.vctrl_high = 0;
    t.reg_we = 0;
    t.reg_addr = 0;
    t.reg_wdata = 0;
    t.rst_n = 1;
    t.eval();
}

LogicController::~LogicController()
{
    top_->logic.final();
}

// The reset is released on the second clock edge, and each write takes one more.
void LogicController::start(const std::vector<RegisterWrite>& writes)
{
    auto tick = [this]() {
        clock_ref(true, 0.0);
        clock_ref(false, 0.0);
    };
    hold_reset(true);
    tick();
    hold_reset(false);
    for (int k = 0; k < 3; ++k)
        tick();
    for (const RegisterWrite& write : writes) {
        post(write.address, write.data);
        tick();
    }
    cycles_ = 0;
    transitions_.clear();
}

void LogicController::use_window(const Parameters& p)
{
    window_low_ = p.window_low_v;
    window_high_ = p.window_high_v;
}

void LogicController::require_window() const
{
    if (std::isnan(window_low_) || std::isnan(window_high_))
        throw ModelError("the window flag needs window_low_v and window_high_v, which the parameters do not give");
}

bool LogicController::window() const
{
    require_window();
    return top_->logic.window;
}

int LogicController::window_register() const
{
    require_window();
    return read(reg_window);
}

void LogicController::hold_reset(bool held)
{
    top_->logic.rst_n = !held;
    top_->logic.eval();
}

void LogicController::post(int address, int data)
{
    posted_ = true;
    write_ = {address, data};
}

int LogicController::read(int address) const
{
    Vsamdip_ctrl& t = top_->logic;
    const int saved = t.reg_addr;
    t.reg_addr = address;
    t.eval();
    const int data = t.reg_rdata;
    t.reg_addr = saved;
    t.eval();
    return data;
}

bool LogicController::locked() const { return top_->logic.locked; }
bool LogicController::lol() const { return top_->logic.lol; }
bool LogicController::cal_fail() const { return top_->logic.cal_fail; }

void LogicController::clock_ref(bool level, double time)
{
    Vsamdip_ctrl& t = top_->logic;
    const bool writing = level && posted_;
    if (writing) {
        t.reg_addr = write_.address;
        t.reg_wdata = write_.data;
        t.reg_we = 1;
        t.eval();
    }
    t.clk = level;
    t.eval();
    if (!level)
        return;

    if (writing) {
        t.reg_we = 0;
        t.eval();
        posted_ = false;
    }
    ++cycles_;
    const int now = state();
    if (now != state_) {
        transitions_.push_back({time, cycles_, state_, now});
        state_ = now;
    }
}

void LogicController::clock_fb(bool level, double)
{
    top_->logic.fbclk = level;
    top_->logic.eval();
}

void LogicController::set_far(bool far)
{
    top_->logic.__SYM__far = far;
    top_->logic.eval();
}

// Each comparator is a bare threshold, since the model takes vctrl once a reference cycle
// and the hysteresis only matters for a vctrl that sits on a threshold.
void LogicController::sense_vctrl(double vctrl)
{
    Vsamdip_ctrl& t = top_->logic;
    const bool known = !std::isnan(window_low_) && !std::isnan(window_high_);
    t.vctrl_low = known && vctrl < window_low_;
    t.vctrl_high = known && vctrl > window_high_;
    t.eval();
}

ControlOutputs LogicController::outputs() const
{
    const Vsamdip_ctrl& t = top_->logic;
    ControlOutputs out;
    out.pd = t.pd;
    out.fast = t.fast;
    out.band = t.band;
    out.trim = t.trim;
    out.dual = t.dual;
    out.pump_en = t.pump_en;
    out.preset = t.preset;
    out.plev = t.plev;
    return out;
}

}  // namespace samdip
