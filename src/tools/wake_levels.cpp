#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "measure/levels.h"
#include "measure/options.h"
#include "measure/wave.h"

namespace {

void usage()
{
    std::fprintf(stderr, "usage: wake_levels --wave FILE --bits FILE --ui S --at S1,S2,... --half-width S [--column out]\n"
                         "                   [--names cdr,prbs]\n");
}

std::vector<std::string> split(const std::string& list)
{
    std::vector<std::string> items;
    std::string item;
    std::istringstream words(list);
    while (std::getline(words, item, ','))
        items.push_back(item);
    if (!list.empty() && list.back() == ',')
        items.push_back("");
    return items;
}

bool parse_number(const std::string& word, double& number)
{
    errno = 0;
    char* end = nullptr;
    number = std::strtod(word.c_str(), &end);
    return !word.empty() && end && *end == '\0' && errno == 0 && std::isfinite(number);
}

// Rows of "start_s bit" after an optional first line of comment
std::vector<measure::Bit> read_bits(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open the bits file");
    std::vector<measure::Bit> bits;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        if (number == 1 && line.rfind('#', 0) == 0)
            continue;
        std::istringstream words(line);
        std::vector<std::string> row;
        std::string word;
        while (words >> word)
            row.push_back(word);
        if (row.empty())
            continue;

        const std::string where = path + " line " + std::to_string(number) + ": ";
        if (row.size() != 2)
            throw std::runtime_error(where + "expected a start time and a bit, found " + std::to_string(row.size()) +
                                     " words");
        measure::Bit bit;
        if (!parse_number(row[0], bit.start))
            throw std::runtime_error(where + "'" + row[0] + "' is not a finite number");
        if (row[1] != "0" && row[1] != "1")
            throw std::runtime_error(where + "the bit is '" + row[1] + "', not 0 or 1");
        bit.value = row[1] == "1" ? 1 : 0;
        if (!bits.empty() && bit.start <= bits.back().start)
            throw std::runtime_error(where + "the start time does not rise");
        bits.push_back(bit);
    }
    if (bits.empty())
        throw std::runtime_error(path + ": no bits in the file");
    return bits;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        if (argc < 2) {
            usage();
            return 1;
        }
        const measure::Options options = measure::parse_options(
            argc, argv, 1, {"wave", "bits", "ui", "at", "half-width", "column", "names"}, {});

        // INSTANTS AND NAMES
        std::vector<double> instants;
        for (const std::string& item : split(options.text("at"))) {
            double at = 0.0;
            if (!parse_number(item, at))
                throw std::runtime_error("--at takes a list of times, and '" + item + "' is not one");
            instants.push_back(at);
        }
        if (instants.empty())
            throw std::runtime_error("--at names no instant");
        std::vector<std::string> names;
        if (options.has("names")) {
            names = split(options.text("names"));
            if (names.size() != instants.size())
                throw std::runtime_error("--names gives " + std::to_string(names.size()) + " names for " +
                                         std::to_string(instants.size()) + " instants");
            std::set<std::string> seen;
            for (const std::string& name : names)
                if (name.empty() || name.find_first_of(" \t=") != std::string::npos || !seen.insert(name).second)
                    throw std::runtime_error("--names holds an empty, repeated or spaced name ('" + name + "')");
        } else {
            for (std::size_t index = 0; index < instants.size(); ++index)
                names.push_back("at" + std::to_string(index + 1));
        }

        // LEVELS
        // Every instant is measured before any is printed, so a failure leaves no figures behind.
        const double ui = options.number("ui");
        const double half_width = options.number("half-width");
        const std::string column = options.text("column", "out");
        const measure::Wave wave = measure::read_wrdata(options.text("wave"));
        const std::vector<measure::Bit> bits = read_bits(options.text("bits"));
        std::vector<measure::Levels> found;
        for (std::size_t index = 0; index < instants.size(); ++index) {
            try {
                found.push_back(measure::data_levels(wave, column, bits, ui, instants[index], half_width));
            } catch (const std::runtime_error& error) {
                throw std::runtime_error(names[index] + ": " + error.what());
            }
        }

        for (std::size_t index = 0; index < found.size(); ++index) {
            const char* name = names[index].c_str();
            const measure::Levels& levels = found[index];
            std::printf("%s_midpoint_v = %.9g\n", name, levels.midpoint);
            std::printf("%s_mean_v = %.9g\n", name, levels.mean);
            std::printf("%s_balanced_v = %.9g\n", name, levels.balanced);
            std::printf("%s_one_v = %.9g\n", name, levels.one);
            std::printf("%s_zero_v = %.9g\n", name, levels.zero);
            std::printf("%s_delay_ps = %.9g\n", name, levels.delay * 1e12);
            std::printf("%s_ones = %ld\n", name, levels.ones);
            std::printf("%s_zeros = %ld\n", name, levels.zeros);
        }
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "wake_levels: %s\n", error.what());
        return 1;
    }
}
