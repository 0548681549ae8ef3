#pragma once

#include <string>
#include <vector>

#include "measure/wave.h"

namespace measure {

// Trapezoidal integral over [from, to], the ends interpolated
double integrate(const std::vector<double>& time, const std::vector<double>& value, double from, double to);

// Supply energy over [from, to] shared by bits, in pJ/bit. The sign of the current is
// dropped, since ngspice gives a source's delivered current as negative. A supply that carries
// no charge is refused.
double energy_per_bit_pj(const std::vector<double>& time, const std::vector<double>& current, double supply,
                         double from, double to, long bits);

// Sum of the wave's current columns named in a space-separated list. Throws on an empty list,
// a name that the wave does not hold and a name given twice.
std::vector<double> supply_current(const Wave& wave, const std::string& names);

}  // namespace measure
