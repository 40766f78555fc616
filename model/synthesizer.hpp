#pragma once

#include <cstddef>
#include <memory>
#include <string>
#include <vector>

#include "logic.hpp"

namespace samdip {

// The loop model as a testbench sees the IP: the Verilated samdip_ctrl closes the exact
// engine's loop, and the testbench drives the reference, the register port and rst_n.
// A refused call throws ModelError and leaves the model as it was.
class Synthesizer {
public:
    Synthesizer();
    ~Synthesizer();
    Synthesizer(const Synthesizer&) = delete;
    Synthesizer& operator=(const Synthesizer&) = delete;

    // PARAMETERS
    // A corner's file, with the band table and cvar_f. Loading ends a run in progress.
    void load(const std::string& path);
    bool loaded() const { return loaded_; }
    const Parameters& parameters() const;

    // POWER-UP
    // Time 0, the logic reset and released with CTRL at 0, vctrl at the mid preset and C1 at 0 V.
    // Either the reference is generated (period, duty, period and phase steps, stops) or the
    // testbench gives every edge. A second start powers up afresh.
    void start(const Reference& reference);
    void start();
    bool started() const { return loop_ != nullptr; }

    // The next reference pin edge, after the last one given, of the other level (the pin starts
    // low) and not before time(). Give an edge before advancing past it: the pin holds its level
    // over a span without edges, as in a stop.
    void reference_edge(double time, bool rising);

    void advance(double to);                    // absolute time, s, never backwards
    double time() const;

    // REGISTER PORT AND RESET
    // Writes queue and each is taken on a reference rising edge of its own, in order, so a
    // stopped reference holds them.
    void write(int address, int data);          // address 0 to 15, data 0 to 255
    int read(int address) const;                // reg_rdata, without a clock
    std::size_t pending_writes() const;
    double last_write_time() const;             // edge that took the last write, NaN before
    void hold_reset(bool held);                 // rst_n low, released on the second clk edge after

    // CLOCKS AND LOOP
    double phase_i() const;                     // clk_i in cycles since time 0, the oscillator's over 2
    double phase_q() const;                     // clk_q, a quarter cycle behind clk_i
    double vctrl() const;
    double vslow() const;                       // NaN without the slow path
    double phase_error() const;                 // fbclk less reference at the last rising comparison, s

    // LOGIC
    int state() const;                          // STATUS.state, as LogicState
    bool locked() const;
    bool lol() const;
    bool cal_fail() const;
    bool window() const;                        // needs window_low_v and window_high_v
    ControlOutputs outputs() const;             // pd, fast, band, trim, dual, pump_en, preset, plev
    const std::vector<LogicTransition>& transitions() const;    // since start, with the edge times

private:
    struct Loop;
    const Loop& running(const char* call) const;
    Loop& running(const char* call);
    void power_up(const Reference* reference);

    Parameters parameters_;
    bool loaded_ = false;
    std::unique_ptr<Loop> loop_;
};

}  // namespace samdip
