#include <cstdio>
#include <stdexcept>
#include <string>

#include "measure/prbs.h"

#include "check.h"

namespace {

using unit::check;

}  // namespace

int main()
{
    const auto bits = measure::prbs7(400);

    // FIRST BITS
    // Typed from the recurrence by hand: seven ones, then 0000001 0000011 0000101.
    const std::string first = "1111111000000100000110000101";
    std::string made;
    for (std::size_t index = 0; index < first.size(); ++index)
        made += static_cast<char>('0' + bits[index]);
    check("prbs7_first_bits", made == first);

    // PERIOD 127
    bool repeats = true;
    for (std::size_t index = 0; index + 127 < bits.size(); ++index)
        repeats = repeats && bits[index] == bits[index + 127];
    check("prbs7_repeats_after_127", repeats);

    int shortest = 0;
    for (int shift = 1; shift < 127 && shortest == 0; ++shift) {
        bool same = true;
        for (int index = 0; index < 127 && same; ++index)
            same = bits[index] == bits[index + shift];
        if (same)
            shortest = shift;
    }
    check("prbs7_no_shorter_period", shortest == 0);

    int ones = 0;
    for (int index = 0; index < 127; ++index)
        ones += bits[index];
    check("prbs7_64_ones_a_period", ones == 64);

    // SEEDS
    const auto other = measure::prbs7(14, 0x01);
    check("prbs7_seed_sets_first_bits", other[0] == 0 && other[5] == 0 && other[6] == 1 && other[7] == 0 && other[13] == 1);

    bool refused = false;
    try {
        measure::prbs7(10, 0);
    } catch (const std::invalid_argument&) {
        refused = true;
    }
    check("prbs7_zero_seed_refused", refused);

    return unit::failures ? 1 : 0;
}
