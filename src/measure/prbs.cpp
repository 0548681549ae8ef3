#include "measure/prbs.h"

#include <stdexcept>

namespace measure {

std::vector<int> prbs7(std::size_t count, unsigned seed)
{
    seed &= 0x7f;
    if (seed == 0)
        throw std::invalid_argument("prbs7: the seed must not be zero");

    std::vector<int> bits;
    bits.reserve(count);
    for (std::size_t n = 0; n < count; ++n) {
        if (n < 7)
            bits.push_back(static_cast<int>((seed >> (6 - n)) & 1u));
        else
            bits.push_back(bits[n - 6] ^ bits[n - 7]);
    }
    return bits;
}

}  // namespace measure
