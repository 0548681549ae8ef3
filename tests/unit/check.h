#pragma once

#include <cmath>
#include <cstdio>
#include <exception>
#include <functional>
#include <string>

namespace unit {

inline int failures = 0;

inline void check(const std::string& name, bool passed)
{
    std::printf("%s %s\n", passed ? "PASS" : "FAIL", name.c_str());
    if (!passed)
        ++failures;
}

inline bool near(double value, double expected, double tolerance) { return std::fabs(value - expected) <= tolerance; }

// True when action throws with fragment in its message
inline bool throws_with(const std::function<void()>& action, const std::string& fragment)
{
    try {
        action();
    } catch (const std::exception& error) {
        return std::string(error.what()).find(fragment) != std::string::npos;
    }
    return false;
}

}  // namespace unit
