#include "model/frontend.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace model {

namespace {

// The measured front end keeps a slow tail of a few tenths of a per cent for tens of ns (the
// replica and ref filters), so a tail under 0.1 % of the settled value, 0.06 mV at 100 uApp, is dropped.
constexpr double settle_share = 1e-3;
constexpr double longest = 25e-9;

}  // namespace

Frontend::Frontend(const measure::Spectrum& zt, double ui, double edge, double step)
    : ui_(ui), step_(step), lead_(2.0 * ui), settled_(zt.value.at(0).real())
{
    if (settled_ <= 0.0)
        throw std::runtime_error("front end: transimpedance at 0 Hz must be positive");

    // PULSE RESPONSE
    measure::TrapezoidPulse bit;
    bit.amplitude = 1.0;
    bit.delay = 0.0;
    bit.edge = edge;
    bit.width = ui;
    const measure::Waveform pulse = measure::pulse_response(zt, bit, step);
    const double window = pulse.time.back() + (pulse.time[1] - pulse.time[0]);
    // The transform is periodic, so the end of the record holds the precursor.
    auto periodic = [&](double t) {
        t -= std::floor(t / window) * window;
        return measure::sample_at(pulse, std::min(t, pulse.time.back()));
    };

    // STEP RESPONSE
    // A ramp step is the sum of the pulse and every copy of it delayed by whole bits.
    const double reach = std::min(longest, window / 2);
    const std::size_t count = static_cast<std::size_t>((reach + lead_) / step_) + 1;
    values_.assign(count, 0.0);
    std::vector<double> pulse_values(count);
    for (std::size_t i = 0; i < count; ++i)
        pulse_values[i] = periodic(-lead_ + double(i) * step_);
    for (std::size_t i = 0; i < count; ++i) {
        const double t = -lead_ + double(i) * step_;
        double sum = 0.0;
        for (double delay = 0.0; t - delay >= -lead_; delay += ui_) {
            const double position = (t - delay + lead_) / step_;
            const auto below = static_cast<std::size_t>(position);
            const double weight = position - double(below);
            const double upper = below + 1 < count ? pulse_values[below + 1] : pulse_values[below];
            sum += pulse_values[below] + weight * (upper - pulse_values[below]);
        }
        values_[i] = sum;
    }

    // SPAN
    std::size_t last = 0;
    for (std::size_t i = 0; i < count; ++i)
        if (std::fabs(values_[i] - settled_) > settle_share * settled_)
            last = i;
    span_ = std::max(8.0 * ui_, std::ceil((-lead_ + double(last) * step_) / ui_ + 1.0) * ui_);
    if (span_ > reach - ui_)
        throw std::runtime_error("front end: the step response does not settle within " +
                                 std::to_string(reach * 1e9) + " ns");
}

double Frontend::step_response(double t) const
{
    if (t <= -lead_)
        return 0.0;
    if (t >= span_)
        return settled_;
    const double position = (t + lead_) / step_;
    const auto below = static_cast<std::size_t>(position);
    const double weight = position - double(below);
    return values_[below] + weight * (values_[below + 1] - values_[below]);
}

}  // namespace model
