#include "model/pattern.h"
#include "model/synthetic.h"
#include "model/tables.h"

#include "check.h"

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>

#include <unistd.h>

namespace {

using unit::check;
using unit::throws_with;
namespace fs = std::filesystem;


std::string fresh_tables(const std::string& name)
{
    // The process id keeps two test runs at once apart.
    const fs::path folder = fs::temp_directory_path() / ("girta_test_model_" + std::to_string(::getpid()) + "_" + name);
    fs::remove_all(folder);
    model::write_synthetic_tables(folder.string());
    return folder.string();
}

// Replaces the first line holding `from` by `to`
void edit(const std::string& path, const std::string& from, const std::string& to)
{
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    std::string body = text.str();
    auto at = body.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("test setup: '" + from + "' not in " + path);
    if (from.front() == '\n')
        ++at;
    const auto start = body.rfind('\n', at) + 1;
    const auto end = body.find('\n', at);
    body.replace(start, end - start, to);
    std::ofstream(path) << body;
}

}  // namespace

int main()
{
    // SYNTHETIC SET READS BACK
    {
        const std::string folder = fresh_tables("good");
        const model::Tables tables = model::read_tables(folder);
        check("tables_zt_mid", tables.zt_mid > 1000.0 && tables.zt.frequency.size() == 5001 &&
                                   tables.zt.frequency[1] == 20e6 && tables.zt.value[0].imag() == 0.0);
        check("tables_trim_sign", unit::near(tables.trim(31), 46.5e-3, 1e-9) && unit::near(tables.trim(-4), -6e-3, 1e-9));
        check("tables_pi_in_seconds", unit::near(tables.pi[10] - tables.pi[0], 25e-12, 1e-15));
        const model::LoopTable& loop = tables.dc_loop.table();
        check("tables_dc_loop", loop.fast.at_100ua == 20e-9 && loop.normal.at_1ma == 250e-9 && loop.mid.at_100ua == 150e-9 &&
                                    loop.seeds.size() == 2 && loop.seeds[1].mid_1ma == -3e-6);
        check("tables_fast_loops", unit::near(loop.fast_loop_100ua.gain, 1.4e8, 1e3) && unit::near(loop.fast_loop_1ma.second, 0.8e-9, 1e-14) &&
                                       tables.fast_fit_1ma.points == 105);
        check("tables_data_shift_in_volts", unit::near(tables.data_shift_100ua, -0.6e-3, 1e-12) &&
                                                unit::near(tables.data_shift_1ma, -0.7e-3, 1e-12));
        fs::remove_all(folder);
    }

    // MISSING AND GARBLED INPUTS
    {
        const std::string folder = fresh_tables("missing");
        fs::remove(folder + "/dcloop.txt");
        check("missing_file_fails", throws_with([&] { model::read_tables(folder); }, "dcloop.txt: cannot open"));
        fs::remove_all(folder);
    }
    {
        const std::string folder = fresh_tables("name");
        edit(folder + "/dcloop.txt", "tau_fast_s", "");
        check("missing_name_fails", throws_with([&] { model::read_tables(folder); }, "dcloop.txt: no value named tau_fast_s"));
        fs::remove_all(folder);
    }
    {
        const std::string folder = fresh_tables("garbled");
        edit(folder + "/trim.txt", "-30 ", "-30 -4.5e-3x");
        check("garbled_number_fails", throws_with([&] { model::read_tables(folder); }, "trim.txt line 3: not a number"));
        fs::remove_all(folder);
    }
    {
        const std::string folder = fresh_tables("scalar");
        edit(folder + "/offsets.txt", "slicer_e1_v", "slicer_e1_v = 1.5 mV");
        check("garbled_scalar_fails", throws_with([&] { model::read_tables(folder); }, "offsets.txt line 7"));
        fs::remove_all(folder);
    }
    {
        const std::string folder = fresh_tables("row");
        edit(folder + "/pi.txt", "\n17 ", "");
        check("missing_row_fails", throws_with([&] { model::read_tables(folder); }, "pi.txt: no row for code 17") &&
                                       !throws_with([&] { model::read_tables(folder); }, "code 18"));
        fs::remove_all(folder);
    }
    {
        const std::string folder = fresh_tables("wrapped");
        edit(folder + "/pi.txt", "\n40 ", "40 40.0");
        check("wrapped_pi_fails", throws_with([&] { model::read_tables(folder); }, "not unwrapped"));
        fs::remove_all(folder);
    }
    {
        const std::string folder = fresh_tables("shift");
        edit(folder + "/dcloop.txt", "data_shift_1ma_mv", "data_shift_1ma_mv = -0.7 mV");
        check("garbled_data_shift_fails", throws_with([&] { model::read_tables(folder); }, "data_shift_1ma_mv is not a number"));
        edit(folder + "/dcloop.txt", "data_shift_1ma_mv", "");
        check("missing_data_shift_fails", throws_with([&] { model::read_tables(folder); }, "dcloop.txt: no value named data_shift_1ma_mv"));
        fs::remove_all(folder);
    }

    // FAST LOOP RESPONSES
    for (const std::string name : {"loop_fast_100ua.txt", "loop_fast_1ma.txt"}) {
        const std::string folder = fresh_tables("loop_missing");
        fs::remove(folder + "/" + name);
        check("missing_" + name + "_fails", throws_with([&] { model::read_tables(folder); }, name + ": cannot open"));
        fs::remove_all(folder);
    }
    {
        // Line 1 is the synthetic set's comment, line 2 the names, line 43 the row at 1 MHz.
        const std::string folder = fresh_tables("loop_garbled");
        edit(folder + "/loop_fast_1ma.txt", "1.0000000000e+06", " 1.0000000000e+06 0.99x 0.01");
        check("garbled_loop_row_fails", throws_with([&] { model::read_tables(folder); }, "loop_fast_1ma.txt line 43: not a number: '0.99x'"));
        edit(folder + "/loop_fast_1ma.txt", "1.0000000000e+06", " 1.0000000000e+06 0.99");
        check("short_loop_row_fails", throws_with([&] { model::read_tables(folder); }, "loop_fast_1ma.txt line 43: expected 3 columns"));
        edit(folder + "/loop_fast_1ma.txt", "1.0000000000e+06", " 1.0000000000e+05 0.99 0.01");
        check("falling_frequency_fails", throws_with([&] { model::read_tables(folder); }, "line 43: frequency 1.0000000000e+05 is not positive and rising"));
        edit(folder + "/loop_fast_1ma.txt", "frequency re im", "frequency h");
        check("garbled_loop_header_fails", throws_with([&] { model::read_tables(folder); }, "loop_fast_1ma.txt line 2: expected 3 columns"));
        fs::remove_all(folder);
    }
    {
        // Every eighth row kept: 26 points, 14 of them from 1 to 400 MHz
        const std::string folder = fresh_tables("loop_sparse");
        const std::string path = folder + "/loop_fast_100ua.txt";
        std::ifstream in(path);
        std::stringstream kept;
        int row = 0;
        for (std::string line; std::getline(in, line);)
            if (line.find("e+") == std::string::npos || row++ % 8 == 0)
                kept << line << "\n";
        in.close();
        std::ofstream(path) << kept.str();
        check("too_few_loop_points_fail", throws_with([&] { model::read_tables(folder); }, "loop_fast_100ua.txt: 14 points from 1 to 400 MHz"));
        fs::remove_all(folder);
    }
    {
        // H pushed to 1.5 H at 10 MHz, which no loop of the fitted shape gives
        const std::string folder = fresh_tables("loop_bound");
        const std::string path = folder + "/loop_fast_100ua.txt";
        std::ifstream in(path);
        std::stringstream changed;
        for (std::string line; std::getline(in, line);) {
            std::istringstream fields(line);
            double f = 0.0, re = 0.0, im = 0.0;
            if (line.find("e+") != std::string::npos && fields >> f >> re >> im && f > 5e6 && f < 20e6) {
                char text[96];
                std::snprintf(text, sizeof text, " %.10e %.10e %.10e", f, 1.5 * re, 1.5 * im);
                changed << text << "\n";
            } else {
                changed << line << "\n";
            }
        }
        in.close();
        std::ofstream(path) << changed.str();
        const model::Tables off = model::read_tables(folder);
        check("loop_fit_beyond_bound_kept", off.fast_fit_100ua.rms > model::fit_rms_bound &&
                                                off.fast_fit_1ma.rms <= model::fit_rms_bound);
        fs::remove_all(folder);
    }
    {
        // The ngspice header is optional.
        const std::string folder = fresh_tables("loop_plain");
        edit(folder + "/loop_fast_100ua.txt", "frequency re im", "");
        const model::Tables tables = model::read_tables(folder);
        check("loop_without_header_reads", unit::near(tables.fast_fit_100ua.loop.gain, 1.4e8, 1e3) &&
                                               tables.fast_fit_100ua.points == 105);
        fs::remove_all(folder);
    }
    {
        const std::string folder = fresh_tables("grid");
        edit(folder + "/zt.txt", "1.000000e+08", "1.100000e+08 1400 0");
        check("zt_off_grid_fails", throws_with([&] { model::read_tables(folder); }, "zt.txt line 6"));
        fs::remove_all(folder);
    }

    // PRBS31
    {
        // x^31 + x^28 + 1 from all ones: 31 ones, 28 zeros, 3 ones, 25 zeros, 6 ones, then a zero
        std::string expected = std::string(31, '1') + std::string(28, '0') + "111" + std::string(25, '0') + "1111110";
        model::Prbs31 generator;
        std::string bits;
        for (std::size_t n = 0; n < expected.size(); ++n)
            bits += char('0' + generator.next());
        check("prbs31_first_bits", bits == expected);

        // A Fibonacci register stepped on its own, 100000 bits on
        model::Prbs31 sequence;
        unsigned long state = 0x7fffffff;  // bit 30 the oldest
        bool same = true;
        for (int n = 0; n < 100000; ++n) {
            const int reference = static_cast<int>((state >> 30) & 1);
            const unsigned long feedback = ((state >> 30) ^ (state >> 27)) & 1;
            state = ((state << 1) | feedback) & 0x7fffffff;
            same = same && sequence.next() == reference;
        }
        check("prbs31_matches_shift_register", same);
    }
    {
        model::BitSource clean(model::Pattern::prbs31);
        model::BitSource flipped(model::Pattern::prbs31, {5000});
        model::Prbs31Check good, bad;
        for (int n = 0; n < 20000; ++n) {
            good.push(clean.next());
            bad.push(flipped.next());
        }
        check("prbs31_check_clean", good.errors() == 0 && good.checked() == 20000 - 31);
        check("prbs31_check_one_flip_counts_three", bad.errors() == 3);
        check("pattern_names_fail", throws_with([] { model::pattern_named("prbs15"); }, "unknown pattern"));
    }

    // GRAY AND TRIM CODES
    {
        bool round_trip = true, one_line = true;
        for (int code = 0; code < 64; ++code) {
            round_trip = round_trip && model::binary_of(model::gray_of(code)) == code;
            const int change = model::gray_of(code) ^ model::gray_of((code + 1) % 64);
            one_line = one_line && change != 0 && (change & (change - 1)) == 0;
        }
        check("gray_round_trip", round_trip);
        check("gray_one_line_a_step_with_wrap", one_line);
        check("gray_known_values", model::gray_of(2) == 3 && model::gray_of(63) == 32 && model::binary_of(32) == 63 &&
                                       model::binary_of(0b000110) == 4);
        bool trims = true;
        for (int code = -31; code <= 31; ++code)
            trims = trims && model::signed_trim(model::raw_trim(code)) == code;
        check("trim_round_trip", trims);
        check("trim_sign_raises", model::signed_trim(0b100101) == 5 && model::signed_trim(0b000101) == -5 &&
                                      model::signed_trim(0b100000) == 0);
    }

    return unit::failures ? 1 : 0;
}
