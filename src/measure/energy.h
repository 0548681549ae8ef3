#pragma once

#include <vector>

namespace measure {

// Trapezoidal integral over [from, to], the ends interpolated
double integrate(const std::vector<double>& time, const std::vector<double>& value, double from, double to);

// Supply energy over [from, to] shared by bits, in pJ/bit. The sign of the current is
// dropped, since ngspice gives a source's delivered current as negative.
double energy_per_bit_pj(const std::vector<double>& time, const std::vector<double>& current, double supply,
                         double from, double to, long bits);

}  // namespace measure
