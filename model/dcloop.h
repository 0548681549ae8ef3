#pragma once

#include <vector>

namespace model {

enum class LoopMode { fast, mid, normal };

// Time constant of one mode at two sink currents
struct LoopTimes {
    double at_100ua = 0.0;  // s
    double at_1ma = 0.0;    // s
};

// Sink current at a mode's balance less the normal mode's, same seed and average current
struct SeedStep {
    double fast_100ua = 0.0;  // A
    double mid_100ua = 0.0;
    double fast_1ma = 0.0;
    double mid_1ma = 0.0;
};

struct LoopTable {
    LoopTimes fast, mid, normal;
    double preset_sink = 0.0;     // A
    double settle_100ua = 0.0;    // s, fast mode from 0 A until the sink stays within 5 uA
    double settle_500ua = 0.0;    // s
    std::vector<SeedStep> seeds;  // seed k at index k - 1
};

// Fast-mode large-signal limit, fitted to the two settles
struct LoopLimit {
    double error = 0.0;      // A, error beyond which the sink gate slews
    double dead_time = 0.0;  // s, sink still off at the start of a step from 0 A
    double fast_scale = 1.0; // of the fast time constants, below 1 for a peaking fast loop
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
    double step(LoopMode mode, int seed, double mean) const;  // A, 0 for seed 0 and in normal mode

    // Sink current after `elapsed` seconds in `mode`, moving toward `target`
    double advance(double sink, double target, double elapsed, LoopMode mode) const;

    // Time from a fast-mode step of `size` from 0 A until the sink stays within settle_band
    double settle(double size) const;

private:
    double settle_from_zero(double size, double error) const;
    double fit_error(bool strict) const;
    void check() const;

    LoopTable table_;
    LoopLimit limit_;
    bool ready_ = false;
};

}  // namespace model
