#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <map>
#include <random>
#include <sstream>
#include <string>
#include <vector>

#include "measure/levels.h"
#include "measure/prbs.h"
#include "measure/wave.h"

#include "check.h"

namespace {

using unit::check;
using unit::near;
using unit::throws_with;

constexpr double ui = 80e-12;
constexpr double offset = -3.2e-3;
constexpr double swing = 50e-3;   // each side of the offset
constexpr double ramp_at = 37e-12;  // from the bit start
constexpr double ramp = 20e-12;
constexpr double first_start = 1e-9;

std::vector<measure::Bit> send(const std::vector<int>& pattern, double ppm, double jitter)
{
    std::mt19937 generator(7);
    std::normal_distribution<double> noise(0.0, jitter > 0 ? jitter : 1.0);
    std::vector<measure::Bit> bits;
    for (std::size_t k = 0; k < pattern.size(); ++k) {
        const double start = first_start + k * ui / (1 + ppm * 1e-6) + (jitter > 0 ? noise(generator) : 0.0);
        bits.push_back({start, pattern[k]});
    }
    return bits;
}

// Offset plus NRZ data that ramps from ramp_at after each bit start, sampled every 1 ps from 0 to stop.
// The offset drifts by drift V/s.
measure::Wave nrz(const std::vector<measure::Bit>& bits, double stop, double drift = 0.0)
{
    measure::Wave wave;
    wave.names = {"time", "v(out)"};
    wave.columns.assign(1, {});
    const long points = std::lround(stop / 1e-12);
    std::size_t begun = 0;
    for (long step = 0; step <= points; ++step) {
        const double t = step * 1e-12;
        while (begun < bits.size() && bits[begun].start + ramp_at <= t)
            ++begun;
        double level = -swing;
        if (begun > 0) {
            const double target = bits[begun - 1].value ? swing : -swing;
            const double before = begun > 1 && bits[begun - 2].value ? swing : -swing;
            const double into = t - bits[begun - 1].start - ramp_at;
            level = into < ramp ? before + (target - before) * into / ramp : target;
        }
        wave.time.push_back(t);
        wave.columns[0].push_back(offset + drift * t + level);
    }
    return wave;
}

// A throw here is a failure of the case, not of the whole program
measure::Levels levels_of(const std::string& name, const measure::Wave& wave, const std::vector<measure::Bit>& bits,
                          double at, double half_width)
{
    try {
        return measure::data_levels(wave, "v(out)", bits, ui, at, half_width);
    } catch (const std::exception& error) {
        std::printf("%s: %s\n", name.c_str(), error.what());
        check(name + "_measured", false);
        return {};
    }
}

// Independent trapezoid over [from, to] for windows on the 1 ps grid
double grid_average(const measure::Wave& wave, double from, double to)
{
    const long first = std::lround(from / 1e-12), last = std::lround(to / 1e-12);
    double sum = 0.0;
    for (long step = first; step <= last; ++step)
        sum += (step == first || step == last ? 0.5 : 1.0) * wave.columns[0][step];
    return sum / (last - first);
}

// RUNNING THE TOOL
std::string tool(const char* self)
{
    std::string path = self;
    const auto slash = path.rfind('/');
    return (slash == std::string::npos ? std::string(".") : path.substr(0, slash)) + "/../bin/wake_levels";
}

struct Run {
    int status = -1;
    std::string out, error;
    bool failed_cleanly() const { return WIFEXITED(status) && WEXITSTATUS(status) == 1 && out.empty() && !error.empty(); }
};

std::string slurp(const std::string& path)
{
    std::ifstream file(path);
    return std::string((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
}

Run run(const std::string& program, const std::string& folder, const std::string& arguments)
{
    Run result;
    result.status = std::system((program + " " + arguments + " >" + folder + "/out.txt 2>" + folder + "/error.txt").c_str());
    result.out = slurp(folder + "/out.txt");
    result.error = slurp(folder + "/error.txt");
    return result;
}

std::map<std::string, std::string> figures(const std::string& out)
{
    std::map<std::string, std::string> found;
    std::istringstream lines(out);
    std::string key, equals, value;
    while (lines >> key >> equals >> value)
        found[key] = value;
    return found;
}

void write_wave(const measure::Wave& wave, const std::string& path)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    std::fprintf(file, " time                    out\n");
    for (std::size_t index = 0; index < wave.time.size(); ++index)
        std::fprintf(file, " %.12e  %.12e\n", wave.time[index], wave.columns[0][index]);
    std::fclose(file);
}

void write_bits(const std::vector<measure::Bit>& bits, const std::string& path, const std::string& spoil = "")
{
    std::ofstream file(path);
    file << "# start_s bit\n";
    char line[64];
    for (std::size_t index = 0; index < bits.size(); ++index) {
        std::snprintf(line, sizeof line, "%.9e %d\n", bits[index].start, bits[index].value);
        file << (index == 50 && !spoil.empty() ? spoil + "\n" : std::string(line));
    }
}

}  // namespace

int main(int, char** argv)
{
    const std::vector<int> pattern = measure::prbs7(400);
    const auto bits = send(pattern, 0.0, 0.0);
    const measure::Wave wave = nrz(bits, 34e-9);

    // LEVELS OF BALANCED DATA
    // Sampled 40 + delay ps after a bit start, the bit is settled from a delay of 17 ps to 77 ps.
    {
        const auto levels = levels_of("levels", wave, bits, 16e-9, 4e-9);
        check("levels_midpoint_is_offset", near(levels.midpoint, offset, 1e-6));
        check("levels_one_and_zero", near(levels.one, 46.8e-3, 1e-6) && near(levels.zero, -53.2e-3, 1e-6));
        check("levels_separation_100mv", near(levels.separation, 0.1, 1e-6));
        check("levels_delay_on_settled_bit", levels.delay >= 17e-12 - 1e-15 && levels.delay <= 77e-12 + 1e-15);
        check("levels_first_settled_delay_on_tie", near(levels.delay, 17e-12, 0.01e-12));
        check("levels_counts_fill_window", levels.ones + levels.zeros == 100 && levels.ones >= 40 && levels.zeros >= 40);
        check("levels_mean_is_trapezoid", near(levels.mean, grid_average(wave, 12e-9, 20e-9), 1e-9));
        check("levels_balanced_is_offset", near(levels.balanced, offset, 0.3e-3));
    }

    // MIDPOINT, NOT MEAN
    {
        std::vector<int> heavy = pattern;
        for (std::size_t k = 0; k < heavy.size(); k += 3)
            heavy[k] = 1;
        const auto heavy_bits = send(heavy, 0.0, 0.0);
        const auto levels = levels_of("heavy", nrz(heavy_bits, 34e-9), heavy_bits, 16e-9, 4e-9);
        check("heavy_ones_outnumber_zeros", levels.ones > 3 * levels.zeros / 2);
        check("heavy_midpoint_is_offset", near(levels.midpoint, offset, 1e-6));
        check("heavy_mean_moves_up_over_1mv", levels.mean > levels.midpoint + 1e-3);

        // Each ramp averages to the offset, so only ramps cut by the window's ends move it.
        check("heavy_mean_moves_up_over_10mv", levels.mean > offset + 10e-3);
        check("heavy_balanced_is_offset", near(levels.balanced, offset, 0.3e-3));
    }

    // OFFSET DRIFTING 1 MV IN 100 NS
    const double drift = 1e-3 / 100e-9;
    const std::vector<int> long_pattern = measure::prbs7(740);
    const auto long_bits = send(long_pattern, 0.0, 0.0);
    const measure::Wave drifting = nrz(long_bits, 61e-9, drift);
    {
        const auto late = levels_of("drift_late", drifting, long_bits, 45e-9, 4e-9);
        const auto early = levels_of("drift_early", drifting, long_bits, 15e-9, 4e-9);
        check("drift_midpoint_early", near(early.midpoint, offset + drift * 15e-9, 20e-6));
        check("drift_midpoint_late", near(late.midpoint, offset + drift * 45e-9, 20e-6));
        const auto again = levels_of("drift_again", drifting, long_bits, 45e-9, 4e-9);
        check("drift_late_unchanged_after_early", again.midpoint == late.midpoint && again.delay == late.delay);
    }

    // SENDER 200 PPM SLOW WITH JITTER
    // The window spans 4000 bits, over which nominal spacing would slip 64 ps, more than a settled bit.
    {
        const auto slow_bits = send(measure::prbs7(4200), -200.0, 0.5e-12);
        const auto levels = levels_of("slow_sender", nrz(slow_bits, 340e-9), slow_bits, 170e-9, 165e-9);
        check("slow_sender_midpoint", near(levels.midpoint, offset, 1e-6));
        check("slow_sender_separation", near(levels.separation, 0.1, 1e-6));
    }

    // REFUSED INPUT
    {
        auto inverted = bits;
        for (auto& bit : inverted)
            bit.value = 1 - bit.value;
        check("inverted_bits_throw",
              throws_with([&] { measure::data_levels(wave, "v(out)", inverted, ui, 16e-9, 4e-9); }, "inverted"));

        measure::Wave flat = wave;
        for (auto& value : flat.columns[0])
            value = offset;
        check("flat_wave_throws",
              throws_with([&] { measure::data_levels(flat, "v(out)", bits, ui, 16e-9, 4e-9); }, "no data"));

        check("window_past_end_throws",
              throws_with([&] { measure::data_levels(wave, "v(out)", bits, ui, 31e-9, 4e-9); }, "not inside"));
        check("window_before_start_throws",
              throws_with([&] { measure::data_levels(wave, "v(out)", bits, ui, 3e-9, 4e-9); }, "not inside"));
        check("too_few_bits_throw",
              throws_with([&] { measure::data_levels(wave, "v(out)", bits, ui, 16e-9, 0.6e-9); }, "needs 16"));

        auto shuffled = bits;
        std::swap(shuffled[200].start, shuffled[201].start);
        check("bits_out_of_order_throw",
              throws_with([&] { measure::data_levels(wave, "v(out)", shuffled, ui, 16e-9, 4e-9); }, "must rise"));

        auto two = bits;
        two[120].value = 2;
        check("bit_of_two_throws",
              throws_with([&] { measure::data_levels(wave, "v(out)", two, ui, 16e-9, 4e-9); }, "not 0 or 1"));
        check("missing_column_throws",
              throws_with([&] { measure::data_levels(wave, "v(in)", bits, ui, 16e-9, 4e-9); }, "no column v(in)"));
        check("zero_ui_throws", throws_with([&] { measure::data_levels(wave, "v(out)", bits, 0.0, 16e-9, 4e-9); },
                                            "unit interval"));
        check("zero_half_width_throws",
              throws_with([&] { measure::data_levels(wave, "v(out)", bits, ui, 16e-9, 0.0); }, "half width"));
    }

    // TOOL
    char folder_template[] = "/tmp/test_levels.XXXXXX";
    const char* made = mkdtemp(folder_template);
    if (!made) {
        check("tool_temporary_folder", false);
        return 1;
    }
    const std::string folder = made;
    const std::string program = tool(argv[0]);
    write_wave(drifting, folder + "/wave.dat");
    write_bits(long_bits, folder + "/bits.txt");
    const std::string common = "--ui 80e-12 --half-width 4e-9 --wave " + folder + "/wave.dat";
    {
        const Run forward = run(program, folder, common + " --bits " + folder + "/bits.txt --at 15e-9,45e-9 --names cdr,prbs");
        const Run backward = run(program, folder, common + " --bits " + folder + "/bits.txt --at 45e-9,15e-9 --names prbs,cdr");
        const auto ahead = figures(forward.out), behind = figures(backward.out);
        const auto expected = levels_of("tool_reference", drifting, long_bits, 15e-9, 4e-9);
        check("tool_exits_0", WIFEXITED(forward.status) && WEXITSTATUS(forward.status) == 0 && forward.error.empty());
        check("tool_prints_eight_figures_each", ahead.size() == 16 && ahead.count("cdr_balanced_v") && ahead.count("cdr_midpoint_v") &&
                                                    ahead.count("prbs_zeros") && ahead.count("cdr_delay_ps"));
        check("tool_midpoint", ahead.count("cdr_midpoint_v") &&
                                   near(std::atof(ahead.at("cdr_midpoint_v").c_str()), offset + drift * 15e-9, 20e-6) &&
                                   near(std::atof(ahead.at("cdr_midpoint_v").c_str()), expected.midpoint, 0.1e-6));
        check("tool_either_order", ahead == behind);

        const Run plain = run(program, folder, common + " --bits " + folder + "/bits.txt --at 30e-9");
        check("tool_default_names", figures(plain.out).count("at1_midpoint_v") == 1);
    }
    {
        write_bits(long_bits, folder + "/garbled.txt", "5.0x0e-09 1");
        write_bits(long_bits, folder + "/two.txt", "5e-09 2");
        write_bits(long_bits, folder + "/short.txt", "5e-09");
        std::ofstream(folder + "/empty.txt").close();
        const std::string at = " --at 15e-9";
        check("tool_garbled_bits_line_exits_1",
              run(program, folder, common + at + " --bits " + folder + "/garbled.txt").failed_cleanly());
        check("tool_bit_of_two_exits_1",
              run(program, folder, common + at + " --bits " + folder + "/two.txt").failed_cleanly());
        check("tool_missing_bit_column_exits_1",
              run(program, folder, common + at + " --bits " + folder + "/short.txt").failed_cleanly());
        check("tool_empty_bits_file_exits_1",
              run(program, folder, common + at + " --bits " + folder + "/empty.txt").failed_cleanly());
        check("tool_missing_bits_file_exits_1",
              run(program, folder, common + at + " --bits " + folder + "/absent.txt").failed_cleanly());
        const Run absent = run(program, folder, "--ui 80e-12 --half-width 4e-9 --wave " + folder + "/absent.dat" + at +
                                                    " --bits " + folder + "/bits.txt");
        check("tool_missing_wave_file_exits_1",
              absent.failed_cleanly() && absent.error.find("cannot open") != std::string::npos);
        check("tool_window_past_end_prints_nothing",
              run(program, folder, common + " --at 15e-9,59e-9 --bits " + folder + "/bits.txt").failed_cleanly());
    }
    std::filesystem::remove_all(folder);

    return unit::failures ? 1 : 0;
}
