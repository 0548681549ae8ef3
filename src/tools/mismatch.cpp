#include "measure/mismatch.h"
#include "measure/options.h"

#include <cstdio>
#include <fstream>
#include <iostream>
#include <sstream>

int main(int argc, char** argv)
{
    try {
        const auto options = measure::parse_options(argc, argv, 1, {"netlist", "seed", "sigma", "cells", "out", "list"}, {});
        std::ifstream in(options.text("netlist"));
        if (!in)
            throw std::runtime_error("cannot read " + options.text("netlist"));
        std::stringstream text;
        text << in.rdbuf();
        const double seed = options.number("seed");
        if (seed < 0 || seed != static_cast<double>(static_cast<long long>(seed)))
            throw std::runtime_error("seed must be a whole number of 0 or more");
        std::vector<measure::MismatchDevice> devices;
        const auto out = measure::apply_mismatch(text.str(), static_cast<std::uint64_t>(seed), options.number("sigma"),
                                                 measure::parse_mismatch_cells(options.text("cells")), devices);
        std::ofstream file(options.text("out"));
        file << out;
        if (!file)
            throw std::runtime_error("cannot write " + options.text("out"));
        if (options.has("list")) {
            std::ofstream list(options.text("list"));
            list << "# subckt device nfin delvtrand_v\n";
            for (const auto& d : devices) {
                char line[200];
                std::snprintf(line, sizeof line, "%s %s %d %.6e\n", d.subckt.c_str(), d.device.c_str(), d.fins, d.delvtrand);
                list << line;
            }
            if (!list)
                throw std::runtime_error("cannot write " + options.text("list"));
        }
        std::printf("mismatch_devices = %zu\n", devices.size());
    } catch (const std::exception& error) {
        std::fprintf(stderr, "mismatch: %s\n", error.what());
        return 1;
    }
}
