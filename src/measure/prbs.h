#pragma once

#include <cstddef>
#include <vector>

namespace measure {

constexpr int prbs7_period = 127;

// PRBS7 of x^7 + x^6 + 1: bit[n] = bit[n-6] xor bit[n-7], the first seven bits
// being the seed from its bit 6 down to bit 0
std::vector<int> prbs7(std::size_t count, unsigned seed = 0x7f);

}  // namespace measure
