#include "measure/inl.h"

#include <cmath>
#include <fstream>
#include <sstream>

namespace girta {

EdgeTable read_table(const std::string &path, int codes_per_turn) {
    std::ifstream in(path);
    if (!in)
        throw TableError("cannot open edge table " + path);
    EdgeTable table;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream fields(line);
        std::string code_text, time_text, extra;
        if (!(fields >> code_text))
            continue;
        const std::string where = path + ":" + std::to_string(number);
        if (!(fields >> time_text) || (fields >> extra))
            throw TableError(where + ": expected two columns, code and time in ps");
        std::size_t used = 0;
        int code = 0;
        double time = 0;
        try {
            code = std::stoi(code_text, &used);
            if (used != code_text.size())
                throw std::invalid_argument("code");
            time = std::stod(time_text, &used);
            if (used != time_text.size())
                throw std::invalid_argument("time");
        } catch (const std::exception &) {
            throw TableError(where + ": not a number in '" + line + "'");
        }
        if (!std::isfinite(time))
            throw TableError(where + ": time is not finite");
        if (code < 0 || code >= codes_per_turn)
            throw TableError(where + ": code " + code_text + " outside 0 to " + std::to_string(codes_per_turn - 1));
        if (!table.codes.empty() && code <= table.codes.back())
            throw TableError(where + ": codes must ascend without repeats");
        table.codes.push_back(code);
        table.times.push_back(time);
    }
    if (table.codes.empty())
        throw TableError("edge table " + path + " holds no rows");
    return table;
}

void require_full_turn(const EdgeTable &table, int codes_per_turn) {
    const int count = static_cast<int>(table.codes.size());
    for (int k = 0; k < codes_per_turn; ++k)
        if (k >= count || table.codes[k] != k)
            throw TableError("edge table holds " + std::to_string(count) + " of " + std::to_string(codes_per_turn) +
                             " codes, first missing code " + std::to_string(k));
    if (count != codes_per_turn)
        throw TableError("edge table holds more than " + std::to_string(codes_per_turn) + " codes");
}

std::vector<double> unwrap(const EdgeTable &table, double period_ps, int codes_per_turn) {
    if (table.codes.size() != table.times.size())
        throw TableError("edge table has unequal columns");
    if (!(period_ps > 0) || codes_per_turn <= 0)
        throw TableError("period and codes per turn must be positive");
    const double lsb = period_ps / codes_per_turn;
    std::vector<double> out(table.times.size());
    if (out.empty())
        return out;
    out[0] = table.times[0];
    for (std::size_t n = 1; n < out.size(); ++n) {
        const double nominal = lsb * (table.codes[n] - table.codes[n - 1]);
        const double error = table.times[n] - table.times[n - 1] - nominal;
        // Fold the step error into half a period either side of the nominal step.
        const double folded = error - period_ps * std::round(error / period_ps);
        out[n] = out[n - 1] + nominal + folded;
    }
    return out;
}

Linearity linearity(const std::vector<double> &times, double period_ps) {
    const int count = static_cast<int>(times.size());
    if (count < 2)
        throw TableError("linearity needs a whole turn of codes, got " + std::to_string(count));
    const double lsb = period_ps / count;
    Linearity result;

    double offset = 0;
    for (int k = 0; k < count; ++k)
        offset += times[k] - lsb * k;
    offset /= count;
    result.inl_ps.resize(count);
    for (int k = 0; k < count; ++k) {
        result.inl_ps[k] = times[k] - lsb * k - offset;
        const double deg = std::fabs(result.inl_ps[k]) * 360.0 / period_ps;
        if (result.inl_code < 0 || deg > result.inl_deg) {
            result.inl_deg = deg;
            result.inl_code = k;
        }
    }

    // The wrap step closes the turn, so all steps add up to one period.
    result.step_ps.resize(count);
    for (int k = 0; k < count; ++k) {
        result.step_ps[k] = k + 1 < count ? times[k + 1] - times[k] : times[0] + period_ps - times[k];
        const double error = std::fabs(result.step_ps[k] / lsb - 1.0);
        if (result.dnl_code < 0 || error > result.dnl_lsb) {
            result.dnl_lsb = error;
            result.dnl_code = k;
        }
    }
    return result;
}

}  // namespace girta
