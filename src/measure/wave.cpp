#include "measure/wave.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace measure {

namespace {

std::runtime_error failure(const std::string& path, std::size_t line, const std::string& what)
{
    std::ostringstream text;
    text << path;
    if (line > 0)
        text << " line " << line;
    text << ": " << what;
    return std::runtime_error(text.str());
}

bool parse_number(const std::string& word, double& number)
{
    errno = 0;
    char* end = nullptr;
    number = std::strtod(word.c_str(), &end);
    return end && *end == '\0' && errno == 0 && std::isfinite(number);
}

}  // namespace

bool Wave::has(const std::string& name) const
{
    return std::find(names.begin() + (names.empty() ? 0 : 1), names.end(), name) != names.end();
}

const std::vector<double>& Wave::column(const std::string& name) const
{
    for (std::size_t index = 1; index < names.size(); ++index)
        if (names[index] == name)
            return columns[index - 1];
    std::string known;
    for (std::size_t index = 1; index < names.size(); ++index)
        known += (index > 1 ? " " : "") + names[index];
    throw std::runtime_error(path + ": no vector " + name + " (it holds: " + known + ")");
}

Wave read_wrdata(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw failure(path, 0, "cannot open the file");

    Wave wave;
    wave.path = path;
    std::string line;
    std::size_t number = 0;

    // HEADER
    while (std::getline(file, line)) {
        ++number;
        std::istringstream words(line);
        std::string word;
        while (words >> word)
            wave.names.push_back(word);
        if (!wave.names.empty())
            break;
    }
    if (wave.names.empty())
        throw failure(path, 0, "the file is empty");
    double probe = 0.0;
    if (parse_number(wave.names[0], probe))
        throw failure(path, 1, "no vector names (write it with set wr_vecnames)");
    if (wave.names[0] != "time")
        throw failure(path, 1, "the scale is " + wave.names[0] + ", not time");
    if (wave.names.size() < 2)
        throw failure(path, 1, "no vector after the scale");
    for (std::size_t index = 1; index < wave.names.size(); ++index)
        if (wave.names[index] == "time")
            throw failure(path, 1, "more than one time column (write it with set wr_singlescale)");
    wave.columns.assign(wave.names.size() - 1, {});

    // ROWS
    while (std::getline(file, line)) {
        ++number;
        std::istringstream words(line);
        std::vector<double> row;
        std::string word;
        while (words >> word) {
            double value = 0.0;
            if (!parse_number(word, value))
                throw failure(path, number, "'" + word + "' is not a finite number");
            row.push_back(value);
        }
        if (row.empty())
            continue;
        if (row.size() != wave.names.size())
            throw failure(path, number, "expected " + std::to_string(wave.names.size()) + " numbers, found " +
                                            std::to_string(row.size()));
        if (!wave.time.empty() && row[0] < wave.time.back())
            throw failure(path, number, "time runs backwards");
        wave.time.push_back(row[0]);
        for (std::size_t index = 1; index < row.size(); ++index)
            wave.columns[index - 1].push_back(row[index]);
    }
    if (wave.time.size() < 2)
        throw failure(path, 0, "fewer than two time points");
    return wave;
}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double at)
{
    if (time.empty() || time.size() != value.size())
        throw std::invalid_argument("value_at: empty or unequal vectors");
    if (at <= time.front())
        return value.front();
    if (at >= time.back())
        return value.back();
    const auto upper = std::upper_bound(time.begin(), time.end(), at);
    const std::size_t right = static_cast<std::size_t>(upper - time.begin());
    const std::size_t left = right - 1;
    const double span = time[right] - time[left];
    if (span <= 0.0)
        return value[right];
    return value[left] + (value[right] - value[left]) * (at - time[left]) / span;
}

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Slope slope, double from, double to)
{
    if (time.size() != value.size())
        throw std::invalid_argument("crossings: unequal vectors");
    std::vector<double> found;

    // A sample exactly on the level counts once, at the side that it leaves.
    for (std::size_t index = 1; index < time.size(); ++index) {
        const double before = value[index - 1] - level;
        const double after = value[index] - level;
        const bool up = before < 0.0 && after >= 0.0;
        const bool down = before >= 0.0 && after < 0.0;
        if (!(up && slope != Slope::falling) && !(down && slope != Slope::rising))
            continue;
        const double at = time[index - 1] + (time[index] - time[index - 1]) * before / (before - after);
        if (at >= from && at <= to)
            found.push_back(at);
    }
    return found;
}

}  // namespace measure
