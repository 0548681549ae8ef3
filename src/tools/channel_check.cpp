#include "measure/pulse.h"

#include <cstdio>
#include <cstdlib>
#include <exception>
#include <map>
#include <stdexcept>
#include <string>

namespace {

void usage()
{
    std::fprintf(stderr,
                 "usage: channel_check --s21 FILE --tran FILE --stop SECONDS [--fstop HZ]\n"
                 "       [--amplitude V] [--delay S] [--edge S] [--width S] [--limit SHARE]\n"
                 "       [--name CHECK]\n");
}

double number(const std::map<std::string, std::string>& options, const std::string& key,
              double fallback)
{
    auto found = options.find(key);
    if (found == options.end())
        return fallback;
    char* end = nullptr;
    double value = std::strtod(found->second.c_str(), &end);
    if (end == found->second.c_str() || *end != '\0')
        throw std::runtime_error("--" + key + " is not a number: " + found->second);
    return value;
}

std::string format(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g", value);
    return text;
}

}  // namespace

int main(int argc, char** argv)
{
    std::map<std::string, std::string> options;
    for (int i = 1; i < argc; i += 2) {
        std::string key = argv[i];
        if (key.rfind("--", 0) != 0 || i + 1 >= argc) {
            usage();
            return 2;
        }
        options[key.substr(2)] = argv[i + 1];
    }
    std::string name = options.count("name") ? options["name"] : "channel_pulse_vs_ifft";
    if (!options.count("s21") || !options.count("tran") || !options.count("stop")) {
        usage();
        std::printf("FAIL %s (missing --s21, --tran or --stop)\n", name.c_str());
        return 1;
    }

    try {
        measure::TrapezoidPulse pulse;
        pulse.amplitude = number(options, "amplitude", 1.0);
        pulse.delay = number(options, "delay", 20e-12);
        pulse.edge = number(options, "edge", 5e-12);
        pulse.width = number(options, "width", 80e-12);
        double limit = number(options, "limit", 0.02);
        double stop = number(options, "stop", 0.0);
        double fstop = number(options, "fstop", 0.0);

        measure::Spectrum s21 = measure::read_spectrum(options["s21"]);
        measure::Waveform tran = measure::read_waveform(options["tran"]);

        // An aborted transient can still exit 0, so its last point must reach the stop time.
        if (tran.time.back() < stop * (1.0 - 1e-6))
            throw std::runtime_error("transient ends at " + format(tran.time.back()) +
                                     " s, before " + format(stop) + " s");

        if (s21.frequency.back() < fstop * (1.0 - 1e-6))
            throw std::runtime_error("S21 ends at " + format(s21.frequency.back()) +
                                     " Hz, before " + format(fstop) + " Hz");

        measure::Waveform ifft = measure::pulse_response(s21, pulse);
        if (tran.time.back() > ifft.time.back())
            throw std::runtime_error("transient is longer than the period of the S21 grid");

        measure::PulseComparison result =
            measure::compare_pulses(ifft, tran, tran.time.front(), tran.time.back());

        std::printf("peak = %.6g\n", result.peak);
        std::printf("worst_diff_pct = %.4g\n", 100.0 * result.worst_share);
        std::printf("worst_time_ps = %.4g\n", result.worst_time * 1e12);
        std::printf("lag_ps = %.4g\n", result.lag * 1e12);
        std::printf("limit_pct = %.4g\n", 100.0 * limit);

        bool pass = result.worst_share <= limit;
        std::printf("%s %s\n", pass ? "PASS" : "FAIL", name.c_str());
        return pass ? 0 : 1;
    } catch (const std::exception& error) {
        std::printf("FAIL %s (%s)\n", name.c_str(), error.what());
        return 1;
    }
}
