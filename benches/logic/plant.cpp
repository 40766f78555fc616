#include "plant.hpp"

#include <algorithm>
#include <cmath>

#include "logic.hpp"

using namespace samdip;

// Kvco as KCAL counts it, between the low and the mid preset
double ladder_kvco(const Parameters& p, int band)
{
    const TuningCurve curve = band_curve(p, band);
    return (curve.at(p.preset[1]) - curve.at(p.preset[0])) / (p.preset[1] - p.preset[0]);
}

double gain_ratio(const Parameters& p, int band, int trim)
{
    return p.ip_trim[trim] * p.r1 * ladder_kvco(p, band) / p.ratio / gain_target;
}

double band_error(const Parameters& p, int band)
{
    const double here = band_curve(p, band).at(p.preset[1]);
    const int neighbour = band == band_count - 1 ? band - 1 : band + 1;
    const double step = std::fabs(here - band_curve(p, neighbour).at(p.preset[1]));
    return (here - band_target_hz) / step;
}

Parameters shifted(const Parameters& p, double hertz)
{
    Parameters result = p;
    for (auto& band : result.band_f)
        for (double& f : band)
            f += hertz;
    return result;
}

Parameters scaled(const Parameters& p, double kvco, double vdd)
{
    Parameters result = p;
    const double ratio = vdd / p.vdd;
    result.vdd = vdd;
    for (double& level : result.preset)
        level *= ratio;
    result.slow.reference *= ratio;
    for (double& current : result.ip_trim)
        current *= ratio;
    for (int b = 0; b < band_count; ++b) {
        const double factor = kvco / ladder_kvco(result, b);
        auto& f = result.band_f[b];
        const double middle = f[1];
        for (double& point : f)
            point = middle + factor * (point - middle);
    }
    return result;
}

Parameters held(const Parameters& p, double vctrl)
{
    Parameters result = p;
    result.preset = {vctrl, vctrl, vctrl};
    return result;
}
