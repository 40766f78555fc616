#pragma once

#include <array>
#include <memory>
#include <vector>

#include "plant.hpp"

class VerilatedContext;
class Vsamdip_ctrl;

// STATE CODES IN STATUS
enum State { OFF = 0, BIAS = 1, BAND = 2, KCAL = 3, ACQ = 4, TRACK = 5, FAIL = 6 };

// REGISTER ADDRESSES
enum Address { CTRL = 0, BAND_REG = 1, TRIM_REG = 2, STATUS = 3, KCAL_REG = 4, LOCKCFG = 5 };

struct Transition {
    long cycle;
    int from;
    int to;
};

// Runs the Verilated samdip_ctrl against a plant, half a reference period at a time.
// Between calls the reference clock is low, just before a rising edge.
class Harness {
public:
    explicit Harness(Plant& plant);
    ~Harness();

    void reset();
    void cycle();
    void cycles(long count);
    bool run_until(int state, long limit);       // true when the state was reached
    void write(int address, int data);
    int read(int address);

    int state() { return read(STATUS) >> 5; }
    long cycle_count() const { return cycle_; }
    const LoopControls& controls() const { return controls_; }
    long time_in(int state, int occurrence = 0) const;   // cycles, -1 when never left
    long entered(int state, int occurrence = 0) const;   // cycle, -1 when never entered
    bool locked() const;
    bool lol() const;
    bool cal_fail() const;

    static long violations;   // cycles whose outputs disagree with the state, over every harness

private:
    void half_cycle();
    void sample();
    void check_outputs(int state);

    Plant& plant_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vsamdip_ctrl> top_;
    LoopControls controls_;
    std::vector<PlantEvent> events_;
    std::vector<Transition> transitions_;
    double time_ = 0.0;
    double half_period_ = 5e-9;
    long cycle_ = 0;
    int last_state_ = OFF;
};
