#include "synthesizer.hpp"

#include <cmath>
#include <cstdio>
#include <deque>
#include <limits>

namespace samdip {

// The logic behind the register queue, and the engine around both
struct Synthesizer::Loop : Controller {
    LogicController logic;
    std::deque<RegisterWrite> writes;
    double last_write = std::numeric_limits<double>::quiet_NaN();
    bool given_edges = false;
    std::unique_ptr<Engine> engine;

    void clock_ref(bool level, double time) override
    {
        const bool taking = level && !writes.empty();
        if (taking)
            logic.post(writes.front().address, writes.front().data);
        logic.clock_ref(level, time);
        if (taking) {
            writes.pop_front();
            last_write = time;
        }
    }
    void clock_fb(bool level, double time) override { logic.clock_fb(level, time); }
    void set_far(bool far) override { logic.set_far(far); }
    void sense_vctrl(double vctrl) override { logic.sense_vctrl(vctrl); }
    ControlOutputs outputs() const override { return logic.outputs(); }
};

namespace {

std::string seconds(double time)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.12g s", time);
    return text;
}

void require(bool ok, const char* call, const std::string& what)
{
    if (!ok)
        throw ModelError(std::string("Synthesizer::") + call + ": " + what);
}

}  // namespace

Synthesizer::Synthesizer() = default;
Synthesizer::~Synthesizer() = default;

// PARAMETERS

void Synthesizer::load(const std::string& path)
{
    Parameters next = read_parameters(path);
    if (!next.band_table)
        throw ModelError(path + ": no band table (vco_v*_v and band<b>_f<k>_hz), which the band search needs");
    if (!next.varactors)
        throw ModelError(path + ": no cvar_f, the varactors on vctrl");
    parameters_ = std::move(next);
    loaded_ = true;
    loop_.reset();
}

const Parameters& Synthesizer::parameters() const
{
    require(loaded_, "parameters", "no parameters loaded, call load first");
    return parameters_;
}

// POWER-UP

void Synthesizer::power_up(const Reference* reference)
{
    require(loaded_, "start", "no parameters loaded, call load first");
    auto loop = std::make_unique<Loop>();
    if (parameters_.window_known())
        loop->logic.use_window(parameters_);
    loop->logic.start({});

    EngineStart start;
    start.vctrl = parameters_.preset[1];
    start.vzero = 0.0;
    start.stop_on_overload = false;
    start.record = false;
    loop->given_edges = reference == nullptr;
    if (reference)
        loop->engine = std::make_unique<Engine>(parameters_, *loop, *reference, start);
    else
        loop->engine = std::make_unique<Engine>(parameters_, *loop, start);
    loop_ = std::move(loop);
}

void Synthesizer::start(const Reference& reference) { power_up(&reference); }
void Synthesizer::start() { power_up(nullptr); }

const Synthesizer::Loop& Synthesizer::running(const char* call) const
{
    require(loaded_, call, "no parameters loaded, call load first");
    require(loop_ != nullptr, call, "the loop has not been started, call start first");
    return *loop_;
}

Synthesizer::Loop& Synthesizer::running(const char* call)
{
    return const_cast<Loop&>(static_cast<const Synthesizer&>(*this).running(call));
}

void Synthesizer::reference_edge(double time, bool rising)
{
    Loop& loop = running("reference_edge");
    require(loop.given_edges, "reference_edge", "the reference comes from the Reference given to start");
    try {
        loop.engine->add_reference_edge(time, rising);
    } catch (const ModelError& error) {
        throw ModelError(std::string("Synthesizer::reference_edge: ") + error.what());
    }
}

void Synthesizer::advance(double to)
{
    Loop& loop = running("advance");
    require(std::isfinite(to), "advance", "the time must be a number");
    require(to >= loop.engine->time(), "advance",
            "cannot go back from " + seconds(loop.engine->time()) + " to " + seconds(to));
    loop.engine->advance(to);
}

double Synthesizer::time() const { return running("time").engine->time(); }

// REGISTER PORT AND RESET

void Synthesizer::write(int address, int data)
{
    Loop& loop = running("write");
    require(address >= 0 && address <= 15, "write", "address " + std::to_string(address) + " is not within 0 to 15");
    require(data >= 0 && data <= 255, "write", "data " + std::to_string(data) + " is not within 0 to 255");
    loop.writes.push_back({address, data});
}

int Synthesizer::read(int address) const
{
    const Loop& loop = running("read");
    require(address >= 0 && address <= 15, "read", "address " + std::to_string(address) + " is not within 0 to 15");
    return loop.logic.read(address);
}

std::size_t Synthesizer::pending_writes() const { return running("pending_writes").writes.size(); }
double Synthesizer::last_write_time() const { return running("last_write_time").last_write; }
void Synthesizer::hold_reset(bool held) { running("hold_reset").logic.hold_reset(held); }

// CLOCKS AND LOOP

double Synthesizer::phase_i() const { return 0.5 * running("phase_i").engine->oscillator_cycles(); }
double Synthesizer::phase_q() const { return 0.5 * running("phase_q").engine->oscillator_cycles() - 0.25; }
double Synthesizer::vctrl() const { return running("vctrl").engine->vctrl(); }
double Synthesizer::vslow() const { return running("vslow").engine->vslow(); }
double Synthesizer::phase_error() const { return running("phase_error").engine->last_error(); }

// LOGIC

int Synthesizer::state() const { return running("state").logic.state(); }
bool Synthesizer::locked() const { return running("locked").logic.locked(); }
bool Synthesizer::lol() const { return running("lol").logic.lol(); }
bool Synthesizer::cal_fail() const { return running("cal_fail").logic.cal_fail(); }
bool Synthesizer::window() const { return running("window").logic.window(); }
ControlOutputs Synthesizer::outputs() const { return running("outputs").logic.outputs(); }

const std::vector<LogicTransition>& Synthesizer::transitions() const
{
    return running("transitions").logic.transitions();
}

}  // namespace samdip
