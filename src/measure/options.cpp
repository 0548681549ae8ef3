#include "measure/options.h"

#include <cmath>
#include <cstdlib>
#include <stdexcept>

namespace measure {

bool Options::has(const std::string& key) const { return values.count(key) > 0; }

double Options::number(const std::string& key) const
{
    const auto it = values.find(key);
    if (it == values.end())
        throw std::runtime_error("missing option --" + key);
    char* end = nullptr;
    const double value = std::strtod(it->second.c_str(), &end);
    if (!end || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error("--" + key + " takes a number, not '" + it->second + "'");
    return value;
}

double Options::number(const std::string& key, double fallback) const { return has(key) ? number(key) : fallback; }

std::string Options::text(const std::string& key, const std::string& fallback) const
{
    const auto it = values.find(key);
    if (it == values.end()) {
        if (fallback.empty())
            throw std::runtime_error("missing option --" + key);
        return fallback;
    }
    return it->second;
}

Options parse_options(int argc, char** argv, int first)
{
    Options options;
    for (int index = first; index < argc; index += 2) {
        const std::string key = argv[index];
        if (key.rfind("--", 0) != 0 || index + 1 >= argc)
            throw std::runtime_error("option '" + key + "' needs the form --name value");
        options.values[key.substr(2)] = argv[index + 1];
    }
    return options;
}

}  // namespace measure
