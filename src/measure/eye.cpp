#include "measure/eye.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace measure {

EyeHeight eye_height(const std::vector<double>& samples, const std::vector<int>& period)
{
    if (samples.empty() || period.empty())
        throw std::invalid_argument("eye_height: no samples or no pattern");
    const std::size_t length = period.size();

    // LABELS BY CORRELATION
    EyeHeight result;
    double best = -1e300;
    for (std::size_t offset = 0; offset < length; ++offset) {
        double sum = 0.0;
        for (std::size_t k = 0; k < samples.size(); ++k)
            sum += period[(offset + k) % length] ? samples[k] : -samples[k];
        if (sum > best) {
            best = sum;
            result.offset = static_cast<int>(offset);
        }
    }

    // WORST ONE AND ZERO
    bool one = false, zero = false;
    for (std::size_t k = 0; k < samples.size(); ++k) {
        if (period[(result.offset + k) % length]) {
            result.worst_one = one ? std::min(result.worst_one, samples[k]) : samples[k];
            one = true;
        } else {
            result.worst_zero = zero ? std::max(result.worst_zero, samples[k]) : samples[k];
            zero = true;
        }
    }
    if (!one || !zero)
        throw std::invalid_argument("eye_height: the samples hold no one or no zero");
    result.height = result.worst_one - result.worst_zero;
    result.samples = static_cast<long>(samples.size());
    return result;
}

TimingMargin timing_margin(const std::vector<double>& crossing_times, const std::vector<double>& instants)
{
    if (!std::is_sorted(instants.begin(), instants.end()))
        throw std::invalid_argument("timing_margin: instants out of order");
    TimingMargin result;
    bool seen = false;
    for (double at : crossing_times) {
        const auto after = std::upper_bound(instants.begin(), instants.end(), at);
        if (after == instants.begin() || after == instants.end())
            continue;
        const double left = *after - at;
        const double right = at - *(after - 1);
        result.left = seen ? std::min(result.left, left) : left;
        result.right = seen ? std::min(result.right, right) : right;
        seen = true;
        ++result.crossings;
    }
    if (!seen)
        throw std::invalid_argument("timing_margin: no crossing between the instants");
    result.margin = std::min(result.left, result.right);
    return result;
}

Peak pulse_peak(const std::vector<double>& time, const std::vector<double>& value, double baseline,
                double from, double to)
{
    if (time.size() != value.size() || time.size() < 3)
        throw std::invalid_argument("pulse_peak: fewer than three samples");
    std::size_t best = time.size();
    for (std::size_t index = 0; index < time.size(); ++index) {
        if (time[index] < from || time[index] > to)
            continue;
        if (best == time.size() || std::fabs(value[index] - baseline) > std::fabs(value[best] - baseline))
            best = index;
    }
    if (best == time.size())
        throw std::invalid_argument("pulse_peak: no sample in the window");

    Peak peak{time[best], value[best] - baseline};
    if (best == 0 || best + 1 >= time.size())
        return peak;

    // Vertex of the parabola through the three samples, on an uneven time grid
    const double t0 = time[best - 1], t1 = time[best], t2 = time[best + 1];
    const double y0 = value[best - 1], y1 = value[best], y2 = value[best + 1];
    const double d01 = (y1 - y0) / (t1 - t0), d12 = (y2 - y1) / (t2 - t1);
    const double curvature = (d12 - d01) / (t2 - t0);
    if (curvature == 0.0 || t1 <= t0 || t2 <= t1)
        return peak;
    const double slope = d01 - curvature * (t0 + t1);
    const double vertex = -slope / (2.0 * curvature);
    if (vertex > t0 && vertex < t2) {
        peak.time = vertex;
        peak.value = y0 + d01 * (vertex - t0) + curvature * (vertex - t0) * (vertex - t1) - baseline;
    }
    return peak;
}

std::vector<double> phase_of_codes(std::vector<PhasePoint> table, int codes, double period)
{
    if (table.size() < 2 || codes < 2 || period <= 0.0)
        throw std::invalid_argument("phase_of_codes: fewer than two table rows");
    std::sort(table.begin(), table.end(), [](const PhasePoint& a, const PhasePoint& b) { return a.code < b.code; });
    for (std::size_t index = 0; index < table.size(); ++index) {
        if (table[index].code < 0 || table[index].code >= codes)
            throw std::invalid_argument("phase_of_codes: code out of range");
        if (index > 0 && table[index].code == table[index - 1].code)
            throw std::invalid_argument("phase_of_codes: a code appears twice");
    }

    // UNWRAP
    // Edge times grow with the code, so a step down is a wrap of one clock period.
    for (std::size_t index = 1; index < table.size(); ++index)
        while (table[index].time < table[index - 1].time - period / 2)
            table[index].time += period;
    const double lead = table.front().time;
    for (auto& point : table)
        point.time -= std::floor(lead / period) * period;

    // INTERPOLATE WITH WRAP
    std::vector<PhasePoint> ring = table;
    ring.push_back({table.front().code + codes, table.front().time + period});
    std::vector<double> phase(codes);
    for (int code = 0; code < codes; ++code) {
        const int lifted = code < table.front().code ? code + codes : code;
        std::size_t upper = 1;
        while (upper + 1 < ring.size() && ring[upper].code < lifted)
            ++upper;
        const PhasePoint& a = ring[upper - 1];
        const PhasePoint& b = ring[upper];
        const double at = a.time + (b.time - a.time) * (lifted - a.code) / static_cast<double>(b.code - a.code);
        phase[code] = at - std::floor(at / period) * period;
    }
    return phase;
}

int choose_code(const std::vector<double>& phase, double target, double period)
{
    if (phase.empty())
        throw std::invalid_argument("choose_code: empty table");
    int best = 0;
    double nearest = 1e300;
    for (int code = 0; code < static_cast<int>(phase.size()); ++code) {
        const double gap = std::remainder(phase[code] - target, period);
        if (std::fabs(gap) < nearest) {
            nearest = std::fabs(gap);
            best = code;
        }
    }
    return best;
}

}  // namespace measure
