#pragma once

#include <cstdint>
#include <set>
#include <string>
#include <vector>

namespace model {

// PRBS31 of x^31 + x^28 + 1: bit[n] = bit[n-28] xor bit[n-31], the first 31 bits being the
// seed from its bit 30 down to bit 0 (the same convention as measure::prbs7)
class Prbs31 {
public:
    explicit Prbs31(std::uint32_t seed = 0x7fffffffu);
    int next();

private:
    std::uint32_t history_;  // bit 0 the newest
    int emitted_ = 0;
    std::uint32_t seed_;
};

// The 31 bits of PRBS31 from `position` on, as a Prbs31 seed; positions repeat every 2^31 - 1
std::uint32_t prbs31_window(std::uint64_t position);

enum class Pattern { prbs7, prbs31, ones, zeros };

Pattern pattern_named(const std::string& name);

// Bits of a pattern, one at a time. PRBS31 starts at `phase` in its sequence, and the flipped
// indices count from the first bit sent.
class BitSource {
public:
    explicit BitSource(Pattern pattern, std::set<long> flipped = {}, std::uint64_t phase = 0);
    int next();
    long count() const { return index_; }

private:
    Pattern pattern_;
    std::set<long> flipped_;
    long index_ = 0;
    Prbs31 prbs31_;
    std::vector<int> prbs7_;
};

// Self-synchronising PRBS31 check of a received stream: a bit that breaks the recurrence
// counts one error, so a single wrong bit counts three
class Prbs31Check {
public:
    void push(int bit);
    long errors() const { return errors_; }
    long checked() const { return checked_; }

private:
    std::uint32_t history_ = 0;
    long seen_ = 0;
    long errors_ = 0;
    long checked_ = 0;
};

// Interpolator code lines
inline int gray_of(int binary) { return (binary ^ (binary >> 1)) & 63; }
inline int binary_of(int gray)
{
    int binary = gray & 63;
    for (int shift = 1; shift < 6; shift <<= 1)
        binary ^= binary >> shift;
    return binary & 63;
}

// Sign and magnitude (bit 5 the sign, 1 raising the threshold) to a signed code and back
inline int signed_trim(int raw) { return (raw & 32) ? (raw & 31) : -(raw & 31); }
inline int raw_trim(int code) { return code > 0 ? (32 | code) : (-code & 31); }

}  // namespace model
