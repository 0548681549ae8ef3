#pragma once

#include <array>
#include <cstdint>
#include <deque>
#include <set>
#include <vector>

#include "model/frontend.h"
#include "model/pattern.h"
#include "model/tables.h"

namespace model {

// Seeded Gaussian of its own, so the numbers repeat on every library
class Gaussian {
public:
    explicit Gaussian(std::uint64_t seed) : state_(seed) {}
    double next();
    void skip(std::int64_t draws);  // forward, or back when negative; from a fresh pair only

private:
    std::uint64_t state_;
    bool spare_ready_ = false;
    double spare_ = 0.0;
    double uniform();
};

// TRANSMITTER
struct TransmitterSettings {
    Pattern pattern = Pattern::prbs31;
    std::uint64_t phase = 0;  // PRBS31 position of the first bit
    std::set<long> flipped;   // bit indices sent inverted
    double mean = 100e-6;     // A
    double pp = 100e-6;       // A, peak to peak
    double t0 = 0.0;          // s, first bit; the current holds the mean before it
    double ui = 80e-12;
    double ppm = 0.0;
    double shift = 0.0;       // s
    double rj = 0.0;          // s rms, an own draw at every edge
    double sj_uipp = 0.0;
    double sj_hz = 5e6;
    double sj_start = 0.0;    // s, the sine starts from zero here
    std::uint64_t seed = 1;
    std::int64_t jitter_skip = 0;  // RJ draws passed over before bit 0, negative to go back
};

// Bit k starts at t0 + k ui (1 + ppm 1e-6) + shift + SJ + RJ
class Transmitter {
public:
    explicit Transmitter(const TransmitterSettings& settings);

    TransmitterSettings& settings() { return settings_; }
    const TransmitterSettings& settings() const { return settings_; }

    double start(long k);        // edge time of bit k, k >= 0
    double level(long k);        // A, the mean for k < 0
    int bit(long k);
    double nominal(long k) const { return settings_.t0 + double(k) * unit() + settings_.shift; }
    double unit() const { return settings_.ui * (1.0 + settings_.ppm * 1e-6); }

private:
    void make(long k);
    TransmitterSettings settings_;
    BitSource source_;
    Gaussian jitter_;
    std::vector<double> starts_;
    std::vector<signed char> bits_;
};

// RECEIVER
struct Controls {
    long code = 0;  // binary data code, unwrapped (one period added every 64)
    int edge_offset = 0;  // codes of the edge interpolator away from code + 16
    std::array<int, 4> trim{};  // signed trim codes, d0 d1 e0 e1
    bool preset = false;
    bool fast = false;
    bool mid = false;
    bool mute = false;
};

struct Cycle {
    std::array<int, 8> data{};
    std::array<int, 8> edge{};
    double time = 0.0;  // start of the cycle
};

struct ReceiverSettings {
    bool noise = true;
    std::uint64_t seed = 1;
    std::array<double, 4> extra_offset{};  // V added to each slicer's table offset
    double extra_data_offset = 0.0;        // V added to offset_data_v
    int dc_seed = 0;                       // fixed seed of the DC loop's mode steps, 0 for none
    std::int64_t noise_skip = 0;           // noise draws passed over before the first sample
};

class Link {
public:
    Link(const Tables& tables, const Frontend& frontend, Transmitter& transmitter, const ReceiverSettings& settings);

    // One clk_hs cycle: four clock periods, 8 data and 8 edge decisions, then the DC loop
    Cycle step(const Controls& controls);

    double instant(Slicer slicer, long period_index, long code, int edge_offset = 0) const;
    double data_signal(double t);                   // V, the data alone
    double signal(double t, double sink);           // V, data, DC error and offset, mute released
    double threshold(Slicer slicer, int trim) const;

    double sink() const { return sink_; }
    void set_sink(double sink);  // the fast loop restarts from rest
    double dc_error() const;     // V at the slicer input, zt_mid (mean - sink) plus the data shift
    double data_shift() const;   // V, the postamp's data-dependent shift at the mean
    long cycles() const { return cycle_; }
    double noise_rms() const { return settings_.noise ? tables_.noise_vrms : 0.0; }
    static constexpr int periods_per_cycle = 4;
    static constexpr int draws_per_cycle = 4 * periods_per_cycle;  // one a slicer decision

private:
    const Tables& tables_;
    const Frontend& frontend_;
    Transmitter& transmitter_;
    ReceiverSettings settings_;
    Gaussian noise_;
    double sink_ = 0.0;
    FastState fast_state_;
    bool fast_running_ = false;  // inner states carry over to the next cycle
    double fast_step_ = 0.0;     // A, the seed's mode steps at this average
    double mid_step_ = 0.0;
    long cycle_ = 0;
};

}  // namespace model
