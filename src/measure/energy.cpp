#include "measure/energy.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>
#include <stdexcept>

#include "measure/wave.h"

namespace measure {

double integrate(const std::vector<double>& time, const std::vector<double>& value, double from, double to)
{
    if (time.size() != value.size() || time.size() < 2)
        throw std::invalid_argument("integrate: fewer than two samples");
    if (!(to > from) || from < time.front() || to > time.back())
        throw std::invalid_argument("integrate: window outside the waveform");

    double sum = 0.0;
    double last_time = from;
    double last_value = value_at(time, value, from);
    const auto first = std::upper_bound(time.begin(), time.end(), from);
    for (auto it = first; it != time.end() && *it < to; ++it) {
        const std::size_t index = static_cast<std::size_t>(it - time.begin());
        sum += 0.5 * (last_value + value[index]) * (time[index] - last_time);
        last_time = time[index];
        last_value = value[index];
    }
    sum += 0.5 * (last_value + value_at(time, value, to)) * (to - last_time);
    return sum;
}

double energy_per_bit_pj(const std::vector<double>& time, const std::vector<double>& current, double supply,
                         double from, double to, long bits)
{
    if (bits <= 0 || supply <= 0.0)
        throw std::invalid_argument("energy_per_bit_pj: no bits or no supply");
    const double charge = integrate(time, current, from, to);
    if (charge == 0.0)
        throw std::invalid_argument("energy_per_bit_pj: the supply carries no charge");
    return std::fabs(supply * charge) / static_cast<double>(bits) * 1e12;
}

std::vector<double> supply_current(const Wave& wave, const std::string& names)
{
    std::vector<double> sum(wave.time.size(), 0.0);
    std::set<std::string> seen;
    std::istringstream list(names);
    for (std::string name; list >> name;) {
        if (!seen.insert(name).second)
            throw std::invalid_argument("supply_current: " + name + " is named twice");
        const auto& current = wave.column(name);
        for (std::size_t index = 0; index < sum.size(); ++index)
            sum[index] += current[index];
    }
    if (seen.empty())
        throw std::invalid_argument("supply_current: no supply named");
    return sum;
}

}  // namespace measure
