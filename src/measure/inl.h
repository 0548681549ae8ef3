#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace girta {

struct EdgeTable {
    std::vector<int> codes;      // ascending, 0 to codes_per_turn - 1
    std::vector<double> times;   // ps, one per code
};

struct Linearity {
    double inl_deg = 0;          // largest abs deviation from the ideal line, mean offset removed
    int inl_code = -1;
    double dnl_lsb = 0;          // largest abs step error over the modular steps, wrap included
    int dnl_code = -1;           // the step from this code to the next (63 means 63 to 0)
    std::vector<double> inl_ps;  // per code
    std::vector<double> step_ps; // step k is from code k to code k + 1, the last one wrapping
};

class TableError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Reads "code time_ps" rows; '#' starts a comment. Throws TableError naming the file and line.
EdgeTable read_table(const std::string &path, int codes_per_turn);

// Throws TableError unless the table holds each code of a turn exactly once.
void require_full_turn(const EdgeTable &table, int codes_per_turn);

// Unwraps times of a clock with the given period so that each step in code order lies within
// half a period of its nominal size (period / codes_per_turn per code).
std::vector<double> unwrap(const EdgeTable &table, double period_ps, int codes_per_turn);

// Needs every code of a turn. times must be unwrapped.
Linearity linearity(const std::vector<double> &times, double period_ps);

}  // namespace girta
