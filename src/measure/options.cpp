#include "measure/options.h"

#include <cmath>
#include <cstdlib>
#include <stdexcept>

namespace measure {

double Options::number(const std::string& key) const
{
    const auto it = values.find(key);
    if (it == values.end())
        throw std::runtime_error("missing option --" + key);
    char* end = nullptr;
    const double value = std::strtod(it->second.c_str(), &end);
    if (it->second.empty() || !end || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error("--" + key + " takes a number, not '" + it->second + "'");
    return value;
}

double Options::number(const std::string& key, double fallback) const
{
    return has(key) ? number(key) : fallback;
}

std::string Options::text(const std::string& key) const
{
    const auto it = values.find(key);
    if (it == values.end())
        throw std::runtime_error("missing option --" + key);
    return it->second;
}

std::string Options::text(const std::string& key, const std::string& fallback) const
{
    const auto it = values.find(key);
    return it == values.end() ? fallback : it->second;
}

namespace {

Options parse(int argc, char** argv, int first, const std::set<std::string>* known,
              const std::set<std::string>& flag_names)
{
    Options options;
    for (int index = first; index < argc; ++index) {
        const std::string word = argv[index];
        if (word.rfind("--", 0) != 0 || word.size() < 3)
            throw std::runtime_error("option '" + word + "' needs the form --name value");
        const std::string key = word.substr(2);
        if (known && !known->count(key))
            throw std::runtime_error("unknown option --" + key);
        if (flag_names.count(key)) {
            options.flags.insert(key);
            continue;
        }
        if (index + 1 >= argc)
            throw std::runtime_error("option '" + word + "' needs the form --name value");
        options.values[key] = argv[++index];
    }
    return options;
}

}  // namespace

long integer(const std::string& text, const std::string& what)
{
    char* end = nullptr;
    const long value = std::strtol(text.c_str(), &end, 0);
    if (text.empty() || !end || *end != '\0')
        throw std::runtime_error(what + ": '" + text + "' is not an integer");
    return value;
}

Options parse_options(int argc, char** argv, int first)
{
    return parse(argc, argv, first, nullptr, {});
}

Options parse_options(int argc, char** argv, int first, const std::set<std::string>& known,
                      const std::set<std::string>& flag_names)
{
    return parse(argc, argv, first, &known, flag_names);
}

}  // namespace measure
