#include "model/pattern.h"

#include <array>
#include <stdexcept>

#include "measure/prbs.h"

namespace model {

Prbs31::Prbs31(std::uint32_t seed) : history_(0), seed_(seed & 0x7fffffffu)
{
    if (seed_ == 0)
        throw std::invalid_argument("prbs31: the seed must not be zero");
}

int Prbs31::next()
{
    int bit;
    if (emitted_ < 31)
        bit = static_cast<int>((seed_ >> (30 - emitted_)) & 1u);
    else
        bit = static_cast<int>(((history_ >> 27) ^ (history_ >> 30)) & 1u);
    history_ = ((history_ << 1) | static_cast<std::uint32_t>(bit)) & 0x7fffffffu;
    ++emitted_;
    if (emitted_ > 31)
        emitted_ = 31;
    return bit;
}

// The window steps by a linear map over GF(2), so a jump is that map's power, by squaring.
std::uint32_t prbs31_window(std::uint64_t position)
{
    using Map = std::array<std::uint32_t, 31>;  // image of each window bit
    auto apply = [](const Map& map, std::uint32_t window) {
        std::uint32_t image = 0;
        for (int bit = 0; bit < 31; ++bit)
            if ((window >> bit) & 1u)
                image ^= map[static_cast<std::size_t>(bit)];
        return image;
    };
    auto shift = [](std::uint32_t window) {
        return ((window << 1) & 0x7fffffffu) | (((window >> 30) ^ (window >> 27)) & 1u);
    };

    Map power;
    for (int bit = 0; bit < 31; ++bit)
        power[static_cast<std::size_t>(bit)] = shift(1u << bit);
    std::uint32_t window = 0x7fffffffu;
    for (std::uint64_t left = position % 0x7fffffffu; left > 0; left >>= 1) {
        if (left & 1u)
            window = apply(power, window);
        Map square;
        for (std::size_t bit = 0; bit < 31; ++bit)
            square[bit] = apply(power, power[bit]);
        power = square;
    }
    return window;
}

Pattern pattern_named(const std::string& name)
{
    if (name == "prbs7")
        return Pattern::prbs7;
    if (name == "prbs31")
        return Pattern::prbs31;
    if (name == "ones")
        return Pattern::ones;
    if (name == "zeros")
        return Pattern::zeros;
    throw std::runtime_error("unknown pattern '" + name + "' (prbs7, prbs31, ones or zeros)");
}

BitSource::BitSource(Pattern pattern, std::set<long> flipped, std::uint64_t phase)
    : pattern_(pattern), flipped_(std::move(flipped)), prbs31_(prbs31_window(phase)),
      prbs7_(measure::prbs7(measure::prbs7_period))
{
}

int BitSource::next()
{
    int bit = 0;
    switch (pattern_) {
    case Pattern::prbs7:
        bit = prbs7_[static_cast<std::size_t>(index_ % measure::prbs7_period)];
        break;
    case Pattern::prbs31:
        bit = prbs31_.next();
        break;
    case Pattern::ones:
        bit = 1;
        break;
    case Pattern::zeros:
        bit = 0;
        break;
    }
    if (flipped_.count(index_))
        bit ^= 1;
    ++index_;
    return bit;
}

void Prbs31Check::push(int bit)
{
    if (seen_ >= 31) {
        const int expected = static_cast<int>(((history_ >> 27) ^ (history_ >> 30)) & 1u);
        ++checked_;
        if (expected != bit)
            ++errors_;
    }
    history_ = ((history_ << 1) | static_cast<std::uint32_t>(bit & 1)) & 0x7fffffffu;
    ++seen_;
}

}  // namespace model
