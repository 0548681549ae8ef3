#include "measure/levels.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace measure {

namespace {

constexpr long least_bits = 16;

std::string figure(const char* format, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, format, value);
    return text;
}

struct Trial {
    double one = 0.0;
    double zero = 0.0;
    long ones = 0;
    long zeros = 0;
};

// Bits whose instant start + ui / 2 + delay lies in [from, to]
Trial sample(const std::vector<double>& time, const std::vector<double>& value, const std::vector<Bit>& bits,
             double ui, double delay, double from, double to)
{
    const double lead = ui / 2 + delay;
    auto bit = std::lower_bound(bits.begin(), bits.end(), from - lead - ui,
                                [](const Bit& item, double start) { return item.start < start; });

    Trial trial;
    for (; bit != bits.end() && bit->start <= to - lead + ui; ++bit) {
        const double instant = bit->start + lead;
        if (instant < from || instant > to)
            continue;
        const double level = value_at(time, value, instant);
        if (bit->value) {
            trial.one += level;
            ++trial.ones;
        } else {
            trial.zero += level;
            ++trial.zeros;
        }
    }
    if (trial.ones > 0)
        trial.one /= trial.ones;
    if (trial.zeros > 0)
        trial.zero /= trial.zeros;
    return trial;
}

// Trapezoids on the wave's own points, with the ends interpolated
double time_average(const std::vector<double>& time, const std::vector<double>& value, double from, double to)
{
    std::size_t index = static_cast<std::size_t>(std::upper_bound(time.begin(), time.end(), from) - time.begin());
    double area = 0.0;
    double last_time = from;
    double last_value = value_at(time, value, from);
    for (; index < time.size() && time[index] < to; ++index) {
        area += 0.5 * (last_value + value[index]) * (time[index] - last_time);
        last_time = time[index];
        last_value = value[index];
    }
    area += 0.5 * (last_value + value_at(time, value, to)) * (to - last_time);
    return area / (to - from);
}

}  // namespace

Levels data_levels(const Wave& wave, const std::string& column, const std::vector<Bit>& bits, double ui, double at,
                   double half_width, double max_delay, double delay_step)
{
    // ARGUMENTS
    if (!(ui > 0) || !std::isfinite(ui))
        throw std::runtime_error("the unit interval must be positive, not " + figure("%g s", ui));
    if (!(half_width > 0) || !std::isfinite(half_width))
        throw std::runtime_error("the window half width must be positive, not " + figure("%g s", half_width));
    if (!(max_delay >= 0) || !(delay_step > 0) || !std::isfinite(max_delay) || !std::isfinite(delay_step))
        throw std::runtime_error("the delay search needs max_delay >= 0 and delay_step > 0");
    if (!wave.has(column))
        throw std::runtime_error("no column " + column + " in the wave" + (wave.path.empty() ? "" : " " + wave.path));
    for (std::size_t index = 0; index < bits.size(); ++index) {
        if (bits[index].value != 0 && bits[index].value != 1)
            throw std::runtime_error("bit " + std::to_string(index) + " has the value " +
                                     std::to_string(bits[index].value) + ", not 0 or 1");
        if (!std::isfinite(bits[index].start) || (index > 0 && bits[index].start <= bits[index - 1].start))
            throw std::runtime_error("bit starts must rise, and bit " + std::to_string(index) + " at " +
                                     figure("%.6g ns", bits[index].start * 1e9) + " does not");
    }

    // WINDOW
    // Every sampling instant lies in the window whatever the delay, so the window alone must fit the wave.
    const std::vector<double>& time = wave.time;
    const std::vector<double>& value = wave.column(column);
    const double from = at - half_width;
    const double to = at + half_width;
    if (time.size() < 2 || !std::isfinite(at) || from < time.front() || to > time.back())
        throw std::runtime_error("the window " + figure("%.6g", from * 1e9) + " to " + figure("%.6g ns", to * 1e9) +
                                 " is not inside the wave" +
                                 (time.empty() ? std::string()
                                               : " (" + figure("%.6g", time.front() * 1e9) + " to " +
                                                     figure("%.6g ns)", time.back() * 1e9)));

    // DELAY SEARCH
    // Separations within rounding of the best count as ties, so the earliest delay on the
    // settled part of a bit is kept rather than one picked by the last bit of a sum.
    const long steps = static_cast<long>(std::floor(max_delay / delay_step + 1e-9));
    Trial best;
    double best_delay = 0.0;
    double best_separation = -1e300;
    double lowest_separation = 1e300;
    double lowest_delay = 0.0;
    for (long step = 0; step <= steps; ++step) {
        const double delay = step * delay_step;
        const Trial trial = sample(time, value, bits, ui, delay, from, to);
        if (trial.ones < least_bits || trial.zeros < least_bits)
            throw std::runtime_error("the window " + figure("%.6g", from * 1e9) + " to " +
                                     figure("%.6g ns", to * 1e9) + " holds " + std::to_string(trial.ones) +
                                     " ones and " + std::to_string(trial.zeros) + " zeros at " +
                                     figure("%.6g ps", delay * 1e12) + " of delay, and needs " +
                                     std::to_string(least_bits) + " of each");
        const double separation = trial.one - trial.zero;
        if (separation > best_separation + 1e-9 * std::fabs(best_separation)) {
            best = trial;
            best_delay = delay;
            best_separation = separation;
        }
        if (separation < lowest_separation) {
            lowest_separation = separation;
            lowest_delay = delay;
        }
    }

    // The widest separation can be a small positive one on a neighbouring bit when the data is
    // inverted, so a deeper negative one elsewhere in the search is refused as well.
    // Means of equal samples can differ by rounding alone, so a separation that small counts as none.
    if (best_separation <= 1e-12 * (std::fabs(best.one) + std::fabs(best.zero)))
        throw std::runtime_error("the ones never sit above the zeros at any delay up to " +
                                 figure("%.6g ps", max_delay * 1e12) + " (no data, or inverted data)");
    if (-lowest_separation > best_separation)
        throw std::runtime_error("the data looks inverted: the ones sit " +
                                 figure("%.6g mV", -lowest_separation * 1e3) + " below the zeros at " +
                                 figure("%.6g ps", lowest_delay * 1e12) + " of delay, and at best " +
                                 figure("%.6g mV", best_separation * 1e3) + " above them");

    Levels levels;
    levels.one = best.one;
    levels.zero = best.zero;
    levels.midpoint = 0.5 * (best.one + best.zero);
    levels.separation = best_separation;
    levels.delay = best_delay;
    levels.ones = best.ones;
    levels.zeros = best.zeros;
    levels.mean = time_average(time, value, from, to);

    // BALANCED MEAN
    // The time average less the share that the window's surplus of ones or zeros adds to it
    levels.balanced = levels.mean - 0.5 * best_separation * double(best.ones - best.zeros) / double(best.ones + best.zeros);
    return levels;
}

}  // namespace measure
