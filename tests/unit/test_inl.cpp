#include "measure/inl.h"

#include "check.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <string>
#include <unistd.h>

namespace {

constexpr double kPeriod = 160.0;
constexpr int kCodes = 64;
constexpr double kLsb = kPeriod / kCodes;
constexpr double kPi = 3.14159265358979323846;
using unit::check;
using unit::near;

// Edge times as the bench reads them: a path delay, then folded into one period.
girta::EdgeTable raw_table(double delay, const double *error_ps = nullptr) {
    girta::EdgeTable table;
    for (int k = 0; k < kCodes; ++k) {
        double t = delay + kLsb * k + (error_ps ? error_ps[k] : 0.0);
        t -= kPeriod * std::floor(t / kPeriod);
        table.codes.push_back(k);
        table.times.push_back(t);
    }
    return table;
}

girta::Linearity measure(const girta::EdgeTable &table) {
    girta::require_full_turn(table, kCodes);
    return girta::linearity(girta::unwrap(table, kPeriod, kCodes), kPeriod);
}

std::string write_file(const std::string &name, const std::string &text) {
    const std::string path = "/tmp/test_inl_" + std::to_string(getpid()) + "_" + name;
    std::ofstream(path) << text;
    return path;
}

template <typename Body>
std::string error_of(Body body) {
    try {
        body();
    } catch (const girta::TableError &error) {
        return error.what();
    }
    return "";
}

}  // namespace

int main() {
    // PATH DELAY WRAP
    // With 100 ps of delay the raw times wrap between codes 23 and 24, not at 63 to 0.
    {
        const auto table = raw_table(100.0);
        check("delay_wraps_at_code_24", table.times[23] > 150.0 && table.times[24] < 10.0);
        const auto times = girta::unwrap(table, kPeriod, kCodes);
        bool rising = true;
        for (int k = 1; k < kCodes; ++k)
            rising = rising && near(times[k] - times[k - 1], kLsb, 1e-9);
        check("delay_unwrapped_steps", rising);
        const auto result = girta::linearity(times, kPeriod);
        check("delay_inl_zero", result.inl_deg < 1e-6);
        check("delay_dnl_zero", result.dnl_lsb < 1e-6);
        const auto folded = girta::linearity(table.times, kPeriod);
        check("delay_without_unwrap_is_caught", folded.inl_deg > 90.0);
    }

    // KNOWN INL
    // A sine of 2 ps over the turn has zero mean, so the INL is 2 ps, 4.5 degrees.
    {
        double error[kCodes];
        for (int k = 0; k < kCodes; ++k)
            error[k] = 2.0 * std::sin(2 * kPi * (k - 16) / kCodes);
        const auto result = measure(raw_table(100.0, error));
        check("sine_inl_4p5_deg", near(result.inl_deg, 4.5, 1e-3));
        check("sine_inl_code", result.inl_code == 32 || result.inl_code == 0);
        check("sine_inl_sign", near(result.inl_ps[32], 2.0, 1e-6) && near(result.inl_ps[0], -2.0, 1e-6));
    }
    {
        // One code 3 ps late: the mean offset is 3/64 ps, so code 10 sits 2.953 ps above the line.
        double error[kCodes] = {};
        error[10] = 3.0;
        const auto result = measure(raw_table(37.0, error));
        check("single_code_late", result.inl_code == 10 && near(result.inl_ps[10], 3.0 - 3.0 / 64, 1e-6));
        check("single_code_inl_deg", near(result.inl_deg, (3.0 - 3.0 / 64) * 2.25, 1e-6));
        check("single_code_dnl", near(result.dnl_lsb, 1.2, 1e-6) && result.dnl_code == 9);
    }
    {
        // Edges that move earlier with the code are 180 degrees off the line at the ends.
        girta::EdgeTable table;
        for (int k = 0; k < kCodes; ++k) {
            table.codes.push_back(k);
            table.times.push_back(std::fmod(100.0 - kLsb * k + kPeriod, kPeriod));
        }
        check("reversed_slope_fails", measure(table).inl_deg > 90.0);
    }

    // WORST STEP
    {
        double error[kCodes] = {};
        for (int k = 21; k < kCodes; ++k)
            error[k] += 1.0;  // step 20 to 21: +0.4 LSB
        for (int k = 41; k < kCodes; ++k)
            error[k] -= 1.5;  // step 40 to 41: -0.6 LSB, wrap +0.2 LSB
        const auto result = measure(raw_table(100.0, error));
        check("dnl_worst_second", near(result.dnl_lsb, 0.6, 1e-6) && result.dnl_code == 40);
        check("dnl_wrap_step_closes_turn", near(result.step_ps[63], kLsb + 0.5, 1e-6));
    }
    {
        double error[kCodes] = {};
        for (int k = 21; k < kCodes; ++k)
            error[k] -= 1.5;
        for (int k = 41; k < kCodes; ++k)
            error[k] += 1.0;
        const auto result = measure(raw_table(100.0, error));
        check("dnl_worst_first", near(result.dnl_lsb, 0.6, 1e-6) && result.dnl_code == 20);
    }
    {
        // Code 0 late by 2 ps and code 1 by 1 ps: the wrap step 63 to 0 is the worst, +0.8 LSB.
        double error[kCodes] = {};
        error[0] = 2.0;
        error[1] = 1.0;
        const auto result = measure(raw_table(100.0, error));
        check("dnl_worst_wrap", near(result.dnl_lsb, 0.8, 1e-6) && result.dnl_code == 63);
    }

    // FILES
    {
        std::string text = "# code time_ps\n";
        const auto table = raw_table(100.0);
        for (int k = 0; k < kCodes; ++k)
            text += std::to_string(k) + " " + std::to_string(table.times[k]) + "\n";
        const auto path = write_file("good.txt", text);
        const auto read = girta::read_table(path, kCodes);
        check("file_good", read.codes.size() == 64 && near(measure(read).inl_deg, 0.0, 1e-3));
        unlink(path.c_str());
    }
    {
        const auto message = error_of([] { girta::read_table("/nonexistent/pi_table.txt", kCodes); });
        check("file_missing", message.find("cannot open") != std::string::npos);
    }
    {
        const auto path = write_file("garbled.txt", "0 12.5\n1 15.0\n2 1x7.5\n");
        const auto message = error_of([&] { girta::read_table(path, kCodes); });
        check("file_garbled", message.find(":3: not a number") != std::string::npos);
        unlink(path.c_str());
    }
    {
        const auto path = write_file("short.txt", "0 12.5\n1\n");
        const auto message = error_of([&] { girta::read_table(path, kCodes); });
        check("file_one_column", message.find(":2: expected two columns") != std::string::npos);
        unlink(path.c_str());
    }
    {
        const auto path = write_file("empty.txt", "# nothing\n");
        const auto message = error_of([&] { girta::read_table(path, kCodes); });
        check("file_empty", message.find("holds no rows") != std::string::npos);
        unlink(path.c_str());
    }
    {
        auto table = raw_table(100.0);
        table.codes.erase(table.codes.begin() + 17);
        table.times.erase(table.times.begin() + 17);
        const auto message = error_of([&] { measure(table); });
        check("table_missing_code", message.find("first missing code 17") != std::string::npos);
    }

    return unit::failures ? 1 : 0;
}
