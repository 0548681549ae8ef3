#pragma once

#include <algorithm>
#include <array>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <set>
#include <stdexcept>
#include <vector>

#include "model/link.h"
#include "model/logic.h"

namespace model {

// CODE AND DATA, WORD BY WORD
// A code change at word n + 1 comes from the votes of word n, so a move after a word without
// a data transition is one that no transition at the slicers asked for.
class WordWatch {
public:
    void push(int data_gray, int edge_gray, std::uint16_t word);
    void clear() { *this = WordWatch(); }

    long words = 0;
    int max_step = 0;          // codes, modular
    int max_lines = 0;         // Gray lines changed at once
    long wraps_up = 0;         // 63 -> 0
    long wraps_down = 0;       // 0 -> 63
    long edge_mismatches = 0;  // edge code other than data code + 16
    long quiet_words = 0;      // no data transition, the previous word's last bit included
    long busy_words = 0;
    long quiet_moves = 0;      // code changes on the word after a quiet one
    long last_busy = -1;       // word of the last data transition

private:
    bool primed_ = false;
    int binary_ = 0;
    int gray_ = 0;
    int last_bit_ = 0;
    bool quiet_ = false;
};

inline void WordWatch::push(int data_gray, int edge_gray, std::uint16_t word)
{
    const int binary = binary_of(data_gray);
    if (edge_gray != gray_of((binary + 16) & 63))
        ++edge_mismatches;

    const bool level = word == 0 || word == 0xffff;
    const bool quiet = primed_ && level && (word & 1) == last_bit_;
    if (primed_) {
        ++words;
        int change = (binary - binary_ + 64) % 64;
        if (change >= 32)
            change -= 64;
        max_step = std::max(max_step, std::abs(change));
        max_lines = std::max(max_lines, __builtin_popcount(static_cast<unsigned>((data_gray ^ gray_) & 63)));
        if (binary_ + change > 63)
            ++wraps_up;
        if (binary_ + change < 0)
            ++wraps_down;
        if (quiet_ && change != 0)
            ++quiet_moves;
        if (quiet)
            ++quiet_words;
        else {
            ++busy_words;
            last_busy = words;
        }
    }
    primed_ = true;
    binary_ = binary;
    gray_ = data_gray & 63;
    last_bit_ = (word >> 15) & 1;
    quiet_ = quiet;
}

// FLIPPED BITS
// Bits from, from + every, ... , count of them
inline std::set<long> periodic_bits(long from, long every, long count)
{
    if (from < 0 || every < 1 || count < 0)
        throw std::invalid_argument("periodic bits: from must not be negative, every must be at least 1");
    std::set<long> bits;
    for (long k = 0; k < count; ++k)
        bits.insert(from + k * every);
    return bits;
}

// The flipped set that holds every bit from `first` to `last` at `level` and leaves the others
inline std::set<long> held_bits(Pattern pattern, std::set<long> flipped, long first, long last, int level,
                                std::uint64_t phase = 0)
{
    BitSource source(pattern, flipped, phase);
    for (long k = 0; k <= last; ++k) {
        const int bit = source.next();
        if (k < first || bit == level)
            continue;
        if (!flipped.erase(k))
            flipped.insert(k);
    }
    return flipped;
}

struct WakeResult {
    std::array<double, 9> entry;  // s after the start write, by state, -1 when never entered
    decltype(entry) entry_error;  // V, DC error at the slicer input at each first entry
    double stop_error = 0.0;      // V, when the run stopped
    bool ready = false;
    int fail = 0;
    int state = 0;
    int code = 0;                 // binary
    std::array<int, 4> trim{};    // signed
    double start = 0.0;           // s, the cycle on which CONTROL was written
    double wakeup = 0.0;          // s from start to READY
    int wake_words = 0;           // the logic's own WAKE_WORDS
};

// Link and logic stepped together, one clk_hs cycle at a time
class Session {
public:
    Session(const Tables& tables, const Frontend& frontend, const TransmitterSettings& transmitter,
            const ReceiverSettings& receiver);

    // Reset, the extra register writes, CONTROL, then run until READY, a fail or the limit (s after start)
    WakeResult wake(int control, const std::vector<std::pair<int, int>>& writes, double limit, std::FILE* trace);

    void step();
    double time() const { return double(link_.cycles()) * Link::periods_per_cycle * tables_.period; }
    Controls controls() const;

    // From the first bit that no sample has seen once the logic enters `state`, the data hold
    // `level` for `span` seconds
    void hold_data(int state, int level, double span);
    double hold_start() const { return hold_start_; }  // s, -1 until the hold begins

    // Every word from the start write on, and from the start of the hold on
    const WordWatch& watch() const { return watch_; }
    const WordWatch& hold_watch() const { return hold_watch_; }
    void clear_watch() { watch_.clear(); }

    Transmitter& transmitter() { return transmitter_; }
    Link& link() { return link_; }
    Logic& logic() { return logic_; }
    long code() const { return code_; }  // unwrapped

private:
    void begin_hold();

    const Tables& tables_;
    const Frontend& frontend_;
    Transmitter transmitter_;
    Link link_;
    Logic logic_;
    long code_ = 0;
    int last_binary_ = 0;
    WordWatch watch_;
    WordWatch hold_watch_;
    int hold_state_ = -1;
    int hold_level_ = 1;
    double hold_span_ = 0.0;
    double hold_start_ = -1.0;
};

const char* fail_name(int fail);

}  // namespace model
