#pragma once

#include <cmath>
#include <cstdio>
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

}  // namespace unit
