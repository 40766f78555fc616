#include "plant.hpp"

#include <algorithm>
#include <cmath>

namespace {
constexpr double step_limit = 25e-12;
constexpr int divide_ratio = 32;
const double ladder[3] = {0.47, 0.39, 0.56};
}

double gain_ratio(int trim, double vdd, double kvco)
{
    return std::pow(1.065, trim - 8) * (vdd / 1.8) * (kvco / 150e6);
}

SimplePlant::SimplePlant(const SimplePlantParameters& parameters)
    : parameters_(parameters), phase_(parameters.start_phase)
{
    next_half_ = std::floor(phase_ * 2.0) / 2.0 + 0.5;
    fbclk_ = phase_ - std::floor(phase_) < 0.5;
}

double SimplePlant::frequency(int band, double vctrl) const
{
    return parameters_.center + (7.5 - band) * parameters_.band_step + parameters_.offset
         + parameters_.kvco * (vctrl - 0.85);
}

void SimplePlant::integrate(double duration, const LoopControls& controls)
{
    if (controls.pd || duration <= 0.0)
        return;

    // FILTER
    double current = parameters_.leakage;
    if (!parameters_.pump_broken) {
        const double pump = parameters_.pump_current * std::pow(1.065, controls.trim - 8)
                          * (parameters_.vdd / 1.8) * (22e3 / parameters_.r1);
        current += pump * ((up_rise_ || up_fall_) ? 1.0 : 0.0);
        current -= pump * ((down_rise_ || down_fall_) ? 1.0 : 0.0);
    }
    if (controls.preset) {
        const int level = std::clamp(controls.plev, 0, 2);
        current += (ladder[level] * parameters_.vdd - vctrl_) / parameters_.tap_resistance;
    }
    const double resistor = (vctrl_ - vzero_) / parameters_.r1;
    const double frequency_now = frequency(controls.band, vctrl_);
    vctrl_ += (current - resistor) / parameters_.c2 * duration;
    vzero_ += resistor / parameters_.c1 * duration;

    // OSCILLATOR
    phase_ += std::max(frequency_now, 0.0) / divide_ratio * duration;
}

void SimplePlant::settle_detectors(double now, std::vector<PlantEvent>& events)
{
    if (up_rise_ && down_rise_) {
        phase_error_ = down_time_ - up_time_;
        up_rise_ = down_rise_ = false;
        const bool far = !far_held_low_ && std::fabs(phase_error_) > parameters_.far_window;
        if (far != far_) {
            far_ = far;
            events.push_back({now, PlantEvent::Kind::far, far_});
        }
    }
    if (up_fall_ && down_fall_)
        up_fall_ = down_fall_ = false;

    // Cross reset of the falling-edge detector
    if ((up_rise_ && down_fall_) || (up_fall_ && down_rise_))
        up_fall_ = down_fall_ = false;

    if (!dual_)
        up_fall_ = down_fall_ = false;
    if (!enable_)
        up_rise_ = down_rise_ = up_fall_ = down_fall_ = false;
}

void SimplePlant::advance(double end, const LoopControls& controls, std::vector<PlantEvent>& events)
{
    const double half = parameters_.reference_period / 2.0;
    while (time_ < end) {
        const double step_end = std::min(time_ + step_limit, end);

        // NEXT EVENT IN THIS STEP
        const double reference_time = next_reference_ * half;
        double feedback_time = step_end + 1.0;
        if (!controls.pd) {
            const double rate = std::max(frequency(controls.band, vctrl_), 0.0) / divide_ratio;
            if (rate > 0.0)
                feedback_time = time_ + std::max(next_half_ - phase_, 0.0) / rate;
        }
        const double event_time = std::min(reference_time, feedback_time);
        if (event_time > step_end) {
            integrate(step_end - time_, controls);
            time_ = step_end;
            continue;
        }

        integrate(event_time - time_, controls);
        time_ = event_time;

        if (reference_time <= feedback_time) {
            // REFERENCE EDGE
            const bool rising = (next_reference_ % 2) == 0;
            ++next_reference_;
            if (rising) {
                dual_ = controls.dual;
                if (enable_ && !up_rise_) {
                    up_rise_ = true;
                    up_time_ = time_;
                }
            } else {
                enable_ = controls.pump_en && !controls.pd;
                if (enable_ && dual_)
                    up_fall_ = true;
            }
        } else {
            // FEEDBACK EDGE
            // The edge is taken from its own count, so a crossing that rounding puts a
            // hair early or late is never skipped.
            phase_ = next_half_;
            next_half_ += 0.5;
            const bool rising = phase_ == std::floor(phase_);
            fbclk_ = rising;
            events.push_back({time_, PlantEvent::Kind::fbclk, fbclk_});
            if (rising && enable_ && !down_rise_) {
                down_rise_ = true;
                down_time_ = time_;
            }
            if (!rising && enable_ && dual_)
                down_fall_ = true;
        }
        settle_detectors(time_, events);
    }
}
