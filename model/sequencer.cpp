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
        leave = quiet_ >= plan_.lockcfg;

        // Duty offset: far high for 256 cycles at a held frequency, as samdip_ctrl judges it
        if (far_ && out_.dual) {
            offset_edges_ += edges;
            if (++offset_run_ == offset_run_cycles) {
                if (std::abs(offset_edges_ - 2 * offset_run_cycles) <= 1) {
                    out_.dual = false;
                    quiet_ = 0;
                }
                offset_run_ = 0;
                offset_edges_ = 0;
            }
        } else {
            offset_run_ = 0;
            offset_edges_ = 0;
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
