#pragma once

#include <string>
#include <vector>

#include "measure/wave.h"

namespace measure {

struct Bit {
    double start = 0.0;  // s
    int value = 0;
};

struct Levels {
    double midpoint = 0.0;    // halfway between the one and zero means
    double one = 0.0;
    double zero = 0.0;
    double separation = 0.0;  // one less zero
    double delay = 0.0;       // from the middle of a bit to its sampling instant
    long ones = 0;
    long zeros = 0;
    double mean = 0.0;        // time average of the column over the window
    double balanced = 0.0;    // time average as if ones and zeros were equal in number
};

// DC level of NRZ data in the window at +- half_width, from samples taken at each bit's own
// start + ui / 2 + delay. The delay is searched from 0 to max_delay for the widest separation.
// Throws std::runtime_error when the window leaves the wave, holds fewer than 16 ones or
// zeros, or shows no data or inverted data.
Levels data_levels(const Wave& wave, const std::string& column, const std::vector<Bit>& bits, double ui, double at,
                   double half_width, double max_delay = 300e-12, double delay_step = 1e-12);

}  // namespace measure
