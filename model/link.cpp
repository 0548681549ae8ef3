#include "model/link.h"

#include <cmath>
#include <stdexcept>

namespace model {

namespace {

const double pi = 3.14159265358979323846;

}  // namespace

// GAUSSIAN
double Gaussian::uniform()
{
    // splitmix64
    state_ += 0x9e3779b97f4a7c15ull;
    std::uint64_t z = state_;
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ull;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebull;
    z ^= z >> 31;
    return (double(z >> 11) + 0.5) * (1.0 / 9007199254740992.0);
}

double Gaussian::next()
{
    if (spare_ready_) {
        spare_ready_ = false;
        return spare_;
    }
    const double radius = std::sqrt(-2.0 * std::log(uniform()));
    const double angle = 2.0 * pi * uniform();
    spare_ = radius * std::sin(angle);
    spare_ready_ = true;
    return radius * std::cos(angle);
}

// Each pair of draws takes two uniforms, so a move by an even count is a move of the counter.
// An odd count moves one further back and draws once.
void Gaussian::skip(std::int64_t draws)
{
    if (spare_ready_)
        throw std::logic_error("gaussian: skip from the middle of a pair");
    const std::int64_t pairs = draws >= 0 ? draws / 2 : -((1 - draws) / 2);
    state_ += static_cast<std::uint64_t>(2 * pairs) * 0x9e3779b97f4a7c15ull;
    if (draws - 2 * pairs == 1)
        next();
}

// TRANSMITTER
Transmitter::Transmitter(const TransmitterSettings& settings)
    : settings_(settings), source_(settings.pattern, settings.flipped, settings.phase), jitter_(settings.seed * 2 + 1)
{
    if (settings_.ui <= 0.0 || settings_.pp < 0.0)
        throw std::invalid_argument("transmitter: ui must be positive and pp not negative");
    jitter_.skip(settings_.jitter_skip);
}

void Transmitter::make(long k)
{
    while (static_cast<long>(bits_.size()) <= k) {
        const long index = static_cast<long>(bits_.size());
        const double at = nominal(index);
        double moved = at;
        if (settings_.sj_uipp > 0.0 && at > settings_.sj_start)
            moved += 0.5 * settings_.sj_uipp * settings_.ui * std::sin(2.0 * pi * settings_.sj_hz * (at - settings_.sj_start));
        if (settings_.rj > 0.0)
            moved += settings_.rj * jitter_.next();
        starts_.push_back(moved);
        bits_.push_back(static_cast<signed char>(source_.next()));
    }
}

double Transmitter::start(long k)
{
    make(k);
    return starts_[static_cast<std::size_t>(k)];
}

int Transmitter::bit(long k)
{
    make(k);
    return bits_[static_cast<std::size_t>(k)];
}

double Transmitter::level(long k)
{
    if (k < 0)
        return settings_.mean;
    return settings_.mean + (bit(k) ? 0.5 : -0.5) * settings_.pp;
}

// RECEIVER
Link::Link(const Tables& tables, const Frontend& frontend, Transmitter& transmitter, const ReceiverSettings& settings)
    : tables_(tables), frontend_(frontend), transmitter_(transmitter), settings_(settings), noise_(settings.seed)
{
    noise_.skip(settings_.noise_skip);
    const double mean = transmitter_.settings().mean;
    fast_step_ = tables_.dc_loop.step(LoopMode::fast, settings_.dc_seed, mean);
    mid_step_ = tables_.dc_loop.step(LoopMode::mid, settings_.dc_seed, mean);
}

void Link::set_sink(double sink)
{
    sink_ = sink;
    fast_running_ = false;
}

// The postamp's data-dependent shift moves the data's level at the slicers. The DC loop senses
// ahead of the postamp and the muted calibration sees no data, so neither removes it. It counts
// in the DC error only: the signal stays the linear front end's, because the shift at the eye
// centre differs from the level's (-7.4 against -4.1 mV at ff) and neither is characterised
// against the sampling instant.
double Link::data_shift() const { return tables_.data_shift(transmitter_.settings().mean); }

double Link::dc_error() const { return tables_.zt_mid * (transmitter_.settings().mean - sink_) + data_shift(); }

double Link::instant(Slicer slicer, long period_index, long code, int edge_offset) const
{
    const double period = tables_.period;
    if (slicer == e0 || slicer == e1)
        code += 16 + edge_offset;
    const long wraps = code >= 0 ? code / 64 : -((63 - code) / 64);
    const double phase = tables_.pi[static_cast<std::size_t>(code - wraps * 64)] + double(wraps) * period;
    double at = tables_.tin + phase + tables_.aperture + double(period_index) * period;
    if (slicer == d1 || slicer == e1)
        at += period / 2;
    return at;
}

double Link::data_signal(double t)
{
    const auto& tx = transmitter_.settings();
    const double unit = transmitter_.unit();
    const double reach = (0.5 * tx.sj_uipp + 1.0) * tx.ui + 10.0 * tx.rj;
    const long first = static_cast<long>(std::floor((t - frontend_.span() - reach - tx.t0 - tx.shift) / unit));
    const long last = static_cast<long>(std::ceil((t + frontend_.lead() + reach - tx.t0 - tx.shift) / unit));
    if (last < 0)
        return 0.0;

    double sum = frontend_.settled() * (transmitter_.level(first - 1) - tx.mean);
    for (long k = std::max(first, 0L); k <= last; ++k) {
        const double change = transmitter_.level(k) - transmitter_.level(k - 1);
        if (change != 0.0)
            sum += change * frontend_.step_response(t - transmitter_.start(k));
    }
    return sum;
}

double Link::signal(double t, double sink)
{
    const double dc = tables_.zt_mid * (transmitter_.settings().mean - sink);
    return data_signal(t) + dc + tables_.offset_data + settings_.extra_data_offset;
}

double Link::threshold(Slicer slicer, int trim) const
{
    return tables_.slicer_offset[slicer] + settings_.extra_offset[slicer] + tables_.trim(trim);
}

Cycle Link::step(const Controls& controls)
{
    Cycle cycle;
    cycle.time = double(cycle_) * periods_per_cycle * tables_.period;

    // SAMPLES
    for (int j = 0; j < periods_per_cycle; ++j) {
        const long n = cycle_ * periods_per_cycle + j;
        const Slicer order[4] = {d0, d1, e0, e1};
        for (Slicer slicer : order) {
            const double at = instant(slicer, n, controls.code, controls.edge_offset);
            double v = controls.mute ? tables_.offset_mute : signal(at, sink_);
            if (settings_.noise)
                v += tables_.noise_vrms * noise_.next();
            const int decision = v > threshold(slicer, controls.trim[slicer]) ? 1 : 0;
            const int index = 2 * j + ((slicer == d1 || slicer == e1) ? 1 : 0);
            if (slicer == d0 || slicer == d1)
                cycle.data[static_cast<std::size_t>(index)] = decision;
            else
                cycle.edge[static_cast<std::size_t>(index)] = decision;
        }
    }

    // DC LOOP
    // Preset holds the sink whatever the mode lines say, and fast mode overrides mid mode. Fast
    // mode starts with its inner states at rest, and the other modes go on from the sink less
    // the fast lead's share.
    const double length = periods_per_cycle * tables_.period;
    if (controls.preset) {
        sink_ = tables_.dc_loop.table().preset_sink;
        fast_running_ = false;
    } else {
        const auto& tx = transmitter_.settings();
        double average = 0.0;
        for (int i = 0; i < 8; ++i) {
            const double t = cycle.time + (i + 0.5) * length / 8;
            average += transmitter_.level(static_cast<long>(std::floor((t - tx.t0 - tx.shift) / transmitter_.unit())));
        }
        average /= 8;
        if (controls.fast) {
            if (!fast_running_)
                fast_state_ = FastState{};
            fast_running_ = true;
            sink_ = tables_.dc_loop.advance_fast(fast_state_, sink_, average + fast_step_, length);
        } else {
            // The lead's share rides on the fast pair's current through Rz, so it leaves with it.
            if (fast_running_)
                sink_ -= fast_state_.lead;
            fast_running_ = false;
            if (controls.mid)
                sink_ = tables_.dc_loop.advance(sink_, average + mid_step_, length, LoopMode::mid);
            else
                sink_ = tables_.dc_loop.advance(sink_, average, length, LoopMode::normal);
        }
    }
    ++cycle_;
    return cycle;
}

}  // namespace model
