#pragma once

#include <map>
#include <set>
#include <string>

namespace measure {

// Command-line options of the form --name value
struct Options {
    std::map<std::string, std::string> values;
    std::set<std::string> flags;  // options that take no value

    bool has(const std::string& key) const { return values.count(key) > 0; }
    bool flag(const std::string& key) const { return flags.count(key) > 0; }

    // Throws when the option is missing or is not a finite number
    double number(const std::string& key) const;
    double number(const std::string& key, double fallback) const;

    // Throws when the option is missing
    std::string text(const std::string& key) const;
    std::string text(const std::string& key, const std::string& fallback) const;
};

// A whole number in C notation (12, 0x0f); throws naming `what` on anything else
long integer(const std::string& text, const std::string& what);

// Options from argv[first] on; throws on a word that is not --name followed by a value
Options parse_options(int argc, char** argv, int first);

// The same with every name checked against known, and the names in flag_names taking no value
Options parse_options(int argc, char** argv, int first, const std::set<std::string>& known,
                      const std::set<std::string>& flag_names);

}  // namespace measure
