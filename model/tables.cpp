#include "model/tables.h"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace model {

namespace {

std::string where(const std::string& path, int line) { return path + " line " + std::to_string(line); }

std::string strip(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

bool parse_number(const std::string& text, double& value)
{
    if (text.empty())
        return false;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return end && *end == '\0' && std::isfinite(value);
}

std::ifstream open(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error(path + ": cannot open");
    return in;
}

std::string join(const std::string& folder, const std::string& name) { return folder + "/" + name; }

}  // namespace

double Scalars::get(const std::string& name) const
{
    const auto it = values.find(name);
    if (it == values.end())
        throw std::runtime_error(path + ": no value named " + name);
    return it->second;
}

Scalars read_scalars(const std::string& path)
{
    auto in = open(path);
    Scalars result;
    result.path = path;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        const std::string text = strip(line.substr(0, line.find('#')));
        if (text.empty())
            continue;
        const auto equals = text.find('=');
        if (equals == std::string::npos)
            throw std::runtime_error(where(path, number) + ": expected 'name = value', found '" + text + "'");
        const std::string name = strip(text.substr(0, equals));
        const std::string field = strip(text.substr(equals + 1));
        double value = 0.0;
        if (name.empty() || name.find_first_of(" \t") != std::string::npos)
            throw std::runtime_error(where(path, number) + ": bad name '" + name + "'");
        if (!parse_number(field, value))
            throw std::runtime_error(where(path, number) + ": " + name + " is not a number: '" + field + "'");
        if (!result.values.emplace(name, value).second)
            throw std::runtime_error(where(path, number) + ": " + name + " given twice");
    }
    return result;
}

Rows read_rows(const std::string& path, std::size_t columns)
{
    auto in = open(path);
    Rows result;
    result.path = path;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream fields(line.substr(0, line.find('#')));
        std::vector<double> row;
        for (std::string field; fields >> field;) {
            double value = 0.0;
            if (!parse_number(field, value))
                throw std::runtime_error(where(path, number) + ": not a number: '" + field + "'");
            row.push_back(value);
        }
        if (row.empty())
            continue;
        if (row.size() != columns)
            throw std::runtime_error(where(path, number) + ": expected " + std::to_string(columns) + " columns, found " +
                                     std::to_string(row.size()));
        result.values.push_back(row);
        result.lines.push_back(number);
    }
    if (result.values.empty())
        throw std::runtime_error(path + ": no rows");
    return result;
}

Response read_response(const std::string& path)
{
    auto in = open(path);
    Response result;
    result.path = path;
    std::string line;
    int number = 0;
    bool first = true;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream fields(line.substr(0, line.find('#')));
        std::vector<std::string> words;
        for (std::string field; fields >> field;)
            words.push_back(field);
        if (words.empty())
            continue;
        const bool header = first && words.size() == 3 && words[0] == "frequency";
        first = false;
        if (header)
            continue;
        if (words.size() != 3)
            throw std::runtime_error(where(path, number) + ": expected 3 columns, found " + std::to_string(words.size()));
        double row[3];
        for (std::size_t index = 0; index < 3; ++index)
            if (!parse_number(words[index], row[index]))
                throw std::runtime_error(where(path, number) + ": not a number: '" + words[index] + "'");
        if (!(row[0] > 0.0) || (!result.frequency.empty() && row[0] <= result.frequency.back()))
            throw std::runtime_error(where(path, number) + ": frequency " + words[0] + " is not positive and rising");
        result.frequency.push_back(row[0]);
        result.value.emplace_back(row[1], row[2]);
    }
    if (result.frequency.empty())
        throw std::runtime_error(path + ": no rows");
    return result;
}

std::vector<SeedStep> read_seed_steps(const std::string& path)
{
    const Scalars table = read_scalars(path);
    const double count = table.get("seeds");
    if (count != std::round(count) || count < 1 || count > 10000)
        throw std::runtime_error(path + ": seeds must be a whole number from 1 on");

    std::vector<SeedStep> steps(static_cast<std::size_t>(count));
    std::set<std::string> names = {"seeds"};
    auto take = [&](const std::string& name) {
        names.insert(name);
        return table.get(name);
    };
    for (std::size_t index = 0; index < steps.size(); ++index) {
        const std::string seed = "seed_" + std::to_string(index + 1) + "_";
        steps[index].fast_100ua = take(seed + "fast_100ua_a");
        steps[index].mid_100ua = take(seed + "mid_100ua_a");
        steps[index].fast_1ma = take(seed + "fast_1ma_a");
        steps[index].mid_1ma = take(seed + "mid_1ma_a");
    }

    // A misnumbered or misspelt seed would otherwise go unread.
    for (const auto& entry : table.values)
        if (!names.count(entry.first))
            throw std::runtime_error(path + ": " + entry.first + " is not a step of seeds 1 to " +
                                     std::to_string(steps.size()));
    return steps;
}

double Tables::data_shift(double mean) const
{
    const double weight = (std::clamp(mean, 100e-6, 1e-3) - 100e-6) / 900e-6;
    return data_shift_100ua + weight * (data_shift_1ma - data_shift_100ua);
}

Tables read_tables(const std::string& folder)
{
    Tables tables;
    tables.folder = folder;

    // SCALARS
    const Scalars frontend = read_scalars(join(folder, "frontend.txt"));
    tables.zt_mid = frontend.get("zt_mid_ohm");
    tables.noise_vrms = frontend.get("noise_vrms");
    tables.noise_pa = frontend.get("noise_pa");
    tables.peaking_db = frontend.get("peaking_db");
    if (tables.zt_mid <= 0.0 || tables.noise_vrms < 0.0)
        throw std::runtime_error(frontend.path + ": zt_mid_ohm must be positive and noise_vrms not negative");

    const Scalars dcloop = read_scalars(join(folder, "dcloop.txt"));
    LoopTable loop;
    loop.fast = {dcloop.get("tau_fast_s"), dcloop.get("tau_fast_1ma_s")};
    loop.mid = {dcloop.get("tau_mid_s"), dcloop.get("tau_mid_1ma_s")};
    loop.normal = {dcloop.get("tau_normal_s"), dcloop.get("tau_normal_1ma_s")};
    loop.preset_sink = dcloop.get("preset_sink_a");
    loop.settle_100ua = dcloop.get("settle_100ua_ns") * 1e-9;
    loop.settle_500ua = dcloop.get("settle_500ua_ns") * 1e-9;
    loop.seeds = read_seed_steps(join(folder, "dcseeds.txt"));
    auto fitted = [&](const std::string& name) {
        const Response response = read_response(join(folder, name));
        try {
            return fit_loop(response);
        } catch (const std::runtime_error& error) {
            throw std::runtime_error(response.path + ": " + error.what());
        }
    };
    tables.fast_fit_100ua = fitted("loop_fast_100ua.txt");
    tables.fast_fit_1ma = fitted("loop_fast_1ma.txt");
    loop.fast_loop_100ua = tables.fast_fit_100ua.loop;
    loop.fast_loop_1ma = tables.fast_fit_1ma.loop;
    tables.data_shift_100ua = dcloop.get("data_shift_100ua_mv") * 1e-3;
    tables.data_shift_1ma = dcloop.get("data_shift_1ma_mv") * 1e-3;
    try {
        tables.dc_loop = DcLoop(loop);
    } catch (const std::runtime_error& error) {
        throw std::runtime_error(dcloop.path + ": " + error.what());
    }

    const Scalars offsets = read_scalars(join(folder, "offsets.txt"));
    tables.offset_data = offsets.get("offset_data_v");
    tables.offset_mute = offsets.get("offset_mute_v");
    const char* slicers[4] = {"slicer_d0_v", "slicer_d1_v", "slicer_e0_v", "slicer_e1_v"};
    for (int index = 0; index < 4; ++index)
        tables.slicer_offset[index] = offsets.get(slicers[index]);

    const Scalars slicer = read_scalars(join(folder, "slicer.txt"));
    tables.aperture = slicer.get("aperture_s");
    tables.clk_to_q = slicer.get("clk_to_q_s");

    const Scalars clock = read_scalars(join(folder, "clock.txt"));
    tables.tin = clock.get("tin_s");
    tables.period = clock.get("period_s");
    if (tables.period <= 0.0)
        throw std::runtime_error(clock.path + ": period_s must be positive");

    // TRANSIMPEDANCE
    const Rows zt = read_rows(join(folder, "zt.txt"), 3);
    const double df = zt.values.front()[0];
    if (df <= 0.0 || zt.values.size() < 2)
        throw std::runtime_error(zt.path + ": needs two or more rows from a positive first frequency");
    tables.zt.frequency.push_back(0.0);
    tables.zt.value.emplace_back(tables.zt_mid, 0.0);
    for (std::size_t k = 0; k < zt.values.size(); ++k) {
        const double expected = double(k + 1) * df;
        const auto& row = zt.values[k];
        // Printed frequencies carry a few digits, so a tenth of a step is allowed.
        if (std::fabs(row[0] - expected) > 0.1 * df)
            throw std::runtime_error(where(zt.path, zt.lines[k]) + ": frequency " + std::to_string(row[0]) +
                                     " is off the linear grid k * " + std::to_string(df));
        tables.zt.frequency.push_back(expected);
        tables.zt.value.emplace_back(row[1], row[2]);
    }

    // Below the DC loop's edge zt_mid stands in, with the phase slope of zt at the edge, so the
    // replaced bins join the measured ones without a step in phase and the pulse keeps no long tail.
    std::size_t edge = 1;
    while (edge < tables.zt.frequency.size() && tables.zt.frequency[edge] < dc_loop_edge_hz)
        ++edge;
    if (edge >= tables.zt.frequency.size())
        throw std::runtime_error(zt.path + ": no row at or above 100 MHz");
    const double delay = -std::arg(tables.zt.value[edge]) / (2.0 * 3.14159265358979323846 * tables.zt.frequency[edge]);
    for (std::size_t k = 1; k < edge; ++k)
        tables.zt.value[k] = std::polar(tables.zt_mid, -2.0 * 3.14159265358979323846 * tables.zt.frequency[k] * delay);

    // TRIM
    const Rows trim = read_rows(join(folder, "trim.txt"), 2);
    std::array<bool, 63> seen{};
    for (std::size_t index = 0; index < trim.values.size(); ++index) {
        const double code = trim.values[index][0];
        if (code != std::round(code) || code < -31 || code > 31)
            throw std::runtime_error(where(trim.path, trim.lines[index]) + ": code must be an integer from -31 to 31");
        const auto slot = static_cast<std::size_t>(code + 31);
        if (seen[slot])
            throw std::runtime_error(where(trim.path, trim.lines[index]) + ": code given twice");
        seen[slot] = true;
        tables.trim_shift[slot] = trim.values[index][1];
    }
    for (int code = -31; code <= 31; ++code)
        if (!seen[static_cast<std::size_t>(code + 31)])
            throw std::runtime_error(trim.path + ": no row for code " + std::to_string(code));

    // INTERPOLATOR
    const Rows pi = read_rows(join(folder, "pi.txt"), 2);
    std::array<bool, 64> found{};
    for (std::size_t index = 0; index < pi.values.size(); ++index) {
        const double code = pi.values[index][0];
        if (code != std::round(code) || code < 0 || code > 63)
            throw std::runtime_error(where(pi.path, pi.lines[index]) + ": code must be an integer from 0 to 63");
        const auto slot = static_cast<std::size_t>(code);
        if (found[slot])
            throw std::runtime_error(where(pi.path, pi.lines[index]) + ": code given twice");
        found[slot] = true;
        tables.pi[slot] = pi.values[index][1] * 1e-12;
    }
    for (int code = 0; code < 64; ++code)
        if (!found[static_cast<std::size_t>(code)])
            throw std::runtime_error(pi.path + ": no row for code " + std::to_string(code));
    // The unwrap rule of pi_inl: every step within half a period of its nominal size
    for (int code = 1; code < 64; ++code)
        if (std::fabs(tables.pi[code] - tables.pi[code - 1] - tables.period / 64) >= tables.period / 2)
            throw std::runtime_error(pi.path + ": step of half a period or more off nominal between codes " +
                                     std::to_string(code - 1) + " and " + std::to_string(code) +
                                     ", so the table is not unwrapped");
    if (tables.pi[63] - tables.pi[0] <= 0.0 || tables.pi[63] - tables.pi[0] >= tables.period)
        throw std::runtime_error(pi.path + ": codes 0 to 63 must span less than one period, rising");
    return tables;
}

}  // namespace model
