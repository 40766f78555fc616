#pragma once

#include <vector>

// CONTROLS FROM samdip_ctrl
struct LoopControls {
    bool pd = true;
    bool fast = false;
    int band = 8;
    int trim = 8;
    bool dual = false;
    bool pump_en = false;
    bool preset = true;
    int plev = 0;
};

// CHANGES ON fbclk AND far
struct PlantEvent {
    enum class Kind { fbclk, far };
    double time;
    Kind kind;
    bool level;
};

// A plant runs from its own time to the end of each interval under the controls
// given for that interval, and appends its fbclk and far changes in time order.
// The reference is the logic's clk, rising at every multiple of its period from 0.
class Plant {
public:
    virtual ~Plant() = default;
    virtual void advance(double end, const LoopControls& controls, std::vector<PlantEvent>& events) = 0;
};

// SIMPLE PLANT
struct SimplePlantParameters {
    double vdd = 1.8;
    double kvco = 150e6;           // Hz/V, the same in every band
    double offset = 0.0;           // Hz, added to every band
    double band_step = 30e6;       // Hz
    double center = 3.2e9;         // Hz between bands 7 and 8 at vctrl 0.85 V
    double r1 = 22e3;
    double c1 = 35e-12;
    double c2 = 1.5e-12;           // C2 and the varactors
    double tap_resistance = 10e3;  // ladder tap and preset switch
    double pump_current = 100e-6;  // at trim 8 and 1.8 V
    double far_window = 0.5e-9;
    double reference_period = 10e-9;
    double start_phase = 0.0;      // feedback cycles at time 0
    bool pump_broken = false;
    double leakage = 0.0;          // A into vctrl, which moves the lock point
};

// An oscillator with a band table and a linear tuning law, the loop filter with its
// preset ladder, and the dual detector with the cross-reset, enable and mode
// retiming of samdip_pfd.
class SimplePlant : public Plant {
public:
    explicit SimplePlant(const SimplePlantParameters& parameters);

    void advance(double end, const LoopControls& controls, std::vector<PlantEvent>& events) override;

    double frequency(int band, double vctrl) const;
    double phase_error() const { return phase_error_; }  // fb rise minus ref rise at the last rising-PFD reset
    void shift(double hertz) { parameters_.offset += hertz; }
    void break_pump() { parameters_.pump_broken = true; }
    void hold_far_low() { far_held_low_ = true; }
    const SimplePlantParameters& parameters() const { return parameters_; }

private:
    void integrate(double duration, const LoopControls& controls);
    void settle_detectors(double now, std::vector<PlantEvent>& events);

    SimplePlantParameters parameters_;
    double time_ = 0.0;
    double phase_;
    double next_half_;
    double vctrl_ = 0.0;
    double vzero_ = 0.0;
    long next_reference_ = 1;       // index of the next reference half period
    bool enable_ = false;
    bool dual_ = false;
    bool up_rise_ = false, down_rise_ = false, up_fall_ = false, down_fall_ = false;
    double up_time_ = 0.0, down_time_ = 0.0;
    double phase_error_ = 0.0;
    bool far_ = false;
    bool far_held_low_ = false;
    bool fbclk_ = false;
};

// LOOP GAIN
// K relative to its target, from the trim, the supply and Kvco.
double gain_ratio(int trim, double vdd, double kvco);
