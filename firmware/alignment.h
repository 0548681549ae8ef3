#pragma once

#include <cmath>
#include <cstdint>
#include <stdexcept>

namespace firmware {

constexpr std::uint64_t prbs31_period = 0x7fffffffull;

struct Alignment {
    std::uint64_t phase = 0;  // PRBS31 position of the first bit
    double shift = 0.0;       // s
    long bits = 0;            // sent between the two starts
};

// The transmitter's phase and shift that give a start `cycles` clk_hs cycles later than another
// the same bits at the same instants from its start. The cycles are the receiver's and the bits
// the transmitter's, so with a ppm offset a cycle is not a whole number of bits: the bits sent
// are rounded and the rest of the time goes into the shift.
inline Alignment align_start(std::uint64_t phase, double shift, long cycles, double cycle_s, double unit_s)
{
    if (cycles < 0)
        throw std::invalid_argument("alignment: the later start comes before the earlier one");
    if (!(cycle_s > 0.0) || !(unit_s > 0.0) || !std::isfinite(cycle_s) || !std::isfinite(unit_s) || !std::isfinite(shift))
        throw std::invalid_argument("alignment: the cycle and the unit interval must be positive, the shift finite");

    const double elapsed = double(cycles) * cycle_s;
    Alignment aligned;
    aligned.bits = std::lround(elapsed / unit_s);
    aligned.shift = shift + (elapsed - double(aligned.bits) * unit_s);
    const std::uint64_t back = static_cast<std::uint64_t>(aligned.bits) % prbs31_period;
    aligned.phase = (phase % prbs31_period + prbs31_period - back) % prbs31_period;
    return aligned;
}

}  // namespace firmware
