#include <cstdio>
#include <cstdlib>
#include <stdexcept>
#include <string>
#include <vector>

#include "measure/options.h"
#include "measure/prbs.h"

namespace {

void usage()
{
    std::fprintf(stderr,
                 "usage: lane_stimulus prbs|pulse [--t0 S] [--bits N] [--ui S] [--ramp S] [--mean A] [--pp A]\n"
                 "                    [--stop S] [--name Ipd] [--nodes '0 pd'] [--list FILE]\n");
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        if (argc < 2) {
            usage();
            return 2;
        }
        const std::string mode = argv[1];
        if (mode != "prbs" && mode != "pulse")
            throw std::runtime_error("unknown mode '" + mode + "'");
        const measure::Options options = measure::parse_options(argc, argv, 2);

        const double t0 = options.number("t0", 1e-9);
        const double ui = options.number("ui", 80e-12);
        const double ramp = options.number("ramp", 20e-12);
        const double mean = options.number("mean", 100e-6);
        const double swing = options.number("pp", 100e-6);
        const long bits = static_cast<long>(options.number("bits", 300));
        const double stop = options.number("stop", t0 + bits * ui + ui);
        if (ui <= 0 || ramp <= 0 || ramp >= ui || t0 <= 0 || bits <= 0)
            throw std::runtime_error("need 0 < ramp < ui, t0 > 0 and bits > 0");

        // LEVELS A BIT
        std::vector<double> level;
        if (mode == "prbs") {
            for (int bit : measure::prbs7(static_cast<std::size_t>(bits)))
                level.push_back(bit ? mean + swing / 2 : mean - swing / 2);
        } else {
            // A lone bit of half the swing above the mean keeps the front end linear.
            level.push_back(mean + swing / 2);
            level.push_back(mean);
        }

        // BIT LIST
        // Rows "start_s bit" for a level measurement, only where each bit is a one or a zero
        if (options.has("list")) {
            if (mode != "prbs")
                throw std::runtime_error("--list needs prbs");
            std::FILE* list = std::fopen(options.text("list").c_str(), "w");
            if (!list)
                throw std::runtime_error(options.text("list") + ": cannot write");
            std::fprintf(list, "# start_s bit\n");
            for (std::size_t k = 0; k < level.size(); ++k)
                std::fprintf(list, "%.6e %d\n", t0 + double(k) * ui, level[k] > mean ? 1 : 0);
            if (std::fclose(list) != 0)
                throw std::runtime_error(options.text("list") + ": write failed");
        }

        // Each change ramps from the start of its bit, and the current holds the mean before t0.
        std::printf("%s %s PWL(0 %.6g", options.text("name", "Ipd").c_str(), options.text("nodes", "0 pd").c_str(),
                    mean);
        double previous = mean;
        double t = t0;
        int column = 0;
        for (double value : level) {
            if (value != previous) {
                std::printf("%s%.6e %.6g %.6e %.6g", column++ % 4 == 0 ? "\n+ " : " ", t, previous, t + ramp, value);
                previous = value;
            }
            t += ui;
        }
        if (stop > t - ui + ramp)
            std::printf("\n+ %.6e %.6g", stop, previous);
        std::printf(")\n");
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "lane_stimulus: %s\n", error.what());
        return 1;
    }
}
