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
    }

    // TRACK
    if (leave) {
        tracking_ = true;
        track_time_ = time;
        out_.dual = false;
    }
}

}  // namespace samdip
