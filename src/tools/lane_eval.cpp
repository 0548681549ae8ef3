#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "measure/agreement.h"
#include "measure/bits.h"
#include "measure/energy.h"
#include "measure/eye.h"
#include "measure/options.h"
#include "measure/prbs.h"
#include "measure/wave.h"

namespace {

using measure::Options;

std::vector<std::string> names(const std::string& stem, int count)
{
    std::vector<std::string> list;
    for (int index = 0; index < count; ++index)
        list.push_back("v(" + stem + std::to_string(index) + ")");
    return list;
}

std::vector<double> difference(const measure::Wave& wave, const std::string& positive, const std::string& negative)
{
    const auto& p = wave.column(positive);
    const auto& n = wave.column(negative);
    std::vector<double> out(p.size());
    for (std::size_t index = 0; index < p.size(); ++index)
        out[index] = p[index] - n[index];
    return out;
}

// Rows of numbers. Lines of words and comments (# or *) are skipped.
std::vector<measure::PhasePoint> read_table(const std::string& path, int column, double scale)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open the interpolator table");
    std::vector<measure::PhasePoint> table;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::istringstream words(line);
        std::vector<double> row;
        std::string word;
        bool numeric = true;
        while (words >> word) {
            char* end = nullptr;
            const double value = std::strtod(word.c_str(), &end);
            if (!end || *end != '\0' || !std::isfinite(value)) {
                numeric = false;
                break;
            }
            row.push_back(value);
        }
        if (!numeric || row.empty())
            continue;
        if (static_cast<int>(row.size()) <= column)
            throw std::runtime_error(path + " line " + std::to_string(number) + ": no column " + std::to_string(column));
        table.push_back({static_cast<int>(std::lround(row[0])), row[column] * scale});
    }
    if (table.size() < 2)
        throw std::runtime_error(path + ": fewer than two codes in the interpolator table");
    return table;
}

// CODE FROM PULSE RESPONSE AND TABLE
int choose(const Options& options)
{
    const measure::Wave wave = measure::read_wrdata(options.text("wave"));
    const double launch = options.number("launch");
    const double ui = options.number("ui", 80e-12);
    const double period = options.number("period", 2 * ui);
    auto signal = difference(wave, options.text("pos", "v(xlane.pop)"), options.text("neg", "v(xlane.pon)"));

    // A run without the pulse, taken off point by point, removes what the clocks couple in.
    if (options.has("base")) {
        const measure::Wave base = measure::read_wrdata(options.text("base"));
        const auto flat = difference(base, options.text("pos", "v(xlane.pop)"), options.text("neg", "v(xlane.pon)"));
        for (std::size_t index = 0; index < signal.size(); ++index)
            signal[index] -= measure::value_at(base.time, flat, wave.time[index]);
    }

    const double baseline = measure::value_at(wave.time, signal, launch);
    const measure::Peak peak = measure::pulse_peak(wave.time, signal, baseline, launch, launch + 8 * ui);
    if (peak.value <= 0)
        throw std::runtime_error("the pulse response peaks negative (" + std::to_string(peak.value * 1e3) +
                                 " mV): the lane inverts the data");
    const double delay = peak.time - launch;

    const auto table = read_table(options.text("table"), static_cast<int>(options.number("column", 1)),
                                  options.number("scale", 1.0));
    for (const auto& point : table)
        if (std::fabs(point.time) > 100 * period)
            throw std::runtime_error("interpolator table time " + std::to_string(point.time) +
                                     " s is not within a few clock periods: check --scale");
    const int codes = static_cast<int>(options.number("codes", 64));
    const auto phase = measure::phase_of_codes(table, codes, period);

    // Clock edge that puts the slicer's aperture on the peak of bit 0
    const double target = options.number("t0") + options.number("shift", 0.0) + delay -
                          options.number("aperture") - options.number("clock-ref", 0.0);
    const int code = measure::choose_code(phase, target, period);

    const double miss = std::remainder(phase[code] - target, period);
    std::printf("peak_delay_ps = %.3f\n", delay * 1e12);
    std::printf("peak_mv = %.3f\n", peak.value * 1e3);
    std::printf("target_ps = %.3f\n", (target - std::floor(target / period) * period) * 1e12);
    std::printf("code_miss_ps = %.3f\n", miss * 1e12);
    std::printf("code = %d\n", code);
    return 0;
}

// LANE FIGURES
int evaluate(const Options& options)
{
    const measure::Wave wave = measure::read_wrdata(options.text("wave"));
    const double vdd = options.number("vdd");
    const double ui = options.number("ui", 80e-12);
    const double from = options.number("from");
    const double aperture = options.number("aperture");
    const double threshold = vdd / 2;
    const auto period = measure::prbs7(measure::prbs7_period);

    // BITS
    const auto words = measure::read_words(wave, options.text("clock", "v(clk_hs)"), names("din", 8), names("ein", 8),
                                           threshold, options.number("read-delay"), from, wave.time.back());
    if (words.size() < 2)
        throw std::runtime_error("fewer than two clk_hs reads after " + std::to_string(from * 1e9) + " ns");
    const measure::Alignment alignment = measure::align_words(words, period);

    // ENERGY
    const double start = words.front().time - 8 * ui;
    const double stop = start + alignment.bits * ui;
    const std::string lane_supplies = options.text("supply", "i(vlane)");
    const double energy = measure::energy_per_bit_pj(wave.time, measure::supply_current(wave, lane_supplies), vdd,
                                                     start, stop, alignment.bits);

    // The clock sources' supplies are a figure of their own, so none may also be a lane supply,
    // which the sum of both lists refuses as a name given twice.
    double clock_energy = 0.0;
    if (options.has("clock-supply")) {
        const std::string clock_supplies = options.text("clock-supply");
        measure::supply_current(wave, lane_supplies + " " + clock_supplies);
        clock_energy = measure::energy_per_bit_pj(wave.time, measure::supply_current(wave, clock_supplies), vdd,
                                                  start, stop, alignment.bits);
    }

    // EYE AT THE DATA INSTANTS
    std::vector<double> instants;
    for (const char* clock : {"ck0", "ck180"}) {
        const std::string name = options.text(clock, std::string("v(xlane.") + clock + ")");
        for (double rise : measure::crossings(wave.time, wave.column(name), threshold, measure::Slope::rising, start, stop))
            instants.push_back(rise + aperture);
    }
    std::sort(instants.begin(), instants.end());
    if (instants.size() < 16)
        throw std::runtime_error("fewer than sixteen data clock edges in the compared span");
    for (std::size_t index = 1; index < instants.size(); ++index)
        if (instants[index] - instants[index - 1] > 1.5 * ui || instants[index] - instants[index - 1] < 0.5 * ui)
            throw std::runtime_error("data clock edges are not one UI apart near " +
                                     std::to_string(instants[index] * 1e9) + " ns");
    const auto signal = difference(wave, options.text("pos", "v(xlane.pop)"), options.text("neg", "v(xlane.pon)"));
    std::vector<double> samples;
    for (double at : instants)
        samples.push_back(measure::value_at(wave.time, signal, at));
    const measure::EyeHeight eye = measure::eye_height(samples, period);
    const measure::TimingMargin margin = measure::timing_margin(
        measure::crossings(wave.time, signal, 0.0, measure::Slope::either, instants.front(), instants.back()), instants);

    std::fprintf(stderr, "lane_eval: %zu reads, rotation %d, wrap %d, offset %d, data errors %ld, edge errors %ld\n",
                 words.size(), alignment.rotation, alignment.wrap ? 1 : 0, alignment.offset, alignment.data_errors,
                 alignment.edge_errors);
    std::fprintf(stderr, "lane_eval: eye %.2f mV (worst one %.2f, worst zero %.2f), left %.2f ps, right %.2f ps\n",
                 eye.height * 1e3, eye.worst_one * 1e3, eye.worst_zero * 1e3, margin.left * 1e12, margin.right * 1e12);
    if (eye.height <= 0)
        std::fprintf(stderr, "lane_eval: the eye is closed at the data instants, so eye_mv is printed as 0\n");

    std::printf("errors = %ld\n", alignment.errors());
    std::printf("bits = %ld\n", alignment.bits);
    std::printf("energy_pj = %.4f\n", energy);
    if (options.has("clock-supply"))
        std::printf("quadclk_energy_pj = %.4f\n", clock_energy);
    std::printf("eye_mv = %.3f\n", std::max(0.0, eye.height) * 1e3);
    std::printf("margin_ps = %.3f\n", margin.margin * 1e12);

    // AGREEMENT WITH THE MODEL
    if (options.has("model-eye-mv") || options.has("model-margin-ps")) {
        std::printf("eye_error_pct = %.3f\n",
                    measure::error_pct(options.number("model-eye-mv"), eye.height * 1e3));
        std::printf("margin_error_pct = %.3f\n",
                    measure::error_pct(options.number("model-margin-ps"), margin.margin * 1e12));
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    const std::string mode = argc > 1 ? argv[1] : "";
    try {
        if (mode == "code")
            return choose(measure::parse_options(argc, argv, 2));
        if (mode == "lane")
            return evaluate(measure::parse_options(argc, argv, 2));
        std::fprintf(stderr,
                     "usage: lane_eval code --wave F [--base F] --launch S --t0 S --table F --aperture S [--clock-ref S] [--shift S]\n"
                     "       lane_eval lane --wave F --vdd V --from S --read-delay S --aperture S [--supply \"I ...\"] [--clock-supply \"I ...\"]\n"
                     "                      [--model-eye-mv X --model-margin-ps X]\n");
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "lane_eval: %s\n", error.what());
        return 1;
    }
}
