#include <samdip/synthesizer.hpp>

#include <cstdio>
#include <exception>

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: %s PARAMS\n", argv[0]);
        return 2;
    }

    try {
        samdip::Synthesizer pll;
        pll.load(argv[1]);

        // 100 MHz reference at 50% duty, first rising edge half a period in
        const double period = 1 / pll.parameters().fref;
        pll.start(samdip::Reference(0.5 * period, period));
        pll.write(samdip::reg_ctrl, samdip::ctrl_enable);

        // Cold start to TRACK
        for (double end = 1e-6; !pll.locked() && end <= 400e-6; end += 1e-6)
            pll.advance(end);
        if (!pll.locked()) {
            std::fprintf(stderr, "no lock within 400 us, state %s\n", samdip::state_name(pll.state()));
            return 1;
        }
        double locked_at = 0;
        for (const samdip::LogicTransition& change : pll.transitions())
            if (change.to == samdip::state_track)
                locked_at = change.time;

        // Clocks over one more microsecond in lock
        const double from = pll.time();
        const double phase_from = pll.phase_i();
        pll.advance(from + 1e-6);
        const double clk_i_hz = (pll.phase_i() - phase_from) / (pll.time() - from);
        const double spacing = pll.phase_i() - pll.phase_q();   // cycles of clk_i

        std::printf("time_to_locked_us = %.2f\n", 1e6 * (locked_at - pll.last_write_time()));
        std::printf("band = %d\n", pll.outputs().band);
        std::printf("trim = %d\n", pll.outputs().trim);
        std::printf("kcal = %d\n", pll.read(samdip::reg_kcal));
        std::printf("vctrl_v = %.4f\n", pll.vctrl());
        std::printf("clk_i_mhz = %.4f\n", 1e-6 * clk_i_hz);
        std::printf("iq_spacing_deg = %.3f\n", 360 * spacing);
        std::printf("iq_spacing_ps = %.3f\n", 1e12 * spacing / clk_i_hz);
        std::printf("locked = %d\n", pll.locked() ? 1 : 0);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "%s\n", error.what());
        return 2;
    }
    return 0;
}
