#include "model/dcloop.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

namespace model {

namespace {

constexpr double low_current = 100e-6;
constexpr double high_current = 1e-3;
constexpr double first_order_substep = 0.02;  // of the time constant, mid and normal mode
constexpr double fast_substep_share = 0.05;   // of the shortest of tp, t1 and t2
constexpr double settle_hold = 8.0;           // of the longest of tz and tp, quiet after the last exit
constexpr double longest_settle = 5e-6;       // s

std::string ns(double seconds) { return std::to_string(seconds * 1e9) + " ns"; }
std::string ua(double amperes) { return std::to_string(amperes * 1e6) + " uA"; }

bool positive(const FastLoop& loop)
{
    for (double value : {loop.gain, loop.zero, loop.lag, loop.first, loop.second})
        if (!(value > 0.0) || !std::isfinite(value))
            return false;
    return true;
}

}  // namespace

DcLoop::DcLoop(const LoopTable& table) : table_(table)
{
    prepare();
    if (!(table_.settle_100ua > 0.0) || !(table_.settle_500ua > 0.0))
        throw std::runtime_error("settle times must be positive");

    // FIT
    // The dead time cancels in the difference of the two settles, so the slew limit is found
    // from that first, by bisection on a log scale from 10 uA to 1 A, and the dead time from the
    // 100 uA settle after it.
    // The circuit's slew grows with the sink's current faster than the fitted gain does, so its
    // settles can lie closer than even the unlimited loop's. The loop then runs without a limit,
    // the dead time is taken from the 100 uA settle, and the 500 uA settle comes out late, which
    // settle() reports.
    const double measured = table_.settle_500ua - table_.settle_100ua;
    auto spread = [&](double error) { return settle_from_zero(500e-6, error) - settle_from_zero(100e-6, error); };
    double low = 2.0 * settle_band, high = 1.0;
    const double narrowest = spread(high);
    if (narrowest > measured) {
        limit_.error = std::numeric_limits<double>::infinity();
        const double loop_settle = settle_from_zero(100e-6, limit_.error);
        limit_.dead_time = table_.settle_100ua - loop_settle;
        if (limit_.dead_time < 0.0)
            throw std::runtime_error("settle_100ua_ns (" + ns(table_.settle_100ua) +
                                     ") is shorter than the unlimited fast loop's own (" + ns(loop_settle) + ")");
        return;
    }
    if (spread(low) < measured)
        throw std::runtime_error("the settles from 0 to 100 and 500 uA lie " + ns(measured) +
                                 " apart, more than a slew limit of 10 uA gives");
    for (int i = 0; i < 30; ++i) {
        const double middle = std::sqrt(low * high);
        if (spread(middle) > measured)
            low = middle;
        else
            high = middle;
    }
    limit_.error = std::sqrt(low * high);
    const double loop_settle = settle_from_zero(100e-6, limit_.error);
    limit_.dead_time = table_.settle_100ua - loop_settle;
    if (limit_.dead_time < 0.0)
        throw std::runtime_error("settle_100ua_ns (" + ns(table_.settle_100ua) + ") is shorter than the fast loop's own (" +
                                 ns(loop_settle) + ") with the fitted slew limit of " + ua(limit_.error));
}

DcLoop::DcLoop(const LoopTable& table, const LoopLimit& limit) : table_(table), limit_(limit)
{
    prepare();
    if (!(limit_.error > 0.0) || !(limit_.dead_time >= 0.0))
        throw std::invalid_argument("dc loop: the slew limit must be positive and the dead time not negative");
}

void DcLoop::prepare()
{
    for (const LoopTimes* times : {&table_.fast, &table_.mid, &table_.normal})
        if (!(times->at_100ua > 0.0) || !(times->at_1ma > 0.0))
            throw std::runtime_error("time constants must be positive");
    const FastLoop& low = table_.fast_loop_100ua;
    const FastLoop& high = table_.fast_loop_1ma;
    if (!positive(low) || !positive(high))
        throw std::runtime_error("the fast loop's gain and time constants must be positive");

    log_ratio_ = {std::log(high.gain / low.gain), std::log(high.zero / low.zero), std::log(high.lag / low.lag),
                  std::log(high.first / low.first), std::log(high.second / low.second)};
    substep_ = fast_substep_share * std::min({low.lag, low.first, low.second, high.lag, high.first, high.second});
    longest_ = std::max({low.zero, low.lag, high.zero, high.lag});
    ready_ = true;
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
    return times.at_100ua * std::pow(current / low_current, exponent);
}

// The fast loop's gain and time constants, log-linear in current in the same way
FastLoop DcLoop::fast_loop(double sink) const
{
    if (!ready_)
        throw std::logic_error("dc loop: no table");
    const FastLoop& low = table_.fast_loop_100ua;
    if (sink <= low_current)
        return low;
    if (sink >= high_current)
        return table_.fast_loop_1ma;
    const double weight = std::log10(sink / low_current);
    return {low.gain * std::exp(weight * log_ratio_.gain), low.zero * std::exp(weight * log_ratio_.zero),
            low.lag * std::exp(weight * log_ratio_.lag), low.first * std::exp(weight * log_ratio_.first),
            low.second * std::exp(weight * log_ratio_.second)};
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

// FIRST-ORDER MODES
// Mid and normal mode were not characterised large-signal and settle with the time constant
// of the sink's current.
double DcLoop::advance(double sink, double target, double elapsed, LoopMode mode) const
{
    if (mode == LoopMode::fast) {
        FastState state;
        return advance_fast(state, sink, target, elapsed);
    }
    double left = elapsed;
    while (left > 0.0) {
        const double time_constant = tau(mode, sink);
        const double interval = std::min(left, first_order_substep * time_constant);
        sink = target - (target - sink) * std::exp(-interval / time_constant);
        left -= interval;
    }
    return sink;
}

// FAST LOOP
// The error passes the poles t1 and t2 (averaging filter, pair and mirrors), is clamped at the
// fast pair's current limit, and drives the Miller integrator with its zero and lag. The sink
// is the integrator plus the lead's share, K / s + K (tz - tp) / (1 + s tp). The gain and time
// constants follow the sink current and are held over each RK4 substep, which is a twentieth
// of the shortest of tp, t1 and t2 or less (18 ps on the ss loops).
double DcLoop::fast_substep(FastState& state, double sink, double target, double interval, double error) const
{
    const FastLoop loop = fast_loop(sink);
    const double lead_gain = loop.gain * (loop.zero - loop.lag);
    using Values = std::array<double, 4>;  // first, second, lead, sink
    auto rates = [&](const Values& at) {
        const double drive = std::clamp(at[1], -error, error);
        const double lead = (lead_gain * drive - at[2]) / loop.lag;
        return Values{(target - at[3] - at[0]) / loop.first, (at[0] - at[1]) / loop.second, lead, loop.gain * drive + lead};
    };
    auto moved = [](const Values& from, const Values& rate, double share) {
        Values at;
        for (std::size_t i = 0; i < at.size(); ++i)
            at[i] = from[i] + share * rate[i];
        return at;
    };

    const Values start = {state.first, state.second, state.lead, sink};
    const Values one = rates(start);
    const Values two = rates(moved(start, one, 0.5 * interval));
    const Values three = rates(moved(start, two, 0.5 * interval));
    const Values four = rates(moved(start, three, interval));
    Values end;
    for (std::size_t i = 0; i < end.size(); ++i)
        end[i] = start[i] + interval / 6.0 * (one[i] + 2.0 * two[i] + 2.0 * three[i] + four[i]);
    state = {end[0], end[1], end[2]};
    return end[3];
}

double DcLoop::advance_fast(FastState& state, double sink, double target, double elapsed) const
{
    if (!ready_)
        throw std::logic_error("dc loop: no table");
    if (!(elapsed > 0.0))
        return sink;
    const long count = std::max(1L, static_cast<long>(std::ceil(elapsed / substep_ - 1e-9)));
    const double interval = elapsed / double(count);
    for (long k = 0; k < count; ++k)
        sink = fast_substep(state, sink, target, interval, limit_.error);
    return sink;
}

// SETTLE
// The loop may overshoot and ring, so the settle is the last exit from the band, taken once the
// sink has stayed inside for settle_hold of its slowest time constant.
double DcLoop::settle_from_zero(double size, double error) const
{
    if (size <= settle_band || error <= settle_band)
        throw std::invalid_argument("dc loop: settle needs a step and a limit above the 5 uA band");
    FastState state;
    double sink = 0.0, time = 0.0, last = 0.0;
    double before = size;
    while (time - last < settle_hold * longest_) {
        sink = fast_substep(state, sink, size, substep_, error);
        time += substep_;
        const double after = std::fabs(sink - size);
        if (after > settle_band)
            last = time;
        else if (before > settle_band)
            last = time - substep_ * (after - settle_band) / (after - before);
        before = after;
        if (time > longest_settle)
            throw std::runtime_error("the fast loop does not settle a step of " + ua(size) + " within 5 uA in " +
                                     ns(longest_settle));
    }
    return last;
}

double DcLoop::settle(double size) const { return limit_.dead_time + settle_from_zero(size, limit_.error); }

}  // namespace model
