#pragma once

#include <map>
#include <string>

namespace measure {

// Command-line options of the form --name value.
struct Options {
    std::map<std::string, std::string> values;

    bool has(const std::string& key) const;
    double number(const std::string& key) const;
    double number(const std::string& key, double fallback) const;
    std::string text(const std::string& key, const std::string& fallback = "") const;
};

// Reads argv[first] onwards; throws on a word that is not --name followed by a value.
Options parse_options(int argc, char** argv, int first);

}  // namespace measure
