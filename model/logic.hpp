#pragma once

#include <functional>
#include <memory>
#include <vector>

#include "model.hpp"

namespace samdip {

// REGISTERS AND STATES OF samdip_ctrl

enum LogicRegister {
    reg_ctrl = 0, reg_band = 1, reg_trim = 2, reg_status = 3, reg_kcal = 4, reg_lockcfg = 5, reg_clocks = 6,
    reg_window = 7
};
enum LogicState { state_off = 0, state_bias, state_band, state_kcal, state_acq, state_track, state_fail };

constexpr int ctrl_enable = 0x01;
constexpr int ctrl_restart = 0x02;
constexpr int ctrl_band_override = 0x10;
constexpr int ctrl_trim_override = 0x20;
int ctrl_mode(DetectorMode mode);               // CTRL mode field, in place

constexpr int status_locked = 0x01;
constexpr int status_lol = 0x02;
constexpr int status_cal_fail = 0x04;
constexpr int status_timeout = 0x08;
constexpr int status_refused = 0x10;

const char* state_name(int state);

struct RegisterWrite {
    int address;
    int data;
};

struct LogicTransition {
    double time;                                // reference rising edge that showed the new state
    long cycle;
    int from;
    int to;
};

// VERILATED CONTROLLER
// The reference drives clk, and every pin change is evaluated at once.
class LogicController : public Controller {
public:
    LogicController();
    ~LogicController() override;
    LogicController(const LogicController&) = delete;
    LogicController& operator=(const LogicController&) = delete;

    // Reset and register writes on a clock of the controller's own, before the loop runs
    void start(const std::vector<RegisterWrite>& writes);

    // The comparators' thresholds from the parameters. Without them both inputs stay low,
    // and window() and window_register() throw.
    void use_window(const Parameters& p);
    bool window() const;                        // the sticky pin
    int window_register() const;                // WINDOW: live low, live high, sticky edge, armed

    void hold_reset(bool held);
    void post(int address, int data);           // taken on the next reference rising edge
    int read(int address) const;
    int state() const { return read(reg_status) >> 5; }
    bool locked() const;
    bool lol() const;
    bool cal_fail() const;
    long cycles() const { return cycles_; }
    const std::vector<LogicTransition>& transitions() const { return transitions_; }

    void clock_ref(bool level, double time) override;
    void clock_fb(bool level, double time) override;
    void set_far(bool far) override;
    void sense_vctrl(double vctrl) override;
    ControlOutputs outputs() const override;

private:
    void require_window() const;

    struct Top;
    std::unique_ptr<Top> top_;
    bool posted_ = false;
    RegisterWrite write_{0, 0};
    long cycles_ = 0;
    int state_ = state_off;
    std::vector<LogicTransition> transitions_;
    double window_low_ = std::numeric_limits<double>::quiet_NaN();
    double window_high_ = std::numeric_limits<double>::quiet_NaN();
};

// SCENARIOS THROUGH THE LOGIC

// Ip R1 Kvco / N that the calibration holds. The loop gain g Ip R1 Kvco / N is the plan's
// 10.3e6/s at the nominal detector-pump gain g, which the logic cannot measure.
constexpr double nominal_pump_gain = 1.21;
constexpr double gain_target = 100e-6 * 22e3 * 150e6 / 32 / nominal_pump_gain;

// Oscillator phase at t = 0, in cycles, that puts the first fbclk rising edge after a
// reference rise the given fraction of a period behind it, with vctrl held until then
double aligned_start(const Parameters& p, double frequency, double ref_rise, double offset_cycles);

double logic_release(const Parameters& p, const Calibration& cal, DetectorMode mode, double duty = 0.5);
LockCase run_logic_lock_case(const Parameters& p, const Calibration& cal, double error, int phase_index,
                             DetectorMode mode, double release, double duty = 0.5);
LockSummary run_logic_lock(const Parameters& p, double duty = 0.5);

// REFERENCE DUTY SWEEP

struct DutyLock {
    double duty_pct;
    double worst_dual;                          // automatic mode, s
    double worst_single;                        // CTRL mode forced to single, s
};

struct DutySweep {
    std::vector<DutyLock> points;
    std::size_t worst;                          // worst automatic lock, the lowest duty on a tie
    double worst_single;
};

// Duties from..to in percent, counted in whole steps; a bad range throws
std::vector<double> duty_points(double from, double to, double step);
DutySweep summarize_duty(const std::vector<DutyLock>& points);
DutySweep run_duty_sweep(const Parameters& p, const std::vector<double>& duties);

struct StartupRecord {
    double time;
    int state;
    double vctrl;
    double error;
};

struct StartupResult {
    std::vector<LogicTransition> transitions;
    double enabled;                             // the clock edge that took the enable write
    double locked;
    int band;
    int trim;
    int kcal;
    double kvco;                                // at the lock point of the chosen band
    double gain_ratio;                          // Ip R1 Kvco / N over its target
    std::vector<StartupRecord> record;

    double time_in(int state) const;            // first visit, s
};

StartupResult run_startup(const Parameters& p);

// TEMPERATURE AND SUPPLY RAMP
// A cold start through the logic at one end of a file pair, a settling time in TRACK, then
// the drift state from 0 to 1 and back in straight ramps with band and trim held. The
// drift state moves every 16 reference periods. With window thresholds in both files the
// comparators follow the drift state too, so the logic's window pin can be watched.

struct DriftRampPlan {
    double settle = 40e-6;                      // in TRACK before the ramp, s
    double ramp = 1e-3;                         // each way, s
};

struct DriftSample {
    double time;
    double drift;
    double vctrl;
    double vslow;                               // NaN without the slow path
    double slow_margin;                         // vslow to its nearer end, V; NaN without the slow path
};

struct DriftRamp {
    int band;
    int trim;
    double locked;                              // edge that showed TRACK, s
    double ramp_from;                           // s
    double lol_time;                            // first cycle with lol, NaN when it never rose
    double vctrl_low, vctrl_high;               // over the ramps
    double vslow_low, vslow_high;
    double vctrl_before;                        // at the start of the ramp
    double vslow_before;
    double slow_margin_low;                     // least slow_margin over the ramps, V
    double window_time;                         // first cycle with the window pin, NaN when it never rose
    double window_slow_margin;                  // slow_margin in that cycle, V
};

// Called once a reference period over the ramps, with the logic as it stands
using DriftWatch = std::function<void(const LogicController&, const DriftSample&)>;

DriftRamp run_drift_ramp(const Parameters& start_end, const Parameters& other_end, const DriftRampPlan& plan,
                         const DriftWatch& watch = nullptr);

}  // namespace samdip
