#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "measure/energy.h"
#include "measure/wave.h"

#include "check.h"

namespace {

using unit::check;
using unit::near;
using unit::throws_with;

bool fails_with(const std::string& path, const std::string& words)
{
    try {
        measure::read_wrdata(path);
    } catch (const std::runtime_error& error) {
        return std::string(error.what()).find(words) != std::string::npos &&
               std::string(error.what()).find(path) != std::string::npos;
    }
    return false;
}

}  // namespace

int main()
{
    // CONSTANT CURRENT
    // 10 mA from 0.7 V over 100 bits of 80 ps is 0.56 pJ a bit, whatever the sign.
    {
        const std::vector<double> time{0.0, 3e-9, 9e-9};
        const std::vector<double> drawn{-10e-3, -10e-3, -10e-3};
        check("energy_constant_0p56", near(measure::energy_per_bit_pj(time, drawn, 0.7, 0.5e-9, 8.5e-9, 100), 0.56, 1e-9));
        const std::vector<double> positive{10e-3, 10e-3, 10e-3};
        check("energy_sign_dropped", near(measure::energy_per_bit_pj(time, positive, 0.7, 0.5e-9, 8.5e-9, 100), 0.56, 1e-9));
        check("energy_scales_with_bits",
              near(measure::energy_per_bit_pj(time, drawn, 0.7, 0.5e-9, 8.5e-9, 50), 1.12, 1e-9));
    }

    // STEPPED CURRENT, WINDOW OFF THE SAMPLES
    // 0 until 1 ns, then a 1 ps ramp to 20 mA; 0.2 to 2.2 ns holds 1.2 ns at 20 mA and half of the ramp.
    {
        const std::vector<double> time{0.0, 1e-9, 1.001e-9, 3e-9};
        const std::vector<double> drawn{0.0, 0.0, -20e-3, -20e-3};
        const double charge = measure::integrate(time, drawn, 0.2e-9, 2.2e-9);
        check("integral_stepped", near(charge, -20e-3 * (1.199e-9 + 0.0005e-9), 1e-18));
        check("energy_stepped", near(measure::energy_per_bit_pj(time, drawn, 0.7, 0.2e-9, 2.2e-9, 25),
                                     0.7 * 20e-3 * 1.1995e-9 / 25 * 1e12, 1e-9));

        bool refused = false;
        try {
            measure::integrate(time, drawn, 2e-9, 4e-9);
        } catch (const std::invalid_argument&) {
            refused = true;
        }
        check("integral_window_outside_refused", refused);
    }

    // SUPPLY FROM A WRDATA FILE
    const std::string folder = "/tmp/test_energy." + std::to_string(getpid());
    std::system(("mkdir -p " + folder).c_str());
    {
        std::ofstream(folder + "/good.txt") << " time            v(pop)          i(vlane)\n"
                                               " 0.00000000e+00  4.0e-01 -8.00000000e-03\n"
                                               " 1.00000000e-09  4.1e-01 -8.00000000e-03\n"
                                               " 2.00000000e-09  4.0e-01 -8.00000000e-03\n";
        const auto wave = measure::read_wrdata(folder + "/good.txt");
        check("wrdata_read", wave.time.size() == 3 && wave.has("i(vlane)") && !wave.has("time"));
        check("wrdata_energy", near(measure::energy_per_bit_pj(wave.time, wave.column("i(vlane)"), 0.7, 0.0, 2e-9, 25),
                                    0.448, 1e-9));

        bool named = false;
        try {
            wave.column("i(vdd)");
        } catch (const std::runtime_error& error) {
            named = std::string(error.what()).find("no vector i(vdd)") != std::string::npos;
        }
        check("wrdata_missing_vector_named", named);

        check("wrdata_missing_file", fails_with(folder + "/absent.txt", "cannot open"));

        std::ofstream(folder + "/empty.txt") << "\n";
        check("wrdata_empty_file", fails_with(folder + "/empty.txt", "empty"));

        std::ofstream(folder + "/short.txt") << " time v(pop) i(vlane)\n 0 0.4 -8e-3\n 1e-9 0.4\n";
        check("wrdata_short_row", fails_with(folder + "/short.txt", "line 3: expected 3 numbers, found 2"));

        std::ofstream(folder + "/nan.txt") << " time v(pop)\n 0 0.4\n 1e-9 nan\n";
        check("wrdata_not_a_number", fails_with(folder + "/nan.txt", "line 3"));

        std::ofstream(folder + "/nameless.txt") << " 0 0.4\n 1e-9 0.4\n";
        check("wrdata_no_names", fails_with(folder + "/nameless.txt", "wr_vecnames"));

        std::ofstream(folder + "/scales.txt") << " time v(pop) time i(vlane)\n 0 0.4 0 1\n 1e-9 0.4 1e-9 1\n";
        check("wrdata_repeated_scale", fails_with(folder + "/scales.txt", "wr_singlescale"));

        std::ofstream(folder + "/backwards.txt") << " time v(pop)\n 1e-9 0.4\n 0 0.4\n";
        check("wrdata_time_backwards", fails_with(folder + "/backwards.txt", "backwards"));
    }

    // LANE AND CLOCK SUPPLIES
    // Vlane draws 8 mA and Vsampler 2 mA, 0.56 pJ a bit at 0.7 V over 20 bits of 80 ps. The clock
    // buffers' own supply draws four tails of 0.4 V over 600 Ohm, 8/3 mA, with a 1 mA ripple at
    // 6.25 GHz that cancels over the ten periods: 0.7 * 8/3 mA * 80 ps = 0.149333 pJ a bit.
    {
        std::ofstream file(folder + "/supplies.txt");
        file << " time i(vlane) i(vsampler) i(v.xclk.vsup) i(vopen)\n";
        const double pi = 3.141592653589793;
        for (int k = 0; k <= 1600; ++k) {
            const double t = k * 1e-12;
            file << t << " -8e-3 -2e-3 " << -8e-3 / 3 + 1e-3 * std::sin(2 * pi * 6.25e9 * t) << " 0\n";
        }
    }
    {
        const auto wave = measure::read_wrdata(folder + "/supplies.txt");
        const auto lane = measure::supply_current(wave, "i(vlane) i(vsampler)");
        check("supply_sum", lane.size() == wave.time.size() && near(lane.front(), -10e-3, 1e-15) &&
                                near(lane.back(), -10e-3, 1e-15));
        check("supply_lane_energy", near(measure::energy_per_bit_pj(wave.time, lane, 0.7, 0.0, 1.6e-9, 20), 0.56, 1e-9));
        const auto sampler = measure::supply_current(wave, "  i(vsampler) ");
        check("supply_one_name", near(measure::energy_per_bit_pj(wave.time, sampler, 0.7, 0.0, 1.6e-9, 20), 0.112, 1e-9));
        const auto clock = measure::supply_current(wave, "i(v.xclk.vsup)");
        check("supply_clock_energy",
              near(measure::energy_per_bit_pj(wave.time, clock, 0.7, 0.0, 1.6e-9, 20), 0.149333, 1e-6));

        check("supply_none_named", throws_with([&] { measure::supply_current(wave, " "); }, "no supply named"));
        check("supply_unknown_name",
              throws_with([&] { measure::supply_current(wave, "i(vlane) i(vsup)"); }, "no vector i(vsup)"));
        check("supply_named_twice",
              throws_with([&] { measure::supply_current(wave, "i(vlane) i(vsampler) i(vlane)"); }, "named twice"));
        check("supply_open_source", throws_with([&] {
            measure::energy_per_bit_pj(wave.time, measure::supply_current(wave, "i(vopen)"), 0.7, 0.0, 1.6e-9, 20);
        }, "no charge"));
    }
    std::system(("rm -rf " + folder).c_str());

    return unit::failures ? 1 : 0;
}
