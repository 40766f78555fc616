#include "model.hpp"

#include <cmath>

namespace samdip {

Sequencer::Sequencer(const SequencerPlan& plan) : plan_(plan)
{
    out_.band = plan.band;
    out_.trim = plan.trim;
    out_.plev = plan.plev;
    out_.preset = plan.preset_first;
    out_.dual = plan.mode != DetectorMode::single;
}

void Sequencer::clock_ref(bool level, double time)
{
    const int edges = cycle_edges_;
    if (level)
        cycle_edges_ = 0;

    // ACQ
    if (!released_) {
        if (level && time >= plan_.release_at) {
            released_ = true;
            out_.pump_en = true;
            out_.preset = false;
        }
        return;
    }
    if (tracking_ || plan_.mode == DetectorMode::single)
        return;

    // A timed change is made at the last edge before the rising edge that should
    // take it, since the detector samples dual on that edge.
    bool leave = false;
    if (std::isfinite(plan_.single_from)) {
        const double next_rise = time + (level ? plan_.period : 0.5 * plan_.period);
        leave = next_rise >= plan_.single_from;
    } else if (plan_.mode == DetectorMode::automatic && level) {
        quiet_ = far_ ? 0 : quiet_ + 1;

        // Pull-in on both edges, then the quiet count on the rising edge alone
        if (out_.dual) {
            window_edges_ += edges;
            bool pulled_in = quiet_ >= pullin_quiet;
            if (++window_cycles_ == window_cycles) {
                pulled_in = pulled_in || std::abs(window_edges_ - 2 * window_cycles) <= 1;
                window_cycles_ = 0;
                window_edges_ = 0;
            }
            if (pulled_in) {
                out_.dual = false;
                quiet_ = 0;
            }
        } else {
            leave = quiet_ >= plan_.lockcfg;
        }
    }

    // TRACK
    if (leave) {
        tracking_ = true;
        track_time_ = time;
        out_.dual = false;
    }
}

void Sequencer::clock_fb(bool, double)
{
    ++cycle_edges_;
}

}  // namespace samdip
