#pragma once

#include <array>
#include <cmath>
#include <complex>
#include <istream>
#include <limits>
#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace samdip {

struct ModelError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

constexpr double pi = 3.14159265358979323846;
constexpr int band_count = 16;
constexpr int trim_count = 16;
constexpr int tuning_points = 3;

// TUNING CURVE
// Piecewise linear in vctrl, extended along the end segments.

struct TuningCurve {
    std::vector<double> v;
    std::vector<double> f;

    double at(double vctrl) const;
    double slope(double vctrl) const;
    double solve(double freq) const;    // vctrl where the curve reaches freq
};

// PARAMETERS

// Second varactor group on vslow, driven by a slow integrator of vctrl less the
// integrator's reference and held at its own mid level while the preset is on
struct SlowPath {
    bool present = false;
    double gain = 0;                // Ks, Hz/V
    double time = 0;                // dvslow/dt = (vctrl - reference) / time
    double mid = 0, min = 0, max = 0;
    double reference = 0;           // the file's mid preset, kept when a scenario moves the ladder
};

struct Parameters {
    std::string corner;
    double vdd = 0, temp_c = 0;
    double fref = 0;
    int ratio = 0;
    double r1 = 0, c1 = 0, c2 = 0, cvar = 0;
    std::array<double, trim_count> ip_trim{};
    double pump_gain = 0;           // g, net pulse charge per unit of phase over Ip T
    double pump_gain_width = std::numeric_limits<double>::infinity();  // g holds this long into each pulse, then 1
    double pump_mismatch = 0;       // (I_dn - I_up) / I_up
    double reset_pulse = 0;
    double leakage = 0;             // into vctrl
    double static_offset = 0;       // reference path slower than feedback path
    double divider_delay = 0;
    double fb_fall_offset = 0;
    double far_window = 0;
    std::array<double, 3> preset{}; // low, mid, high
    double window_low_v = std::numeric_limits<double>::quiet_NaN();   // vlow rises below, NaN when not given
    double window_high_v = std::numeric_limits<double>::quiet_NaN();  // vhigh rises above, NaN when not given
    std::array<double, tuning_points> vco_v{};
    std::array<std::array<double, tuning_points>, band_count> band_f{};
    bool band_table = true;         // false where the file leaves out vco_v*_v and every band point
    bool varactors = true;          // false where the file leaves out cvar_f
    int measured_band = -1;         // band whose curve is measured_curve, none if negative
    TuningCurve measured_curve;
    SlowPath slow;
    bool tuning_range = false;      // the exact engine holds the frequency beyond these ends
    double tuning_min = 0, tuning_max = 0;

    double c_vctrl() const { return c2 + cvar; }
    bool window_known() const { return !std::isnan(window_low_v) && !std::isnan(window_high_v); }
};

Parameters read_parameters(const std::string& path);
Parameters parse_parameters(std::istream& in, const std::string& source);

enum class Preset { low = 0, mid = 1, high = 2 };

TuningCurve band_curve(const Parameters& p, int band);

// A measured curve of one band, vctrl_v,freq_hz columns, in place of its three points
TuningCurve read_tuning_table(const std::string& path);
TuningCurve parse_tuning_table(std::istream& in, const std::string& source);
void replace_band_curve(Parameters& p, int band, const TuningCurve& curve);

// TEMPERATURE AND SUPPLY DRIFT
// Every numeric key and tuning table linear between the two ends of a file pair, (1 - x) a + x b,
// so x = 0 gives a and x = 1 gives b exactly. The pair must share fref, N, the tuning points
// and which optional keys it gives.
void check_drift_pair(const Parameters& a, const Parameters& b, const std::string& source);
Parameters drifted(const Parameters& a, const Parameters& b, double x);

// CALIBRATION AND LOOP GAIN

struct Calibration {
    int band;
    int trim;
    double count_difference;        // D, fbclk counts over 8192 reference cycles, mid less low preset
    double ip;
    double vctrl_lock;
    double vslow_lock;              // NaN without the slow path
    int slow_rail;                  // vslow clipped at slow_max_v (1) or slow_min_v (-1), else 0
    double kvco;                    // Hz/V at the lock point
    double loop_gain;               // K = g Ip R1 Kvco / N, 1/s
};

constexpr double kcal_cycles = 8192;
constexpr double kcal_target = 55.296;    // D at Kvco 150 MHz/V and 1.8 V: 8192 x 150 MHz/V x 0.08 x 1.8 V / 3.2 GHz
constexpr double trim_step = 1.065;
constexpr double band_target_hz = 3.2e9;

int pick_band(const Parameters& p);
int pick_trim(double count_difference);
Calibration calibrate(const Parameters& p);
Calibration calibrate(const Parameters& p, int band, int trim);    // given codes, as a run that sets them

// Settled lock point of a band. With the slow path, vslow takes the offset and vctrl sits at
// the integrator's reference unless vslow is at a rail.
struct LockPoint {
    double vctrl;
    double vslow;                   // NaN without the slow path
    int rail;
};
LockPoint lock_point(const Parameters& p, const TuningCurve& curve);

// LINEAR LOOP

struct LinearLoop {
    double gain;                    // g Ip Kvco / N, detector gain times 2 pi in Hz/V units
    double r1, c1, c2;              // c2 includes the varactors
    double slow_rate = 0;           // Ks / (Kvco Ts), rad/s, 0 without the slow path or at its rail

    std::complex<double> impedance(double freq) const;
    std::complex<double> open_loop(double freq) const;
    std::complex<double> closed_loop(double freq) const;
};

struct Response {
    double bandwidth;               // closed-loop -3 dB, Hz
    double peaking_db;
    double peak_freq;
};

LinearLoop linear_loop(const Parameters& p, const Calibration& cal, int detectors);
Response closed_loop_response(const LinearLoop& loop);

// REFERENCE CLOCK
// A rising edge at each whole cycle of the reference's phase and a falling edge
// at each whole cycle plus the duty. A stop removes the edges within it, and the
// first edge after it that would not change the level goes too.

class Reference {
public:
    Reference(double first_rise, double period, double duty = 0.5);

    void step_period(double at, double new_period);     // from the first rising edge at or after the time
    void step_phase(double at, double cycles);          // positive is early
    void stop(double from, double to);                  // level held and no edge in [from, to)

    struct Edge {
        double time;
        bool rising;
        double phase;                                   // cycles
    };
    std::vector<Edge> edges(double end) const;

private:
    double first_rise_;
    double period_;
    double duty_;
    double step_at_ = std::numeric_limits<double>::infinity();
    double step_period_ = 0;
    double jump_at_ = std::numeric_limits<double>::infinity();
    double jump_cycles_ = 0;
    std::vector<std::pair<double, double>> stops_;
};

// CONTROLLER
// The logic's view of the loop. The engine calls the clocks at the pins' edges and
// reads the outputs after each call.

struct ControlOutputs {
    bool pd = false;
    bool fast = false;
    int band = 8;
    int trim = 8;
    bool dual = false;
    bool pump_en = false;
    bool preset = false;
    int plev = 0;                   // 0 mid, 1 low, 2 high
};

class Controller {
public:
    virtual ~Controller() = default;
    virtual void clock_ref(bool level, double time) = 0;
    virtual void clock_fb(bool level, double time) = 0;
    virtual void set_far(bool far) = 0;
    virtual void sense_vctrl(double) {}    // at each reference rising edge, for the window comparators
    virtual ControlOutputs outputs() const = 0;
};

enum class DetectorMode { automatic, dual, single };

struct SequencerPlan {
    int band = 8;
    int trim = 8;
    double release_at = 45e-9;          // pump_en and the preset switch change on the first reference rise after
    DetectorMode mode = DetectorMode::automatic;
    int lockcfg = 448;                  // quiet reference cycles of far on the rising edge before TRACK
    double single_from = std::numeric_limits<double>::infinity();  // dual mode forced until here
    double period = 10e-9;              // reference period, for the timed mode change
    bool preset_first = false;          // hold the preset until the release
    int plev = 0;
};

// ACQ pulls in on both edges until far is quiet for a short run or the feedback count
// holds over a window, then counts LOCKCFG quiet cycles on the rising edge alone (TRACK)
class Sequencer : public Controller {
public:
    explicit Sequencer(const SequencerPlan& plan);

    void clock_ref(bool level, double time) override;
    void clock_fb(bool level, double time) override;
    void set_far(bool far) override { far_ = far; }
    ControlOutputs outputs() const override { return out_; }

    bool tracking() const { return tracking_; }
    double track_time() const { return track_time_; }

    static constexpr int pullin_quiet = 8;       // as samdip_ctrl's PULLIN_QUIET
    static constexpr int window_cycles = 128;   // held-count window

private:
    SequencerPlan plan_;
    ControlOutputs out_;
    bool far_ = false;
    bool released_ = false;
    bool tracking_ = false;
    int quiet_ = 0;
    int window_cycles_ = 0;             // reference cycles into the window in dual mode
    int window_edges_ = 0;              // feedback edges of both polarities over the window
    int cycle_edges_ = 0;               // since the last reference rise
    double track_time_ = std::numeric_limits<double>::quiet_NaN();
};

// EXACT EVENT-DRIVEN ENGINE

struct EngineStart {
    double vctrl = 0;
    double vzero = 0;                   // C1's voltage
    double osc_cycles = 0;              // oscillator phase at t = 0, cycles into the divider's period
    bool enabled = false;               // both detectors already out of reset, in the controller's mode
    bool cross_reset = true;
    bool retime_dual = true;            // else both detectors follow pump_en and dual on the falling edge
    bool stop_on_overload = true;       // else the oscillator stops while its frequency would be negative
    bool record = true;                 // else the result holds no edges or phase, for runs of millions of cycles
};

struct PhaseRecord {
    double time;                        // reference rising edge at the pin
    double error;                       // nearest fbclk rise less reference rise, fb late is positive
    double vctrl;
    double unwrapped;                   // reference phase less oscillator phase over N, cycles
};

enum class StopReason { end, overload };

struct EngineResult {
    StopReason reason = StopReason::end;
    double stop_time = 0;
    double release_time = std::numeric_limits<double>::quiet_NaN();    // rising detector out of reset
    double overload_time = std::numeric_limits<double>::quiet_NaN();   // first interval reaching zero frequency
    std::vector<double> ref_rise;
    std::vector<double> fb_rise;
    std::vector<PhaseRecord> phase;
    long events = 0;
};

class Engine {
public:
    Engine(const Parameters& p, Controller& controller, const Reference& reference, const EngineStart& start);
    // Reference edges from add_reference_edge alone, with the pin low until the first
    Engine(const Parameters& p, Controller& controller, const EngineStart& start);
    ~Engine();
    Engine(const Engine&) = delete;
    Engine& operator=(const Engine&) = delete;

    EngineResult run(double end);

    // A run in steps: advance to each time in turn, then take the result
    StopReason advance(double end);
    EngineResult result();
    double time() const;
    double oscillator_cycles() const;   // since t = 0, from EngineStart::osc_cycles
    double last_error() const;          // fb less ref at the rising detector's last comparison, NaN before
    double release_time() const;        // NaN until the rising detector leaves reset

    // The next reference pin edge, at or after time(), later than the last one given and of the
    // other level. Only an engine built without a Reference takes them.
    void add_reference_edge(double time, bool rising);

    // Faults for the logic bench
    void shift_frequency(double hertz); // every band
    void open_pump(bool open);          // no pump current, leakage alone
    void stop_feedback(bool stopped);   // fbclk held, the oscillator runs on

    // New plant parameters from here on, with the loop's state kept, for a drift
    void retune(const Parameters& p);

    double vctrl() const;
    double vslow() const;               // NaN without the slow path
    bool up() const;                    // either detector's UP
    bool dn() const;

private:
    struct State;
    State* state_;
};

// Fixed outputs, for runs without the logic
class HoldController : public Controller {
public:
    explicit HoldController(const ControlOutputs& out) : out_(out) {}
    void clock_ref(bool, double) override {}
    void clock_fb(bool, double) override {}
    void set_far(bool far) override { far_ = far; }
    ControlOutputs outputs() const override { return out_; }
    bool far() const { return far_; }

private:
    ControlOutputs out_;
    bool far_ = false;
};

// SCENARIOS

struct LockCase {
    double error;                       // starting frequency error, fraction
    int phase_index;                    // of 8 reference start phases
    DetectorMode mode;
    double lock_time;                   // from the release, s
    double settled;                     // mean error over the last microsecond
};

struct LockSummary {
    double worst_dual;
    double worst_single;
    double speedup_pct;
    std::vector<LockCase> cases;
};

constexpr double lock_band = 10e-12;
double lock_time(const std::vector<PhaseRecord>& phase, double release, double band, double& settled);
LockCase run_lock_case(const Parameters& p, const Calibration& cal, double error, int phase_index, DetectorMode mode,
                       double duty = 0.5);
LockSummary summarize_lock(const std::vector<LockCase>& cases);
LockSummary run_lock(const Parameters& p, double duty = 0.5);

struct StepPlan {
    double vctrl;
    double early = 1e-9;
    double release = 0.2e-6;
    double first_ref = 0.16e-6;
    double logic_delay = 1e-9;
    double single_from = 1.5e-6;
    double step_at = 2.0e-6;
    double step_ratio = 1.002;
    double end = 3.5e-6;
    double compared = 0;                // first compared reference rise to match, 0 for the model's own
};

struct StepResult {
    std::vector<PhaseRecord> phase;
    double compared;                    // first compared reference rise
    double start_error;
    double mean_before;                 // 1.8 to 2.0 us
    double wander_before;
    double mean_end;                    // 3.4 to 3.5 us
    long events;
};

StepResult run_step(const Parameters& p, const Calibration& cal, const StepPlan& plan);

// SAMPLED LOOP
// The reference's difference equation: a pump pulse of |theta_e|/omega_i per
// comparison, an R-C filter and a VCO of gain ko (rad/s/V).

struct SampledLoop {
    double omega_i;
    double ko;
    double ip;
    double r;
    double c;
    int detectors;                      // 1 or 2 comparisons per input cycle
};

struct SampledRun {
    std::vector<double> error;          // theta_e at each comparison, rad
};

SampledRun run_sampled(const SampledLoop& loop, double theta0, double delta_omega, int comparisons);
double k_tau(const SampledLoop& loop);                  // loop gain times tau, K = detectors Ko Ip R / (2 pi)
double sampled_bound_closed_form(const SampledLoop& loop);  // on K tau of that detector count
double sampled_bound_found(SampledLoop loop);               // by raising Ip, on K tau

struct ExactLimit {
    double ip;
    double k_tau;
    std::string reason;
};

// Generic loop of the reference: VCO linear in vctrl, series R-C, no divider
Parameters reference_loop(double fi, double ko_hz_per_v, double ip, double r, double c);
ExactLimit exact_limit(const Parameters& p, int detectors);

// JITTER

// supply_voltage is V^2/Hz on the oscillator's supply, which moves it by the pushing. It is
// made by the supply functions below, never read from a sources table.
enum class NoiseKind { oscillator_phase, pump_current, feedback_timing, output_timing, slow_voltage, supply_voltage };

struct NoiseSource {
    std::string name;
    NoiseKind kind;
    std::vector<double> offset;
    std::vector<double> value;

    double at(double freq) const;   // log-log between the given offsets
};

std::vector<NoiseSource> read_noise_sources(const std::string& path);
std::vector<NoiseSource> parse_noise_sources(std::istream& in, const std::string& source);

struct JitterResult {
    double total;                                   // s rms
    std::vector<std::pair<std::string, double>> by_source;
    std::vector<double> offset;
    std::vector<std::vector<double>> spectrum;      // output phase noise by source, rad^2/Hz at N fref
};

constexpr double jitter_from_hz = 10e3;
constexpr double jitter_to_hz = 50e6;
// slow_gain is Ks in Hz/V, which a slow_voltage source needs, and pushing the supply's in Hz/V,
// which a supply_voltage source needs. from and to narrow the integration, for one offset band.
JitterResult integrate_jitter(const Parameters& p, const Calibration& cal, const std::vector<NoiseSource>& sources,
                              double slow_gain = 0.0, double pushing = 0.0, double from = jitter_from_hz,
                              double to = jitter_to_hz);
double output_phase_noise(const JitterResult& result, double freq);  // all sources, rad^2/Hz

// SUPPLY NOISE
// A density in V/rtHz, white or against offset (offset_hz,density_v_per_rthz, log-log between
// rows, covering 10 kHz to 50 MHz), as a supply_voltage source named "supply"
constexpr double supply_density_max = 1e-3;     // V/rtHz, a larger density is taken as a unit error
NoiseSource white_supply(double density);
NoiseSource read_supply_table(const std::string& path);
NoiseSource parse_supply_table(std::istream& in, const std::string& source);
void check_pushing(double pushing, const Parameters& p);

// Peak timing deviation of the locked output from a supply tone of the given amplitude, s
double supply_tone_peak(const Parameters& p, const Calibration& cal, double pushing, double amplitude, double freq);

}  // namespace samdip
