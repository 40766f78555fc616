#pragma once

#include "model.hpp"

// PLANT PARAMETERS
// One corner's parameter file for the model's engine, and the variants the cases need.

// Kvco as KCAL sees it, the secant between the low and high ladder levels, Hz/V
double ladder_kvco(const samdip::Parameters& p, int band);

// Ip R1 Kvco / N over its target, with the ladder Kvco
double gain_ratio(const samdip::Parameters& p, int band, int trim);

// Frequency at the mid level less 3.2 GHz, over the band's step to its neighbours
double band_error(const samdip::Parameters& p, int band);

// Every band moved by the same frequency
samdip::Parameters shifted(const samdip::Parameters& p, double hertz);

// The supply with the ladder, the slow integrator's reference and the pump current, then
// each band's curve scaled about its middle tuning point to the given ladder Kvco
samdip::Parameters scaled(const samdip::Parameters& p, double kvco, double vdd);

// Every ladder level at one vctrl, so a preset holds the oscillator there
samdip::Parameters held(const samdip::Parameters& p, double vctrl);
