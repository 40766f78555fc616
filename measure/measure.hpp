#pragma once

#include <istream>
#include <limits>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace samdip {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

bool parse_number(const std::string& token, double& value);     // whole token, finite

// WRDATA RECORDS

struct Record {
    std::string source;
    std::vector<std::string> names;             // names[0] is the time axis
    std::vector<std::vector<double>> columns;

    const std::vector<double>& time() const { return columns.front(); }
    const std::vector<double>& column(const std::string& name) const;
};

Record read_wrdata(const std::string& path);
Record parse_wrdata(std::istream& in, const std::string& source);

// WAVEFORMS AND EDGES

struct Waveform {
    std::vector<double> time;
    std::vector<double> value;
};

struct Window {
    double from = -std::numeric_limits<double>::infinity();
    double to = std::numeric_limits<double>::infinity();
};

struct Edges {
    std::vector<double> rise;
    std::vector<double> fall;
};

Waveform waveform(const Record& record, const std::string& signal, const std::string& minus = "");
Waveform slice(const Waveform& wave, const Window& window);
double midpoint_threshold(const Waveform& wave);
Edges crossings(const Waveform& wave, double threshold, const Window& window);
Edges find_edges(const Waveform& wave, std::optional<double> threshold, const Window& window);

// CLOCK TIMING

struct Spread {
    double mean;
    double worst;
};

struct Quadrature {
    double period;
    double rise_error;      // mean t(Q) - t(I) - T/4 over rising pairs
    double fall_error;
    double worst_error;     // largest |error| of any single pair
    double duty_i;
    double duty_q;
};

double frequency(const Edges& edges);
double duty_cycle(const Edges& edges);
Spread pulse_widths(const Edges& edges);
double mean_delay(const std::vector<double>& start, const std::vector<double>& stop);
Quadrature quadrature(const Edges& i, const Edges& q);

// PHASE AND LOCK

struct PhaseSample {
    double time;
    double error;           // t(fb) - t(ref), fb late is positive
};

struct LockLimits {
    double band = 10e-12;
    double mean_max = 100e-12;
    double slip_check_from = 0.2e-6;
};

struct LockJudgement {
    bool locked;
    double mean;
    double wander;
    int slips;
    double settle;          // from here on within band of the window mean
    int cycles;
};

std::vector<PhaseSample> phase_errors(const std::vector<double>& ref_rise, const std::vector<double>& fb_rise);
LockJudgement judge_lock(const std::vector<double>& ref_rise, const std::vector<double>& fb_rise,
                         const Window& window, const LockLimits& limits);

// MODEL AGAINST TRANSISTORS

struct ResponseError {
    double error_pct;       // largest difference over the largest transistor deviation
    double peak;            // largest transistor deviation from its settled mean
    int pairs;
};

std::vector<PhaseSample> read_phase_table(const std::string& path);
std::vector<PhaseSample> parse_phase_table(std::istream& in, const std::string& source);
ResponseError response_error(const std::vector<PhaseSample>& model, const std::vector<PhaseSample>& transistor,
                             const Window& settled, const Window& response, double pairing);

// DIVISION AND CORRECTION

struct CycleCount {
    int least;              // clock rising edges in one divided period
    int most;
    int periods;
};

struct Correction {
    double first;           // phase error at the first compared reference edge
    double last;            // and the given number of reference cycles later
    double free;            // where the free-running drift alone would have taken it
    double pulled;          // last - free, what the loop did
    bool toward_zero;       // pulled against the first error by at least the least fraction of it
};

CycleCount count_cycles(const std::vector<double>& clock_rise, const std::vector<double>& divided_rise,
                        const Window& window);
Correction judge_correction(const std::vector<double>& ref_rise, const std::vector<double>& fb_rise, double from,
                            int cycles, double least_fraction, double drift);

// REFERENCE SPUR

double tone_amplitude(const Waveform& wave, double frequency, const Window& window);
double fm_spur_dbc(double kvco, double amplitude, double fref);

// BAND TABLE

struct BandPoint {
    int band;
    double vctrl;
    double freq;
};

struct BandSummary {
    double f_low;
    double f_high;
    double overlap_pct;     // least over adjacent band codes
    std::map<int, double> kvco;
};

std::vector<BandPoint> read_band_table(const std::string& path);
std::vector<BandPoint> parse_band_table(std::istream& in, const std::string& source);
BandSummary summarize_bands(const std::vector<BandPoint>& points);

// IMPULSE SENSITIVITY

struct IsfSettings {
    double charge = 0;          // differential charge of one kick
    double width = 0;           // kick duration, the voltage step is read across it
    double window = 1e-9;       // crossings averaged before each kick and before the next
};

struct KickResponse {
    double time;            // kick centre
    double phase;           // 0 to 2 pi from the free run's rising zero crossing
    double shift;           // kicked run ahead of the free run, rad
    double step;            // differential voltage step across the kick
};

struct Isf {
    std::vector<KickResponse> kicks;
    std::vector<std::pair<double, double>> curve;      // phase, rad per coulomb, by phase
    double period = 0;
    double peak = 0;            // differential amplitude
    double capacitance = 0;     // differential, from the kicks' voltage steps
    double qmax = 0;
    double rms = 0;             // of the ISF normalised to qmax
    double dc = 0;
};

struct NoiseSample {
    double phase;
    double offset;
    double white;           // differential short-circuit current, A^2/Hz
    double plus;            // outp alone, tank coil left out
    double minus;
    double plus_floor;      // the same far above any flicker corner
    double minus_floor;
};

Isf measure_isf(const Waveform& free, const Waveform& kicked, const std::vector<double>& kick_times,
                const IsfSettings& settings);
double isf_at(const Isf& isf, double phase);                    // rad per coulomb
std::vector<NoiseSample> read_noise_table(const std::string& path);
std::vector<double> read_kick_times(const std::string& path);

struct TankPoint {
    double phase;
    double plus;
    double minus;
    double extra;           // a third signal at the same instant, 0 without one
};

// Evenly spaced over the last whole cycle of the free run that ends before the given time
std::vector<TankPoint> tank_points(const Waveform& plus, const Waveform& minus, const Waveform* extra, double period,
                                   double before, int count);
std::vector<std::pair<double, double>> oscillator_phase_noise(const Isf& isf, const std::vector<NoiseSample>& samples);

// NOISE SOURCES

struct SpectrumPoint {
    double offset;
    double density;
};

std::vector<SpectrumPoint> read_spectrum(const std::string& path);            // offset and density a line
std::vector<SpectrumPoint> timing_noise(const std::vector<SpectrumPoint>& voltage, double slope, double rate,
                                        double top);
std::vector<SpectrumPoint> pushed_phase_noise(const std::vector<SpectrumPoint>& current, double pushing);
std::vector<SpectrumPoint> duty_weighted(const std::vector<SpectrumPoint>& on, const std::vector<SpectrumPoint>& idle,
                                         double fraction);

}  // namespace samdip
