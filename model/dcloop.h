#pragma once

#include <vector>

namespace model {

enum class LoopMode { fast, mid, normal };

// Time constant of one mode at two sink currents
struct LoopTimes {
    double at_100ua = 0.0;  // s
    double at_1ma = 0.0;    // s
};

// Fast-mode open loop K (1 + s tz) / (s (1 + s tp)(1 + s t1)(1 + s t2))
struct FastLoop {
    double gain = 0.0;    // 1/s, K
    double zero = 0.0;    // s, tz
    double lag = 0.0;     // s, tp
    double first = 0.0;   // s, t1, the shorter error pole
    double second = 0.0;  // s, t2
};

// Sink current at a mode's balance less the normal mode's, same seed and average current
struct SeedStep {
    double fast_100ua = 0.0;  // A
    double mid_100ua = 0.0;
    double fast_1ma = 0.0;
    double mid_1ma = 0.0;
};

struct LoopTable {
    LoopTimes fast, mid, normal;  // fast: the -3 dB figure, not used by the fast loop
    FastLoop fast_loop_100ua, fast_loop_1ma;
    double preset_sink = 0.0;     // A
    double settle_100ua = 0.0;    // s, fast mode from 0 A until the sink stays within 5 uA
    double settle_500ua = 0.0;    // s
    std::vector<SeedStep> seeds;  // seed k at index k - 1
};

// Fast-mode large-signal limit, fitted to the two settles
struct LoopLimit {
    double error = 0.0;       // A of input error, the fast pair's current limit; infinite for none
    double dead_time = 0.0;   // s, sink still off at the start of a step from 0 A
};

// Inner states of the fast loop, all 0 at rest
struct FastState {
    double first = 0.0;   // A, error after t1
    double second = 0.0;  // A, error after t2
    double lead = 0.0;    // A, the lead's share of the sink current
};

constexpr double settle_band = 5e-6;  // A

class DcLoop {
public:
    DcLoop() = default;
    explicit DcLoop(const LoopTable& table);                   // fits the limit, throws when none fits
    DcLoop(const LoopTable& table, const LoopLimit& limit);    // limit given

    const LoopTable& table() const { return table_; }
    const LoopLimit& limit() const { return limit_; }
    bool ready() const { return ready_; }

    double tau(LoopMode mode, double sink) const;
    FastLoop fast_loop(double sink) const;
    double substep() const { return substep_; }
    double step(LoopMode mode, int seed, double mean) const;  // A, 0 for seed 0 and in normal mode

    // Sink current after `elapsed` seconds in `mode`, moving toward `target`; fast mode from rest
    double advance(double sink, double target, double elapsed, LoopMode mode) const;

    // Fast mode carried on from `state`, which is updated
    double advance_fast(FastState& state, double sink, double target, double elapsed) const;

    // Time from a fast-mode step of `size` from 0 A until the sink stays within settle_band
    double settle(double size) const;

private:
    double fast_substep(FastState& state, double sink, double target, double interval, double error) const;
    double settle_from_zero(double size, double error) const;
    void prepare();

    LoopTable table_;
    LoopLimit limit_;
    FastLoop log_ratio_;  // ln(1 mA value / 100 uA value) of each parameter
    double substep_ = 0.0;
    double longest_ = 0.0;  // s, the longest of tz and tp at either end
    bool ready_ = false;
};

}  // namespace model
