#pragma once

#include <memory>
#include <vector>

#include "logic.hpp"

// STATE CODES IN STATUS
enum State { OFF = 0, BIAS = 1, BAND = 2, KCAL = 3, ACQ = 4, TRACK = 5, FAIL = 6 };

// REGISTER ADDRESSES
enum Address { CTRL = 0, BAND_REG = 1, TRIM_REG = 2, STATUS = 3, KCAL_REG = 4, LOCKCFG = 5, CLOCKS = 6, WINDOW = 7 };

// WINDOW BITS
enum WindowBit { WINDOW_LOW = 0x01, WINDOW_HIGH = 0x02, WINDOW_EDGE = 0x04, WINDOW_ARMED = 0x08 };

// CLOCKS BITS
enum ClockBit { REF_STOP = 0x01, FB_STOP = 0x02, REF_LOST = 0x04, SINGLE_FALLBACK = 0x08 };

struct Transition {
    long cycle;
    int from;
    int to;
};

// Reference of the harness, with its duty and an optional stop
struct ReferencePlan {
    double duty = 0.5;
    double stop_from = -1.0;                     // s, none when negative
    double stop_to = -1.0;
};

// The model's engine runs the loop around the Verilated samdip_ctrl, one reference
// period at a time. The reference rises a quarter period into each cycle, and at 50%
// duty the clock is low between calls. A run of milliseconds can leave out the engine's
// record of edges and phase.
class Harness {
public:
    explicit Harness(const samdip::Parameters& parameters, double start_cycles = 0.0,
                     const ReferencePlan& plan = ReferencePlan(), bool record = true);
    ~Harness();

    void reset();
    void cycle();
    void cycles(long count);
    bool run_until(int state, long limit);       // true when the state was reached
    void write(int address, int data);
    int read(int address) const { return logic().read(address); }

    int state() const { return logic().state(); }
    long cycle_count() const { return cycle_; }
    const samdip::ControlOutputs& controls() const { return controls_; }
    long time_in(int state, int occurrence = 0) const;   // cycles, -1 when never left
    long entered(int state, int occurrence = 0) const;   // cycle, -1 when never entered
    bool locked() const { return logic().locked(); }
    bool lol() const { return logic().lol(); }
    bool cal_fail() const { return logic().cal_fail(); }
    bool window() const { return logic().window(); }               // throws without the thresholds
    int window_register() const { return logic().window_register(); }

    // The loop
    double phase_error() const;                  // fb less ref at the last rising comparison
    double release_time() const;                 // NaN until the pump first runs
    double time() const { return time_; }
    void shift(double hertz);                    // every band
    void break_pump();
    void stop_feedback(bool stopped);
    double vctrl() const;
    double vslow() const;                        // NaN without the slow path
    bool pump_en() const;                        // the pin now, not at the last sample
    void hold_far_low();
    void flicker_far(double probability, unsigned seed);   // random far while dual is high
    bool far() const;                            // as the logic saw it at the last comparison

    static long violations;   // cycles whose outputs disagree with the state, over every harness

private:
    struct Bench;
    const samdip::LogicController& logic() const;
    void sample();
    void check_outputs(int state);

    samdip::Parameters parameters_;
    std::unique_ptr<Bench> bench_;
    samdip::ControlOutputs controls_;
    std::vector<Transition> transitions_;
    double time_ = 0.0;
    double period_;
    long cycle_ = 0;
    int last_state_ = OFF;
};
