#pragma once

#include <string>
#include <vector>

namespace measure {

// Vectors of one ngspice wrdata file, written with wr_singlescale and wr_vecnames
struct Wave {
    std::string path;
    std::vector<std::string> names;            // names[0] is the scale
    std::vector<double> time;
    std::vector<std::vector<double>> columns;  // one a name after the scale

    bool has(const std::string& name) const;
    const std::vector<double>& column(const std::string& name) const;
};

// Throws std::runtime_error naming the file and line on a missing, empty or garbled file
Wave read_wrdata(const std::string& path);

// Linear interpolation, clamped to the ends
double value_at(const std::vector<double>& time, const std::vector<double>& value, double at);

enum class Slope { rising, falling, either };

// Threshold crossings by linear interpolation, in [from, to]
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Slope slope, double from = -1e300, double to = 1e300);

}  // namespace measure
