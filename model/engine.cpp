#include "model.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <queue>

namespace samdip {

// REFERENCE CLOCK

Reference::Reference(double first_rise, double period, double duty)
    : first_rise_(first_rise), period_(period), duty_(duty)
{
    if (!(period > 0) || !(duty > 0 && duty < 1))
        throw ModelError("reference needs a positive period and a duty between 0 and 1");
}

void Reference::step_period(double at, double new_period)
{
    if (!(new_period > 0))
        throw ModelError("reference period step needs a positive period");
    step_at_ = at;
    step_period_ = new_period;
}

void Reference::step_phase(double at, double cycles)
{
    jump_at_ = at;
    jump_cycles_ = cycles;
}

void Reference::stop(double from, double to)
{
    if (!(from >= 0) || !(to > from))
        throw ModelError("reference stop needs 0 <= from < to");
    stops_.emplace_back(from, to);
}

// After a phase jump the waveform is the plain one advanced by the jump. Plain
// edges that the jump passes over are lost (early) or repeated (late), and an
// edge sits at the jump itself when the level there changes.
std::vector<Reference::Edge> Reference::edges(double end) const
{
    const double shift = jump_cycles_ * period_;
    const double horizon = end + std::fabs(shift) + 2 * period_;

    std::vector<Edge> plain;
    if (horizon > first_rise_)
        plain.reserve(2 * static_cast<std::size_t>((horizon - first_rise_) / period_) + 4);
    double rise = first_rise_;
    double period = period_;
    for (long cycle = 0; rise < horizon; ++cycle) {
        if (rise >= step_at_)
            period = step_period_;
        plain.push_back({rise, true, static_cast<double>(cycle)});
        plain.push_back({rise + duty_ * period, false, cycle + duty_});
        rise += period;
    }

    // Level just before a time, from the last plain edge
    auto last_edge = [&plain](double time) {
        const Edge* last = nullptr;
        for (const Edge& edge : plain)
            if (edge.time <= time)
                last = &edge;
        return last;
    };

    // Without a jump the plain edges are the result, so a long run needs no second copy
    std::vector<Edge> result;
    if (std::isfinite(jump_at_)) {
        for (const Edge& edge : plain)
            if (edge.time < jump_at_)
                result.push_back(edge);
    } else {
        result = std::move(plain);
    }
    if (std::isfinite(jump_at_)) {
        const Edge* before = last_edge(std::nextafter(jump_at_, 0.0));
        const Edge* after = last_edge(jump_at_ + shift);
        const bool high_before = before && before->rising;
        const bool high_after = after && after->rising;
        if (high_before != high_after) {
            const double phase = after ? after->phase + (jump_at_ + shift - after->time) / period_ : 0.0;
            result.push_back({jump_at_, high_after, phase});
        }
        for (const Edge& edge : plain)
            if (edge.time - shift > jump_at_)
                result.push_back({edge.time - shift, edge.rising, edge.phase});
    }
    while (!result.empty() && result.back().time > end)
        result.pop_back();
    if (stops_.empty())
        return result;

    // STOPS
    // The pin starts low. An edge left after a stop that repeats the held level is
    // dropped, so the pin waits for the running clock's next edge the other way.
    auto stopped = [this](double time) {
        for (const auto& [from, to] : stops_)
            if (time >= from && time < to)
                return true;
        return false;
    };
    std::vector<Edge> kept;
    bool high = false;
    for (const Edge& edge : result)
        if (!stopped(edge.time) && edge.rising != high) {
            kept.push_back(edge);
            high = edge.rising;
        }
    return kept;
}

// ENGINE STATE

namespace {

enum class EventKind { fb_pin, detector_ref, detector_fb, reset_rise, reset_fall, gain_end, slow_update };

struct Event {
    double time;
    long order;
    EventKind kind;
    bool rising;

    bool operator>(const Event& other) const
    {
        return time != other.time ? time > other.time : order > other.order;
    }
};

// vctrl(s) = a + b s + c exp(-s/tau) over one interval of constant current
struct Trajectory {
    double a, b, c, tau;

    double at(double s) const { return a + b * s + (tau > 0 ? c * std::exp(-s / tau) : 0.0); }
    double integral(double s1, double s2) const
    {
        double area = a * (s2 - s1) + 0.5 * b * (s2 * s2 - s1 * s1);
        if (tau > 0)
            area += c * tau * (std::exp(-s1 / tau) - std::exp(-s2 / tau));
        return area;
    }
};

}  // namespace

struct Engine::State {
    Parameters p;
    Controller& controller;
    Reference reference;
    std::vector<TuningCurve> curves;
    std::vector<Reference::Edge> ref_edges;
    std::size_t next_ref = 0;
    double edges_until = 0;                 // ref_edges holds every edge up to here
    double ref_delay;                       // detector path delays from the static offset
    double fb_delay;
    double tau2;
    bool cross_reset;
    bool stop_on_overload;
    bool retime_dual;
    bool record = true;
    bool given_edges = false;               // from add_reference_edge, not from the Reference
    bool given_high = false;
    double given_last = -std::numeric_limits<double>::infinity();
    long given_rises = 0;
    bool pump_open = false;
    bool feedback_stopped = false;
    double fault_shift = 0;                 // every band, from shift_frequency

    double t = 0;

    // Filter, vctrl and vctrl less C1's voltage
    double v;
    double u;

    // Slow path, updated once a reference period from the exact area of vctrl over it
    double vslow = std::numeric_limits<double>::quiet_NaN();
    double slow_area = 0;                   // integral of vctrl less the reference since the update, V s
    double slow_offset = 0;                 // Ks (vslow - slow_mid_v), Hz
    long slow_updates = 0;

    // Oscillator and divider
    double osc_total;                       // cycles since t = 0
    double osc_to_toggle;                   // cycles left to the divider's next toggle
    bool fb_high;
    bool fb_pin_high;

    // Detectors
    bool up_rise = false, dn_rise = false, up_fall = false, dn_fall = false;
    bool enable_rise = false, enable_fall = false;
    bool reset_rise_pending = false, reset_fall_pending = false;
    bool xor_high = false;
    double xor_since = 0;
    bool gain_held = false;                 // within the pump gain width of the present pulse
    double gain_end_at = 0;
    double up_time = 0, dn_time = 0;
    double last_error = std::numeric_limits<double>::quiet_NaN();

    // Logic inputs
    ControlOutputs in;

    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> queue;
    long order = 0;

    EngineResult result;
    std::vector<double> vctrl_at_ref;
    std::vector<double> unwrapped_at_ref;

    State(const Parameters& params, Controller& ctrl, const Reference& ref) : p(params), controller(ctrl), reference(ref)
    {
        if (!p.varactors)
            throw ModelError("the parameter file gives no cvar_f, the varactors on vctrl");
        load_curves();
    }

    // A file without the band table has the measured band's curve alone
    void load_curves()
    {
        curves.clear();
        for (int b = 0; b < band_count; ++b)
            curves.push_back(p.band_table || b == p.measured_band ? band_curve(p, b) : TuningCurve{});
        if (fault_shift != 0)
            for (TuningCurve& curve : curves)
                for (double& f : curve.f)
                    f += fault_shift;
        if (p.tuning_range)
            for (TuningCurve& curve : curves)
                if (!curve.v.empty())
                    curve = held_ends(curve);
    }

    // Flat beyond the tuning range, from a knot at each end and one more a volt outside
    TuningCurve held_ends(const TuningCurve& curve) const
    {
        TuningCurve held;
        auto add = [&held, &curve](double at, double from) {
            held.v.push_back(at);
            held.f.push_back(curve.at(from));
        };
        add(p.tuning_min - 1, p.tuning_min);
        add(p.tuning_min, p.tuning_min);
        for (double knot : curve.v)
            if (knot > p.tuning_min && knot < p.tuning_max)
                add(knot, knot);
        add(p.tuning_max, p.tuning_max);
        add(p.tuning_max + 1, p.tuning_max);
        return held;
    }

    const TuningCurve& curve_of(int band) const
    {
        if (curves[band].v.empty())
            throw ModelError("the run reached band " + std::to_string(band) + ", which has no tuning curve");
        return curves[band];
    }

    // CURRENT AND TRAJECTORY

    bool up() const { return up_rise || up_fall; }
    bool dn() const { return dn_rise || dn_fall; }

    // The pump gain g scales both switch currents over the first pump_gain_width of
    // each UP XOR DN interval and while both are on, so the mismatch stays a fraction
    // of the UP current. Beyond the width a pulse carries Ip alone.
    double current() const
    {
        if (pump_open)
            return p.leakage;
        const double gain = (up() != dn() && !gain_held) ? 1.0 : p.pump_gain;
        const double ip = gain * p.ip_trim[in.trim];
        return p.leakage + ip * ((up() ? 1.0 : 0.0) - (dn() ? 1.0 + p.pump_mismatch : 0.0));
    }

    double preset_level() const { return p.preset[in.plev == 1 ? 0 : in.plev == 2 ? 2 : 1]; }

    Trajectory trajectory() const
    {
        if (in.preset)
            return {preset_level(), 0.0, 0.0, 0.0};
        const double i = current();
        const double total = p.c1 + p.c_vctrl();
        const double u_final = i * p.r1 * p.c1 / total;
        return {v + p.c1 * (u_final - u) / total, i / total, p.c1 * (u - u_final) / total, tau2};
    }

    void advance_filter(double s)
    {
        if (p.slow.present && !in.preset)
            slow_area += trajectory().integral(0.0, s) - p.slow.reference * s;
        if (in.preset) {
            u *= std::exp(-s / (p.r1 * p.c1));
            v = preset_level();
            return;
        }
        const double i = current();
        const double total = p.c1 + p.c_vctrl();
        const double u_final = i * p.r1 * p.c1 / total;
        const double u_next = tau2 > 0 ? u_final + (u - u_final) * std::exp(-s / tau2) : u_final;
        v += (i * s + p.c1 * (u_next - u)) / total;
        u = u_next;
    }

    // OSCILLATOR PHASE
    // Cycles over [0, s] of the present interval: the tuning curve is linear between
    // knots, so each stretch between knot crossings integrates in closed form.

    struct Stretch {
        double from, to;
        double f0, slope, v0;
    };

    std::vector<Stretch> stretches(const Trajectory& path, double span) const
    {
        const TuningCurve& curve = curve_of(in.band);
        std::vector<double> cuts{0.0, span};

        // Monotone pieces of a + b s + c exp(-s/tau)
        std::vector<double> pieces{0.0};
        if (path.tau > 0 && path.b != 0 && path.c / (path.b * path.tau) > 1) {
            const double turn = path.tau * std::log(path.c / (path.b * path.tau));
            if (turn > 0 && turn < span)
                pieces.push_back(turn);
        }
        pieces.push_back(span);

        // Knots of the curve, and where the frequency would reach zero, which a curve held
        // flat below its range never does
        std::vector<double> knots(curve.v.begin() + 1, curve.v.end() - 1);
        if (curve.f[1] > curve.f[0])
            knots.push_back(curve.solve(-slow_offset));

        for (std::size_t k = 0; k + 1 < pieces.size(); ++k)
            for (const double knot : knots) {
                double low = pieces[k], high = pieces[k + 1];
                const double side_low = path.at(low > 0 ? low : 0.0) - knot;
                const double side_high = path.at(high) - knot;
                if (side_low * side_high >= 0)
                    continue;
                for (int n = 0; n < 200 && high - low > 1e-18; ++n) {
                    const double mid = 0.5 * (low + high);
                    if ((path.at(mid) - knot) * side_low > 0)
                        low = mid;
                    else
                        high = mid;
                }
                cuts.push_back(0.5 * (low + high));
            }
        std::sort(cuts.begin(), cuts.end());

        std::vector<Stretch> result;
        for (std::size_t k = 0; k + 1 < cuts.size(); ++k) {
            if (cuts[k + 1] <= cuts[k])
                continue;
            const double middle = path.at(0.5 * (cuts[k] + cuts[k + 1]));
            std::size_t j = 0;
            while (j + 2 < curve.v.size() && middle >= curve.v[j + 1])
                ++j;
            const double slope = (curve.f[j + 1] - curve.f[j]) / (curve.v[j + 1] - curve.v[j]);
            if (curve.at(middle) + slow_offset > 0)
                result.push_back({cuts[k], cuts[k + 1], curve.f[j] + slow_offset, slope, curve.v[j]});
            else
                result.push_back({cuts[k], cuts[k + 1], 0.0, 0.0, 0.0});
        }
        return result;
    }

    static double cycles(const Trajectory& path, const std::vector<Stretch>& parts, double s)
    {
        double total = 0.0;
        for (const Stretch& part : parts) {
            if (part.from >= s)
                break;
            const double to = std::min(part.to, s);
            total += (part.f0 - part.slope * part.v0) * (to - part.from) + part.slope * path.integral(part.from, to);
        }
        return total;
    }

    double frequency(const Trajectory& path, double s) const
    {
        return curve_of(in.band).at(path.at(s)) + slow_offset;
    }
    double running_frequency(const Trajectory& path, double s) const { return std::max(frequency(path, s), 0.0); }

    // The lowest frequency over the interval sits at an end or at the turn of vctrl.
    double least_frequency(const Trajectory& path, double span) const
    {
        double least = std::min(frequency(path, 0.0), frequency(path, span));
        if (path.tau > 0 && path.b != 0 && path.c / (path.b * path.tau) > 1) {
            const double turn = path.tau * std::log(path.c / (path.b * path.tau));
            if (turn > 0 && turn < span)
                least = std::min(least, frequency(path, turn));
        }
        return least;
    }

    // Time within [0, span] at which the oscillator has run the given cycles
    double solve_cycles(const Trajectory& path, const std::vector<Stretch>& parts, double target, double span) const
    {
        double low = 0.0, high = span;
        const double start = running_frequency(path, 0.0);
        double s = start > 0 ? std::clamp(target / start, low, high) : 0.5 * span;
        for (int n = 0; n < 100; ++n) {
            const double miss = cycles(path, parts, s) - target;
            if (miss > 0)
                high = s;
            else
                low = s;
            if (std::fabs(miss) < 1e-13 || high - low < 1e-20)
                break;
            double next = s - miss / running_frequency(path, s);
            if (!(next > low && next < high))
                next = 0.5 * (low + high);
            s = next;
        }
        return s;
    }

    // SLOW PATH
    // vslow moves by the area of vctrl less the reference over the period just ended, which
    // the trajectories give exactly. Only its effect on the frequency waits for the update.

    void hold_slow()
    {
        vslow = p.slow.mid;
        slow_area = 0;
        slow_offset = 0;
    }

    void update_slow()
    {
        if (!in.preset) {
            vslow = std::clamp(vslow + slow_area / p.slow.time, p.slow.min, p.slow.max);
            slow_offset = p.slow.gain * (vslow - p.slow.mid);
        }
        slow_area = 0;
        schedule(++slow_updates / p.fref, EventKind::slow_update);
    }

    // EVENTS

    void schedule(double time, EventKind kind, bool rising = true) { queue.push({time, order++, kind, rising}); }

    void apply_outputs()
    {
        ControlOutputs out = controller.outputs();
        out.band = std::clamp(out.band, 0, band_count - 1);
        out.trim = std::clamp(out.trim, 0, trim_count - 1);
        // The preset switch ties vctrl to its level and leaves C1's voltage alone.
        const double vzero = v - u;
        in = out;
        if (in.preset) {
            v = preset_level();
            u = v - vzero;
            if (p.slow.present)
                hold_slow();
        }
        if (!in.pump_en)
            hold_reset();
    }

    // Pump enable low resets both detectors at once, with no clock. Its release
    // still waits for the reference falling edge.
    void hold_reset()
    {
        enable_rise = enable_fall = false;
        if (!(up() || dn()))
            return;
        up_rise = dn_rise = up_fall = dn_fall = false;
        detectors_changed();
    }

    void detectors_changed()
    {
        const bool now = up() != dn();
        if (now && !xor_high) {
            xor_since = t;
            gain_held = true;
            if (std::isfinite(p.pump_gain_width)) {
                gain_end_at = t + p.pump_gain_width;
                schedule(gain_end_at, EventKind::gain_end);
            }
        }
        const double interval = (!now && xor_high) ? t - xor_since : 0.0;
        xor_high = now;

        if (up_rise && dn_rise && !reset_rise_pending) {
            reset_rise_pending = true;
            last_error = dn_time - up_time;
            schedule(t + p.reset_pulse, EventKind::reset_rise);
            controller.set_far(interval > p.far_window);
            apply_outputs();
        }
        const bool fall_reset = cross_reset ? up() && dn() : up_fall && dn_fall;
        if (fall_reset && !reset_fall_pending) {
            reset_fall_pending = true;
            schedule(t + p.reset_pulse, EventKind::reset_fall);
        }
    }

    void detector_ref(bool rising)
    {
        if (rising && enable_rise && !up_rise) {
            up_rise = true;
            up_time = t;
        } else if (!rising && enable_fall && !up_fall)
            up_fall = true;
        detectors_changed();
    }

    void detector_fb(bool rising)
    {
        if (rising && enable_rise && !dn_rise) {
            dn_rise = true;
            dn_time = t;
        } else if (!rising && enable_fall && !dn_fall)
            dn_fall = true;
        detectors_changed();
    }

    // Pump enable on the reference falling edge, dual AND enable on the rising edge
    void ref_pin(const Reference::Edge& edge)
    {
        if (edge.rising && retime_dual) {
            enable_fall = in.dual && enable_rise;
            if (!enable_fall)
                up_fall = dn_fall = false;
        }
        if (edge.rising && record) {
            result.ref_rise.push_back(t);
            vctrl_at_ref.push_back(v);
            unwrapped_at_ref.push_back(edge.phase - osc_total / p.ratio);
        } else {
            enable_rise = in.pump_en && !in.pd;
            if (!enable_rise)
                up_rise = dn_rise = false;
            else if (std::isnan(result.release_time))
                result.release_time = t;
            if (!retime_dual) {
                enable_fall = in.dual && enable_rise;
                if (!enable_fall)
                    up_fall = dn_fall = false;
            }
        }
        detectors_changed();

        if (ref_delay > 0)
            schedule(t + ref_delay, EventKind::detector_ref, edge.rising);
        else
            detector_ref(edge.rising);
        if (edge.rising)
            controller.sense_vctrl(v);
        controller.clock_ref(edge.rising, t);
        apply_outputs();
    }

    void fb_pin(bool rising)
    {
        if (feedback_stopped || rising == fb_pin_high)
            return;
        fb_pin_high = rising;
        if (rising && record)
            result.fb_rise.push_back(t);
        if (fb_delay > 0)
            schedule(t + fb_delay, EventKind::detector_fb, rising);
        else
            detector_fb(rising);
        controller.clock_fb(rising, t);
        apply_outputs();
    }

    void handle(const Event& event)
    {
        switch (event.kind) {
        case EventKind::fb_pin:
            fb_pin(event.rising);
            break;
        case EventKind::detector_ref:
            detector_ref(event.rising);
            break;
        case EventKind::detector_fb:
            detector_fb(event.rising);
            break;
        case EventKind::reset_rise:
            reset_rise_pending = false;
            up_rise = dn_rise = false;
            detectors_changed();
            break;
        case EventKind::gain_end:
            // an end left over from an interval that has closed since
            if (xor_high && event.time == gain_end_at)
                gain_held = false;
            break;
        case EventKind::reset_fall:
            reset_fall_pending = false;
            up_fall = dn_fall = false;
            detectors_changed();
            break;
        case EventKind::slow_update:
            update_slow();
            break;
        }
    }

    // The divider toggles at every half of N oscillator cycles; its edges reach the
    // pin after the divider delay, and the falling edge moves by its own offset.
    void divider_toggle()
    {
        fb_high = !fb_high;
        osc_to_toggle = 0.5 * p.ratio;
        const double delay = p.divider_delay + (fb_high ? 0.0 : p.fb_fall_offset);
        schedule(t + std::max(delay, 0.0), EventKind::fb_pin, fb_high);
    }

    // MAIN LOOP

    // The edge list grows by doubling, so a run in many short steps stays linear.
    void extend_edges(double end)
    {
        if (given_edges || end <= edges_until)
            return;
        edges_until = std::max(end, 2 * edges_until);
        ref_edges = reference.edges(edges_until);
    }

    StopReason advance(double end)
    {
        extend_edges(end);
        while (true) {
            int source = 0;
            double next = end;
            if (next_ref < ref_edges.size() && ref_edges[next_ref].time < next) {
                next = ref_edges[next_ref].time;
                source = 1;
            }
            if (!queue.empty() && queue.top().time < next) {
                next = queue.top().time;
                source = 2;
            }
            const double span = std::max(next - t, 0.0);

            if (span > 0) {
                const Trajectory path = trajectory();
                if (!(least_frequency(path, span) > 0)) {
                    if (std::isnan(result.overload_time))
                        result.overload_time = t;
                    if (stop_on_overload) {
                        result.reason = StopReason::overload;
                        result.stop_time = t;
                        return result.reason;
                    }
                }
                const std::vector<Stretch> parts = stretches(path, span);
                const double run_cycles = cycles(path, parts, span);
                if (run_cycles >= osc_to_toggle) {
                    const double s = solve_cycles(path, parts, osc_to_toggle, span);
                    advance_filter(s);
                    osc_total += osc_to_toggle;
                    t += s;
                    divider_toggle();
                    ++result.events;
                    continue;
                }
                advance_filter(span);
                osc_total += run_cycles;
                osc_to_toggle -= run_cycles;
            }
            t = std::max(t, next);

            if (source == 0)
                break;
            if (source == 1) {
                ref_pin(ref_edges[next_ref++]);
            } else {
                const Event event = queue.top();
                queue.pop();
                handle(event);
            }
            ++result.events;
        }
        result.stop_time = t;
        return result.reason;
    }

    EngineResult finish()
    {
        result.phase.clear();
        const std::vector<double>& fb = result.fb_rise;
        // A reference edge half a period past the last feedback edge has no partner yet.
        for (std::size_t k = 0; k < result.ref_rise.size(); ++k) {
            const double when = result.ref_rise[k];
            if (fb.empty() || when > fb.back() + 0.5 / p.fref)
                break;
            auto nearest = std::lower_bound(fb.begin(), fb.end(), when);
            if (nearest == fb.end() || (nearest != fb.begin() && when - *(nearest - 1) < *nearest - when))
                --nearest;
            const double error = *nearest - when;
            result.phase.push_back({when, error, vctrl_at_ref[k], unwrapped_at_ref[k]});
        }
        return result;
    }
};

Engine::Engine(const Parameters& p, Controller& controller, const Reference& reference, const EngineStart& start)
    : state_(new State(p, controller, reference))
{
    State& s = *state_;
    s.ref_delay = std::max(p.static_offset, 0.0);
    s.fb_delay = std::max(-p.static_offset, 0.0);
    s.tau2 = p.c_vctrl() > 0 ? p.r1 * p.c1 * p.c_vctrl() / (p.c1 + p.c_vctrl()) : 0.0;
    s.cross_reset = start.cross_reset;
    s.stop_on_overload = start.stop_on_overload;
    s.retime_dual = start.retime_dual;
    s.record = start.record;
    s.v = start.vctrl;
    s.u = start.vctrl - start.vzero;

    const double half = 0.5 * p.ratio;
    const double into = start.osc_cycles - p.ratio * std::floor(start.osc_cycles / p.ratio);
    s.osc_total = start.osc_cycles;
    s.fb_high = into < half;
    s.osc_to_toggle = s.fb_high ? half - into : p.ratio - into;
    s.fb_pin_high = s.fb_high;

    if (p.slow.present) {
        s.hold_slow();
        s.schedule(++s.slow_updates / p.fref, EventKind::slow_update);
    }
    s.apply_outputs();
    if (start.enabled) {
        s.enable_rise = s.in.pump_en && !s.in.pd;
        s.enable_fall = s.enable_rise && s.in.dual;
        s.result.release_time = 0.0;
    }
}

Engine::Engine(const Parameters& p, Controller& controller, const EngineStart& start)
    : Engine(p, controller, Reference(0.0, 1.0), start)
{
    state_->given_edges = true;
}

Engine::~Engine() { delete state_; }

EngineResult Engine::run(double end)
{
    state_->advance(end);
    return state_->finish();
}

StopReason Engine::advance(double end)
{
    if (state_->result.reason == StopReason::overload)
        return StopReason::overload;
    return state_->advance(end);
}

EngineResult Engine::result()
{
    return state_->finish();
}

double Engine::time() const { return state_->t; }
double Engine::oscillator_cycles() const { return state_->osc_total; }
double Engine::last_error() const { return state_->last_error; }
double Engine::release_time() const { return state_->result.release_time; }

// GIVEN REFERENCE EDGES
// Edges already taken are dropped now and then, so a long run keeps a short list.

void Engine::add_reference_edge(double time, bool rising)
{
    State& s = *state_;
    auto at = [](double seconds) {
        char text[40];
        std::snprintf(text, sizeof text, "%.12g s", seconds);
        return std::string(text);
    };
    if (!s.given_edges)
        throw ModelError("this engine takes its reference edges from its Reference");
    if (!std::isfinite(time))
        throw ModelError("reference edge time must be a number");
    if (time < s.t)
        throw ModelError("reference edge at " + at(time) + " lies before the engine's time, " + at(s.t));
    if (!(time > s.given_last))
        throw ModelError("reference edge at " + at(time) + " does not come after the last one, at " + at(s.given_last));
    if (rising == s.given_high)
        throw ModelError(std::string("reference edge at ") + at(time) + " repeats the pin's level, "
                         + (rising ? "high" : "low"));

    if (s.next_ref >= 4096) {
        s.ref_edges.erase(s.ref_edges.begin(), s.ref_edges.begin() + static_cast<long>(s.next_ref));
        s.next_ref = 0;
    }
    const double phase = rising ? static_cast<double>(s.given_rises++) : s.given_rises - 0.5;
    s.ref_edges.push_back({time, rising, phase});
    s.given_high = rising;
    s.given_last = time;
}

void Engine::shift_frequency(double hertz)
{
    state_->fault_shift += hertz;
    for (TuningCurve& curve : state_->curves)
        for (double& f : curve.f)
            f += hertz;
}

// The filter keeps its voltages, vslow its level and the oscillator its phase. A held
// preset follows its new level at once.
void Engine::retune(const Parameters& p)
{
    State& s = *state_;
    if (p.slow.present != s.p.slow.present || p.band_table != s.p.band_table || p.measured_band != s.p.measured_band
        || p.tuning_range != s.p.tuning_range || p.ratio != s.p.ratio || p.fref != s.p.fref || !p.varactors)
        throw ModelError("a retune must keep the ratio, fref, the tuning tables given, cvar_f and the slow path");
    s.p = p;
    s.load_curves();
    s.tau2 = p.c_vctrl() > 0 ? p.r1 * p.c1 * p.c_vctrl() / (p.c1 + p.c_vctrl()) : 0.0;
    s.ref_delay = std::max(p.static_offset, 0.0);
    s.fb_delay = std::max(-p.static_offset, 0.0);
    if (p.slow.present && !s.in.preset)
        s.slow_offset = p.slow.gain * (s.vslow - p.slow.mid);
    if (s.in.preset) {
        const double vzero = s.v - s.u;
        s.v = s.preset_level();
        s.u = s.v - vzero;
    }
}

void Engine::open_pump(bool open) { state_->pump_open = open; }
void Engine::stop_feedback(bool stopped) { state_->feedback_stopped = stopped; }

double Engine::vctrl() const { return state_->v; }
double Engine::vslow() const { return state_->vslow; }
bool Engine::up() const { return state_->up(); }
bool Engine::dn() const { return state_->dn(); }

}  // namespace samdip
