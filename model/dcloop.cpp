#include "model/dcloop.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

namespace model {

namespace {

constexpr double low_current = 100e-6;
constexpr double high_current = 1e-3;
constexpr double substep = 0.02;  // of the time constant
constexpr double too_close = -2.0;  // fit_error: the loop's own spread is wider than measured

std::string ns(double seconds) { return std::to_string(seconds * 1e9) + " ns"; }

}  // namespace

DcLoop::DcLoop(const LoopTable& table) : table_(table)
{
    check();
    if (!(table_.settle_100ua > 0.0) || !(table_.settle_500ua > 0.0))
        throw std::runtime_error("settle times must be positive");
    ready_ = true;

    // FIT
    // The dead time cancels in the difference of the two settles, so the slew limit is found
    // from that first and the dead time from the 100 uA settle after it. A fast loop that peaks
    // settles sooner than its -3 dB time constant implies, which would need a negative dead
    // time. The fast time constants are then scaled down together until the dead time is zero.
    // A loop with no slew limit may still settle the two steps closer together than its -3 dB
    // time constant gives, as the folded fast path does at ff; the fast time constants are then
    // scaled down in the same way, and the rest of the settle is dead time.
    const double unscaled = fit_error(false);
    const bool closer = unscaled == too_close;
    if (!closer) {
        limit_.error = unscaled > 0.0 ? unscaled : fit_error(true);  // out of reach: throws its reason
        limit_.dead_time = table_.settle_100ua - settle_from_zero(100e-6, limit_.error);
    }
    if (closer || limit_.dead_time < 0.0) {
        // A scale too small makes even the tightest limit settle too soon, which fit_error marks
        // with a negative value, so that side counts as too small.
        double low = 0.02, high = 1.0;
        for (int i = 0; i < 60; ++i) {
            limit_.fast_scale = std::sqrt(low * high);
            const double error = fit_error(false);
            if (error == too_close)
                high = limit_.fast_scale;
            else if (error < 0.0 || table_.settle_100ua - settle_from_zero(100e-6, error) >= 0.0)
                low = limit_.fast_scale;
            else
                high = limit_.fast_scale;
        }
        limit_.fast_scale = low;
        limit_.error = fit_error(false);
        if (!(limit_.error > 0.0))
            throw std::runtime_error("settle_100ua_ns (" + ns(table_.settle_100ua) + ") and settle_500ua_ns (" +
                                     ns(table_.settle_500ua) + ") fit no fast time constant");
        limit_.dead_time = table_.settle_100ua - settle_from_zero(100e-6, limit_.error);
        if (limit_.dead_time < -0.01e-9)
            throw std::runtime_error("settle_100ua_ns (" + ns(table_.settle_100ua) +
                                     ") is shorter than the fast time constant allows at any scale");
        limit_.dead_time = std::max(limit_.dead_time, 0.0);
    }
}

// Slew limit that gives the measured spread of the two settles at the present fast scale. With
// `strict` a spread out of reach throws; else a limit below the band returns -1, and a spread
// narrower than the unlimited loop's returns too_close.
double DcLoop::fit_error(bool strict) const
{
    const double measured = table_.settle_500ua - table_.settle_100ua;
    auto spread = [&](double error) { return settle_from_zero(500e-6, error) - settle_from_zero(100e-6, error); };
    double low = 2.0 * settle_band, high = 1.0;
    if (spread(high) > measured) {
        if (!strict && measured > 0.0)
            return too_close;
        throw std::runtime_error("the settles from 0 to 100 and 500 uA (" + ns(table_.settle_100ua) + ", " +
                                 ns(table_.settle_500ua) + ") lie closer than the small-signal loop allows (" +
                                 ns(spread(high)) + "), so no slew limit fits them");
    }
    if (spread(low) < measured) {
        if (!strict)
            return -1.0;
        throw std::runtime_error("the settles from 0 to 100 and 500 uA lie " + ns(measured) +
                                 " apart, more than a slew limit of 10 uA gives");
    }
    for (int i = 0; i < 80; ++i) {
        const double middle = std::sqrt(low * high);
        if (spread(middle) > measured)
            low = middle;
        else
            high = middle;
    }
    return std::sqrt(low * high);
}

DcLoop::DcLoop(const LoopTable& table, const LoopLimit& limit) : table_(table), limit_(limit)
{
    check();
    if (!(limit_.error > 0.0) || !(limit_.dead_time >= 0.0) || !(limit_.fast_scale > 0.0 && limit_.fast_scale <= 1.0))
        throw std::invalid_argument("dc loop: the slew limit must be positive, the dead time not negative and the fast scale in (0, 1]");
    ready_ = true;
}

void DcLoop::check() const
{
    for (const LoopTimes* times : {&table_.fast, &table_.mid, &table_.normal})
        if (!(times->at_100ua > 0.0) || !(times->at_1ma > 0.0))
            throw std::runtime_error("time constants must be positive");
}

// TIME CONSTANT
// The loop gain follows the sink's transconductance, which goes as a power of its current
// between weak and strong inversion, so log tau is taken linear in log current between the
// 100 uA and 1 mA points. Nothing is characterised outside them, so tau holds its end values.
double DcLoop::tau(LoopMode mode, double sink) const
{
    if (!ready_)
        throw std::logic_error("dc loop: no table");
    const LoopTimes& times = mode == LoopMode::fast ? table_.fast : mode == LoopMode::mid ? table_.mid : table_.normal;
    const double current = std::clamp(sink, low_current, high_current);
    const double exponent = std::log10(times.at_1ma / times.at_100ua);
    const double scale = mode == LoopMode::fast ? limit_.fast_scale : 1.0;
    return scale * times.at_100ua * std::pow(current / low_current, exponent);
}

// MODE STEP OF A SEED
// A mirror's offset referred to the sink through the TIA, which changes slowly with the
// average current, so the step is taken linear in the average between its two points.
double DcLoop::step(LoopMode mode, int seed, double mean) const
{
    if (seed == 0 || mode == LoopMode::normal)
        return 0.0;
    if (seed < 0 || seed > static_cast<int>(table_.seeds.size()))
        throw std::runtime_error("no DC-loop seed " + std::to_string(seed) + " in dcseeds.txt (1 to " +
                                 std::to_string(table_.seeds.size()) + ")");
    const SeedStep& steps = table_.seeds[static_cast<std::size_t>(seed - 1)];
    const double weight = (std::clamp(mean, low_current, high_current) - low_current) / (high_current - low_current);
    if (mode == LoopMode::fast)
        return steps.fast_100ua + weight * (steps.fast_1ma - steps.fast_100ua);
    return steps.mid_100ua + weight * (steps.mid_1ma - steps.mid_100ua);
}

// LOOP
// Within the limit the sink settles with the time constant of its current. Beyond it the
// integrator's input pair runs out of current and the sink gate slews at a fixed rate, which
// moves the sink by limit / tau per second. Only fast mode was characterised large-signal.
double DcLoop::advance(double sink, double target, double elapsed, LoopMode mode) const
{
    const double limit = mode == LoopMode::fast ? limit_.error : std::numeric_limits<double>::infinity();
    double left = elapsed;
    while (left > 0.0) {
        const double time_constant = tau(mode, sink);
        const double interval = std::min(left, substep * time_constant);
        const double error = target - sink;
        double rest = interval;
        if (std::fabs(error) > limit) {
            const double slewing = std::min(rest, (std::fabs(error) - limit) * time_constant / limit);
            sink += std::copysign(limit * slewing / time_constant, error);
            rest -= slewing;
        }
        if (rest > 0.0)
            sink = target - (target - sink) * std::exp(-rest / time_constant);
        left -= interval;
    }
    return sink;
}

// SETTLE
// The sink rises without overshoot, so the first entry into the band is the settle.
double DcLoop::settle_from_zero(double size, double error) const
{
    if (size <= settle_band || error <= settle_band)
        throw std::invalid_argument("dc loop: settle needs a step and a limit above the 5 uA band");
    double sink = 0.0, time = 0.0;
    for (;;) {
        const double time_constant = tau(LoopMode::fast, sink);
        const double interval = substep * time_constant;
        double distance = size - sink;
        if (distance > error) {
            const double reach = (distance - error) * time_constant / error;
            if (reach > interval) {
                sink += error * interval / time_constant;
                time += interval;
                continue;
            }
            time += reach;
            distance = error;
        }
        const double after = distance * std::exp(-interval / time_constant);
        if (after <= settle_band)
            return time + time_constant * std::log(distance / settle_band);
        sink = size - after;
        time += interval;
    }
}

double DcLoop::settle(double size) const { return limit_.dead_time + settle_from_zero(size, limit_.error); }

}  // namespace model
