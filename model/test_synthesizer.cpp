#include "synthesizer.hpp"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <limits>
#include <memory>
#include <sstream>

using namespace samdip;

namespace {

int passed = 0;
int failed = 0;

void check(bool ok, const std::string& what)
{
    if (ok) {
        ++passed;
    } else {
        ++failed;
        std::cout << "FAIL " << what << "\n";
    }
}

void check_near(double got, double want, double tolerance, const std::string& what)
{
    const bool ok = std::fabs(got - want) <= tolerance;
    if (!ok)
        std::cout << "     got " << got << ", want " << want << " +- " << tolerance << "\n";
    check(ok, what);
}

// The message must hold every given part
void check_fails(const std::function<void()>& action, const std::vector<std::string>& naming, const std::string& what)
{
    std::string message;
    try {
        action();
    } catch (const ModelError& error) {
        message = error.what();
    }
    bool ok = !message.empty();
    for (const std::string& part : naming)
        ok = ok && message.find(part) != std::string::npos;
    if (!ok)
        std::cout << "     message: '" << message << "'\n";
    check(ok, what + " is refused with a message naming it");
}

std::string cases_dir;
std::string scratch_dir;

std::string typical_text()
{
    std::ifstream file(cases_dir + "/typical.params");
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

std::string replace_line(const std::string& text, const std::string& key, const std::string& line)
{
    std::istringstream in(text);
    std::string out, row;
    while (std::getline(in, row))
        out += (row.rfind(key + " =", 0) == 0 ? line : row) + "\n";
    return out;
}

int line_of(const std::string& text, const std::string& key)
{
    std::istringstream in(text);
    std::string row;
    for (int number = 1; std::getline(in, row); ++number)
        if (row.rfind(key + " =", 0) == 0)
            return number;
    return -1;
}

int line_count(const std::string& text)
{
    int count = 0;
    for (char c : text)
        count += c == '\n';
    return count;
}

std::string write_case(const std::string& name, const std::string& text)
{
    const std::string path = scratch_dir + "/" + name;
    std::ofstream(path) << text;
    return path;
}

const double period = 10e-9;

Reference typical_reference(double duty = 0.5) { return Reference(5e-9, period, duty); }

// To TRACK, checked once a microsecond
bool run_to_lock(Synthesizer& pll, double limit = 400e-6)
{
    for (double end = pll.time() + 1e-6; !pll.locked() && end <= limit; end += 1e-6)
        pll.advance(end);
    return pll.locked();
}

double track_time(const Synthesizer& pll)
{
    for (const LogicTransition& change : pll.transitions())
        if (change.to == state_track)
            return change.time;
    return std::numeric_limits<double>::quiet_NaN();
}

// ENGINE ADDITIONS

void test_engine_additions()
{
    const Parameters p = read_parameters(cases_dir + "/typical.params");

    // Oscillator phase with the preset held: f t on top of the start phase
    ControlOutputs held;
    held.preset = true;
    held.band = 8;
    HoldController hold(held);
    EngineStart start;
    start.vctrl = start.vzero = p.preset[1];
    start.osc_cycles = 3.25;
    Engine free_run(p, hold, typical_reference(), start);
    check(free_run.oscillator_cycles() == 3.25, "oscillator phase at t = 0 is the start phase");
    free_run.advance(1.234567e-6);
    const double f = band_curve(p, 8).at(p.preset[1]);
    check_near(free_run.oscillator_cycles(), 3.25 + f * 1.234567e-6, 1e-6, "oscillator phase is f t after a step");

    // Given edges: the edges of the Reference, one at a time, give the same loop. The run
    // passes 4096 edges, so the list is trimmed on the way.
    ControlOutputs running_out;
    running_out.pd = false;
    running_out.pump_en = true;
    running_out.band = 8;
    running_out.trim = 9;
    auto lock_run = [&p, &running_out](bool given) {
        HoldController controller(running_out);
        EngineStart run_start;
        run_start.enabled = true;
        run_start.vctrl = run_start.vzero = band_curve(p, 8).solve(3.2e9 * 1.01);
        const Reference reference(5e-9, period, 0.45);
        std::unique_ptr<Engine> engine = given ? std::make_unique<Engine>(p, controller, run_start)
                                               : std::make_unique<Engine>(p, controller, reference, run_start);
        const std::vector<Reference::Edge> edges = reference.edges(30e-6);
        std::size_t next = 0;
        for (double end = 1e-6; end <= 30e-6 + 1e-12; end += 1e-6) {
            for (; given && next < edges.size() && edges[next].time < end + 1e-6; ++next)
                engine->add_reference_edge(edges[next].time, edges[next].rising);
            engine->advance(end);
        }
        return engine->result();
    };
    const EngineResult generated = lock_run(false), given = lock_run(true);
    bool same = generated.fb_rise.size() == given.fb_rise.size() && generated.fb_rise.size() > 2900
             && generated.ref_rise == given.ref_rise;
    for (std::size_t k = 0; same && k < generated.fb_rise.size(); ++k)
        same = generated.fb_rise[k] == given.fb_rise[k];
    check(same, "given edges at 45% duty run as the Reference's over 6000 edges");

    HoldController controller(running_out);
    Engine engine(p, controller, start);
    Engine generated_engine(p, controller, typical_reference(), start);
    check_fails([&] { generated_engine.add_reference_edge(5e-9, true); }, {"from its Reference"},
                "an edge given to an engine with a Reference");
    check_fails([&] { engine.add_reference_edge(5e-9, false); }, {"repeats the pin's level, low"},
                "a falling edge first");
    engine.add_reference_edge(5e-9, true);
    check_fails([&] { engine.add_reference_edge(5e-9, false); }, {"does not come after"}, "an edge at the last one's time");
    check_fails([&] { engine.add_reference_edge(std::nan(""), false); }, {"must be a number"}, "an edge at NaN");
    engine.advance(20e-9);
    check_fails([&] { engine.add_reference_edge(15e-9, false); }, {"before the engine's time"}, "an edge in the past");
    engine.add_reference_edge(20e-9, false);
    engine.add_reference_edge(25e-9, true);
    engine.advance(30e-9);
    check(engine.time() == 30e-9, "an edge at the engine's time is taken");
}

// PARAMETER FILES

void test_parameter_files()
{
    const std::string text = typical_text();
    const int last = line_count(text);

    Synthesizer pll;
    check_fails([&] { pll.load(cases_dir + "/no_such.params"); }, {"no_such.params: cannot open"}, "a missing file");
    check(!pll.loaded(), "a missing file loads nothing");
    check_fails([&] { pll.load(cases_dir + "/garbled.params"); }, {"garbled.params:9:", "'r1_ohm'", "22 kOhm"},
                "a garbled value");

    struct Bad {
        std::string name;
        std::string text;
        std::vector<std::string> naming;
    };
    auto at = [](const std::string& name, int line) { return name + ":" + std::to_string(line) + ":"; };
    const std::vector<Bad> bad = {
        {"no_equals.params", replace_line(text, "c1_f", "c1_f 35e-12"), {at("no_equals.params", line_of(text, "c1_f")), "name = value"}},
        {"unknown.params", text + "r2_ohm = 20e3\n", {at("unknown.params", last + 1), "unknown parameter 'r2_ohm'"}},
        {"band16.params", text + "band16_f0_hz = 3.2e9\n", {at("band16.params", last + 1), "'band16_f0_hz'"}},
        {"trim16.params", text + "ip_trim16_a = 1e-4\n", {at("trim16.params", last + 1), "'ip_trim16_a'"}},
        {"twice.params", text + "c2_f = 1e-12\n", {at("twice.params", last + 1), "'c2_f' given twice", "line " + std::to_string(line_of(text, "c2_f"))}},
        {"negative_r1.params", replace_line(text, "r1_ohm", "r1_ohm = -22e3"), {at("negative_r1.params", line_of(text, "r1_ohm")), "r1_ohm must be positive"}},
        {"vdd_high.params", replace_line(text, "vdd_v", "vdd_v = 3.3"), {at("vdd_high.params", line_of(text, "vdd_v")), "vdd_v must lie within"}},
        {"vdd_low.params", replace_line(text, "vdd_v", "vdd_v = 1.5"), {at("vdd_low.params", line_of(text, "vdd_v")), "vdd_v"}},
        {"hot.params", replace_line(text, "temp_c", "temp_c = 200"), {at("hot.params", line_of(text, "temp_c")), "temp_c"}},
        {"preset.params", replace_line(text, "preset_high_v", "preset_high_v = 1.9"), {at("preset.params", line_of(text, "preset_high_v")), "preset_high_v"}},
        {"ratio.params", replace_line(text, "ratio", "ratio = 1e12"), {at("ratio.params", line_of(text, "ratio")), "ratio"}},
        {"tuning.params", replace_line(text, "vco_v2_v", "vco_v2_v = 2.5"), {at("tuning.params", line_of(text, "vco_v2_v")), "vco_v2_v"}},
        {"missing.params", replace_line(text, "c1_f", ""), {"missing.params: missing parameter c1_f"}},
    };
    for (const Bad& file : bad) {
        const std::string path = write_case(file.name, file.text);
        check_fails([&] { pll.load(path); }, file.naming, file.name);
    }
    check(!pll.loaded(), "no refused file loads");

    // The supply's margin keeps both ends of the range and a little beyond
    for (const char* vdd : {"1.62", "1.71", "1.89", "1.98"}) {
        Synthesizer edge;
        edge.load(write_case("vdd.params", replace_line(text, "vdd_v", std::string("vdd_v = ") + vdd)));
        check(edge.loaded(), std::string("vdd_v = ") + vdd + " loads");
    }

    // The facade needs the band table and the varactors, which a bare file leaves out
    std::string no_table;
    {
        std::istringstream lines(text);
        for (std::string line; std::getline(lines, line);)
            if (line.rfind("band", 0) != 0 && line.rfind("vco_v", 0) != 0)
                no_table += line + "\n";
    }
    const std::string bare = write_case("bare.params", no_table);
    check_fails([&] { pll.load(bare); }, {"bare.params", "no band table"}, "a file without the band table");
    const std::string no_cvar = write_case("no_cvar.params", replace_line(text, "cvar_f", ""));
    check_fails([&] { pll.load(no_cvar); }, {"no_cvar.params", "cvar_f"}, "a file without cvar_f");

    // Every committed file but the garbled one still loads
    int files = 0;
    for (const std::string& folder : {cases_dir, cases_dir + "/drift"})
        for (const auto& entry : std::filesystem::directory_iterator(folder)) {
            const std::string path = entry.path().string();
            if (entry.path().extension() != ".params" || entry.path().filename() == "garbled.params")
                continue;
            ++files;
            try {
                Synthesizer each;
                each.load(path);
            } catch (const ModelError& error) {
                check(false, std::string("committed file loads: ") + error.what());
            }
        }
    check(files >= 18, "every committed parameter file tried, " + std::to_string(files));

    // A refused load keeps the parameters and the run
    pll.load(cases_dir + "/typical.params");
    pll.start(typical_reference());
    pll.write(reg_ctrl, ctrl_enable);
    pll.advance(3e-6);
    const double phase = pll.phase_i();
    const int state = pll.state();
    check_fails([&] { pll.load(write_case("negative_r1.params", replace_line(text, "r1_ohm", "r1_ohm = -1"))); },
                {"r1_ohm"}, "a bad file over a running loop");
    check(pll.loaded() && pll.started() && pll.parameters().r1 == 22e3 && pll.time() == 3e-6 && pll.phase_i() == phase
              && pll.state() == state,
          "a refused load leaves the parameters and the run");
    pll.load(cases_dir + "/tt.params");
    check(pll.loaded() && !pll.started() && pll.parameters().r1 == 21983, "a new file ends the run");
}

// CALLS OUT OF ORDER

void test_call_order()
{
    Synthesizer pll;
    check_fails([&] { pll.read(reg_status); }, {"Synthesizer::read", "call load first"}, "a read before loading");
    check_fails([&] { pll.start(); }, {"Synthesizer::start", "call load first"}, "a start before loading");
    check_fails([&] { pll.advance(1e-6); }, {"call load first"}, "an advance before loading");
    check_fails([&] { pll.parameters(); }, {"call load first"}, "the parameters before loading");
    check_fails([&] { pll.phase_i(); }, {"call load first"}, "the phase before loading");

    pll.load(cases_dir + "/typical.params");
    check_fails([&] { pll.read(reg_status); }, {"call start first"}, "a read before the start");
    check_fails([&] { pll.write(reg_ctrl, ctrl_enable); }, {"call start first"}, "a write before the start");
    check_fails([&] { pll.reference_edge(5e-9, true); }, {"call start first"}, "an edge before the start");

    pll.start(typical_reference());
    pll.advance(2e-6);
    check_fails([&] { pll.advance(1e-6); }, {"Synthesizer::advance", "cannot go back"}, "an advance backwards");
    check_fails([&] { pll.advance(std::nan("")); }, {"must be a number"}, "an advance to NaN");
    check(pll.time() == 2e-6, "a refused advance keeps the time");
    pll.advance(2e-6);
    check(pll.time() == 2e-6, "an advance to the present time is taken");

    check_fails([&] { pll.write(16, 1); }, {"Synthesizer::write", "address 16"}, "a write to address 16");
    check_fails([&] { pll.write(-1, 1); }, {"address -1"}, "a write to address -1");
    check_fails([&] { pll.write(reg_lockcfg, 256); }, {"data 256"}, "a write of 256");
    check_fails([&] { pll.write(reg_lockcfg, -1); }, {"data -1"}, "a write of -1");
    check_fails([&] { pll.read(16); }, {"Synthesizer::read", "address 16"}, "a read of address 16");
    check(pll.pending_writes() == 0 && pll.read(reg_lockcfg) == 112, "refused writes queue nothing");
    check_fails([&] { pll.reference_edge(3e-6, true); }, {"Reference given to start"},
                "an edge given beside a generated reference");
    check_fails([&] { pll.window(); }, {"window_low_v"}, "the window flag without thresholds");

    Synthesizer given;
    given.load(cases_dir + "/typical.params");
    given.start();
    given.reference_edge(5e-9, true);
    given.advance(8e-9);
    check_fails([&] { given.reference_edge(7e-9, false); }, {"Synthesizer::reference_edge", "before the engine's time"},
                "an edge before the present time");
    check_fails([&] { given.reference_edge(9e-9, true); }, {"repeats the pin's level, high"}, "two rising edges");
    given.reference_edge(10e-9, false);
    given.advance(11e-9);
    check(given.time() == 11e-9 && given.state() == state_off, "given edges taken after refused ones");
}

// START-UP AND REGISTERS

void test_startup()
{
    const Parameters p = read_parameters(cases_dir + "/typical.params");

    // In OFF the preset holds vctrl at mid in band 8, so clk_i runs at half that band's frequency
    Synthesizer off;
    off.load(cases_dir + "/typical.params");
    off.start(typical_reference());
    check(off.state() == state_off && off.outputs().pd && off.outputs().band == 8, "power-up in OFF");
    off.advance(1e-6);
    const double f = band_curve(p, 8).at(p.preset[1]);
    check_near(off.phase_i(), 0.5 * f * 1e-6, 1e-6, "clk_i is the oscillator's phase over 2");
    check(off.phase_i() - off.phase_q() == 0.25, "clk_q a quarter cycle behind clk_i");
    check_near(off.vctrl(), p.preset[1], 1e-12, "vctrl at the mid preset");

    // Cold start as samdip-model startup runs it, with the enable taken on the first edge
    Synthesizer pll;
    pll.load(cases_dir + "/typical.params");
    pll.start(typical_reference());
    pll.write(reg_ctrl, ctrl_enable);
    pll.advance(4e-9);
    check(pll.pending_writes() == 1 && pll.read(reg_ctrl) == 0, "a write waits for a reference rising edge");
    pll.advance(6e-9);
    check(pll.pending_writes() == 0 && pll.read(reg_ctrl) == ctrl_enable && pll.last_write_time() == 5e-9,
          "a write taken on the next rising edge");
    check(run_to_lock(pll), "cold start locks");
    const StartupResult reference = run_startup(p);
    const double locked = track_time(pll);
    const bool same_codes = pll.outputs().band == reference.band && pll.outputs().trim == reference.trim
                         && pll.read(reg_kcal) == reference.kcal;
    if (!same_codes)
        std::cout << "     band " << pll.outputs().band << ", trim " << pll.outputs().trim << ", KCAL "
                  << pll.read(reg_kcal) << " against " << reference.band << ", " << reference.trim << ", "
                  << reference.kcal << "\n";
    check(same_codes, "cold start picks samdip-model startup's band, trim and KCAL");
    check_near(locked - pll.last_write_time(), reference.locked - reference.enabled, 50e-9,
               "time to locked as samdip-model startup's");
    const std::vector<LogicTransition>& changes = pll.transitions();
    check(changes.size() == 5 && changes[0].from == state_off && changes[0].to == state_bias, "five state changes");
    if (changes.size() == 5) {
        check_near(changes[0].time - pll.last_write_time(), period, 1e-15, "OFF to BIAS one cycle after the write");
        check_near(changes[1].time - changes[0].time, 2e-6, 1e-15, "BIAS 200 cycles");
    }
    check(!pll.lol() && !pll.cal_fail() && pll.read(reg_status) >> 5 == state_track
              && (pll.read(reg_status) & status_locked),
          "TRACK in STATUS with locked");

    const double from = pll.time(), phase_from = pll.phase_i();
    pll.advance(from + 2e-6);
    check_near((pll.phase_i() - phase_from) / 2e-6, 1.6e9, 1e3, "clk_i at 1.6 GHz in lock");
    check(std::fabs(pll.phase_error()) < 20e-12, "phase error within 20 ps in lock");

    // Two writes in a row take two edges, and a code the logic refuses is flagged by it
    const double now = pll.time();
    pll.write(reg_lockcfg, 50);
    pll.write(reg_band, 16);
    pll.advance(now + 10e-9);
    check(pll.pending_writes() == 1 && pll.read(reg_lockcfg) == 50, "first of two writes on the first edge");
    const double first = pll.last_write_time();
    pll.advance(now + 20e-9);
    check(pll.pending_writes() == 0, "second write taken");
    check_near(pll.last_write_time() - first, period, 1e-15, "second write on the next edge");
    check((pll.read(reg_status) & status_refused) && pll.read(reg_band) == reference.band && pll.locked(),
          "BAND 16 refused by the logic and flagged in STATUS");

    // Restart from TRACK, then rst_n
    pll.write(reg_ctrl, ctrl_enable | ctrl_restart);
    pll.advance(pll.time() + 30e-9);
    check(pll.state() == state_bias && !pll.locked(), "restart from TRACK to BIAS");
    pll.hold_reset(true);
    check(pll.state() == state_off && pll.read(reg_ctrl) == 0 && pll.read(reg_lockcfg) == 112, "rst_n held resets");
    pll.advance(pll.time() + 100e-9);
    pll.hold_reset(false);
    pll.advance(pll.time() + 100e-9);
    check(pll.state() == state_off, "OFF after the reset's release");
}

// A stop in TRACK drops locked, and the loop locks again once the reference is back
void test_reference_stop()
{
    Reference stopped = typical_reference();
    stopped.stop(200e-6, 202e-6);
    Synthesizer pll;
    pll.load(cases_dir + "/typical.params");
    pll.start(stopped);
    pll.write(reg_ctrl, ctrl_enable);
    check(run_to_lock(pll, 199e-6), "locked before the stop");
    pll.advance(201e-6);
    check(!pll.locked() && !pll.outputs().pump_en, "locked and pump_en low while the reference is stopped");
    pll.advance(220e-6);
    check(pll.locked() && pll.lol(), "TRACK again after the stop, with lol");
}

// The testbench's own edges, here the Reference's at 45% duty, give the same start-up
void test_given_edges()
{
    const Reference reference = typical_reference(0.45);
    const std::vector<Reference::Edge> edges = reference.edges(200e-6);
    Synthesizer generated, given;
    for (Synthesizer* pll : {&generated, &given})
        pll->load(cases_dir + "/typical.params");
    generated.start(reference);
    given.start();
    std::size_t next = 0;
    bool same = true;
    for (Synthesizer* pll : {&generated, &given})
        pll->write(reg_ctrl, ctrl_enable);
    for (double end = 1e-6; end <= 200e-6 + 1e-12; end += 1e-6) {
        for (; next < edges.size() && edges[next].time < end; ++next)
            given.reference_edge(edges[next].time, edges[next].rising);
        generated.advance(end);
        given.advance(end);
        same = same && generated.phase_i() == given.phase_i() && generated.vctrl() == given.vctrl()
            && generated.state() == given.state();
    }
    check(same && given.locked(), "given edges start up as the generated reference, locked by 200 us");
    check(generated.transitions().size() == given.transitions().size()
              && track_time(generated) == track_time(given),
          "the same state changes at the same edges");

    // Without edges the pin holds, as in a stop
    given.advance(210e-6);
    check(!given.locked(), "no edges given, and locked falls");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: test-synthesizer CASES_DIR\n";
        return 2;
    }
    cases_dir = argv[1];
    char scratch[] = "/tmp/test-synthesizer.XXXXXX";
    if (!mkdtemp(scratch)) {
        std::cerr << "test-synthesizer: no scratch folder\n";
        return 2;
    }
    scratch_dir = scratch;

    const std::vector<std::pair<std::string, std::function<void()>>> groups = {
        {"engine additions", test_engine_additions},
        {"parameter files", test_parameter_files},
        {"call order", test_call_order},
        {"start-up", test_startup},
        {"reference stop", test_reference_stop},
        {"given edges", test_given_edges},
    };
    for (const auto& [name, group] : groups) {
        try {
            group();
        } catch (const std::exception& error) {
            check(false, name + " stopped: " + error.what());
        }
    }
    std::filesystem::remove_all(scratch_dir);

    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
