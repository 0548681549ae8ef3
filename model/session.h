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
// a data transition is one that no transition at the slicers asked for. The edge code may leave
// data + 16 only while the lock probe can run, by at most probe_limit codes and one code a word.
class WordWatch {
public:
    void push(int data_gray, int edge_gray, std::uint16_t word, bool probing = false);
    void clear();

    int probe_limit = 0;       // codes, from the probe's programmed offset
    long words = 0;
    int max_step = 0;          // codes, modular
    int max_lines = 0;         // Gray lines changed at once
    long wraps_up = 0;         // 63 -> 0
    long wraps_down = 0;       // 0 -> 63
    long edge_mismatches = 0;  // edge code other than data code + 16, the probe's offsets aside
    int edge_max_step = 0;     // codes, modular
    int edge_offset_high = 0;  // edge code minus data code + 16
    int edge_offset_low = 0;
    long probe_words = 0;      // edge code off data code + 16
    long probes = 0;           // walks up from data code + 16
    long quiet_words = 0;      // no data transition, the previous word's last bit included
    long busy_words = 0;
    long quiet_moves = 0;      // code changes on the word after a quiet one
    long last_busy = -1;       // word of the last data transition

private:
    bool primed_ = false;
    int binary_ = 0;
    int gray_ = 0;
    int edge_binary_ = 0;
    int offset_ = 0;
    int last_bit_ = 0;
    bool quiet_ = false;
};

// Modular distance from one code to the next, -32 to 31
inline int code_change(int from, int to)
{
    const int change = (to - from + 64) % 64;
    return change >= 32 ? change - 64 : change;
}

inline void WordWatch::clear()
{
    const int limit = probe_limit;
    *this = WordWatch();
    probe_limit = limit;
}

inline void WordWatch::push(int data_gray, int edge_gray, std::uint16_t word, bool probing)
{
    const int binary = binary_of(data_gray);
    const int edge_binary = binary_of(edge_gray);
    const int offset = code_change((binary + 16) & 63, edge_binary);
    const bool probe_offset = probing && std::abs(offset) <= probe_limit && std::abs(offset - offset_) <= 1;
    if (offset != 0 && !probe_offset)
        ++edge_mismatches;
    if (offset != 0)
        ++probe_words;
    if (probing && offset_ == 0 && offset == 1)
        ++probes;
    edge_offset_high = std::max(edge_offset_high, offset);
    edge_offset_low = std::min(edge_offset_low, offset);

    const bool level = word == 0 || word == 0xffff;
    const bool quiet = primed_ && level && (word & 1) == last_bit_;
    if (primed_) {
        ++words;
        const int change = code_change(binary_, binary);
        max_step = std::max(max_step, std::abs(change));
        max_lines = std::max(max_lines, __builtin_popcount(static_cast<unsigned>((data_gray ^ gray_) & 63)));
        edge_max_step = std::max(edge_max_step, std::abs(code_change(edge_binary_, edge_binary)));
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
    edge_binary_ = edge_binary;
    offset_ = offset;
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

// The DC-loop and mute lines from `time` (s after the start write) on
struct ControlChange {
    double time = 0.0;
    bool preset = false, fast = false, mid = false, mute = false;
};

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
    long start_cycles = 0;        // clk_hs cycles from the first reset cycle to that write
    double wakeup = 0.0;          // s from start to READY
    double probe = -1.0;          // s from start to the last lock probe's first edge step, -1 for none
    long probes = 0;
    int wake_words = 0;           // the logic's own WAKE_WORDS
    std::vector<ControlChange> changes;  // the DC-loop and mute lines at the start and at each change

    // s from the last probe's first edge step to the entry to PRBS (state 7), -1 for none
    double probe_time() const { return probe < 0.0 || entry[7] < probe ? -1.0 : entry[7] - probe; }
};

// Link and logic stepped together, one clk_hs cycle at a time
class Session {
public:
    Session(const Tables& tables, const Frontend& frontend, const TransmitterSettings& transmitter,
            const ReceiverSettings& receiver);

    static constexpr int lock_state = 6;
    static constexpr int ready_state = 8;

    // Reset, the extra register writes, CONTROL, then run until READY, a fail or the limit (s after start)
    WakeResult wake(int control, const std::vector<std::pair<int, int>>& writes, double limit, std::FILE* trace);

    void step();
    double time() const { return double(link_.cycles()) * Link::periods_per_cycle * tables_.period; }
    Controls controls() const;

    // From the first bit that no sample has seen `delay` seconds after the logic enters `state`,
    // the data hold `level` for `span` seconds
    void hold_data(int state, int level, double span, double delay = 0.0);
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
    double last_probe_ = -1.0;  // s
    WordWatch watch_;
    WordWatch hold_watch_;
    int hold_state_ = -1;
    int hold_level_ = 1;
    double hold_span_ = 0.0;
    double hold_delay_ = 0.0;
    double hold_entered_ = -1.0;  // s, when the logic first entered hold_state_
    double hold_start_ = -1.0;
};

const char* fail_name(int fail);

}  // namespace model
