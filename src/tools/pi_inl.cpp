#include "measure/inl.h"

#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <iostream>
#include <string>

namespace {

int usage() {
    std::cerr << "usage: pi_inl TABLE [--period PS] [--codes N] [--unwrapped FILE]\n"
                 "  TABLE holds rows of code and edge time in ps, raw or unwrapped.\n"
                 "  --unwrapped writes the unwrapped table. With a partial table only that is done.\n";
    return 2;
}

}  // namespace

int main(int argc, char **argv) {
    std::string table_path, unwrapped_path;
    double period = 160.0;
    int codes = 64;
    for (int n = 1; n < argc; ++n) {
        const std::string arg = argv[n];
        if (arg == "--period" && n + 1 < argc)
            period = std::atof(argv[++n]);
        else if (arg == "--codes" && n + 1 < argc)
            codes = std::atoi(argv[++n]);
        else if (arg == "--unwrapped" && n + 1 < argc)
            unwrapped_path = argv[++n];
        else if (!arg.empty() && arg[0] != '-' && table_path.empty())
            table_path = arg;
        else
            return usage();
    }
    if (table_path.empty() || !(period > 0) || codes < 2)
        return usage();

    try {
        const girta::EdgeTable table = girta::read_table(table_path, codes);
        const auto times = girta::unwrap(table, period, codes);

        if (!unwrapped_path.empty()) {
            std::ofstream out(unwrapped_path);
            if (!out)
                throw girta::TableError("cannot write " + unwrapped_path);
            for (std::size_t n = 0; n < times.size(); ++n) {
                char row[64];
                std::snprintf(row, sizeof row, "%d %.3f\n", table.codes[n], times[n]);
                out << row;
            }
        }

        if (static_cast<int>(table.codes.size()) != codes && !unwrapped_path.empty()) {
            std::cerr << "pi_inl: partial table, INL and DNL not computed\n";
            return 0;
        }
        girta::require_full_turn(table, codes);

        const girta::Linearity result = girta::linearity(times, period);
        std::printf("inl_deg = %.3f\n", result.inl_deg);
        std::printf("dnl_lsb = %.3f\n", result.dnl_lsb);
        std::printf("worst INL at code %d, worst step from code %d\n", result.inl_code, result.dnl_code);
    } catch (const girta::TableError &error) {
        std::cerr << "pi_inl: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
