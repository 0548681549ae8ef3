#include "model/synthetic.h"

#include <cmath>
#include <complex>
#include <cstdio>
#include <filesystem>
#include <stdexcept>

#include "model/dcloop.h"
#include "model/loopfit.h"

namespace model {

namespace {

const double pi = 3.14159265358979323846;

// SYNTHETIC FRONT END
constexpr double zt_mid = 1400.0;      // ohm
constexpr double pole_hz = 9e9;        // two equal poles
constexpr double delay_s = 30e-12;     // trace
constexpr double df = 20e6;
constexpr int bins = 5000;             // to 100 GHz

std::FILE* create(const std::string& folder, const std::string& name)
{
    const std::string path = folder + "/" + name;
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw std::runtime_error(path + ": cannot write");
    std::fprintf(file, "# synthetic table, written by girta_model synthetic\n");
    return file;
}

// H = L / (1 + L) as ngspice's wrdata writes it, 40 points a decade from 100 kHz to 10 GHz
void write_loop(const std::string& folder, const std::string& name, const FastLoop& loop)
{
    std::FILE* file = create(folder, name);
    std::fprintf(file, " frequency re im\n");
    for (int k = 0; k <= 200; ++k) {
        const double f = 1e5 * std::pow(10.0, k / 40.0);
        const std::complex<double> value = closed_loop(loop, f);
        std::fprintf(file, " %.10e %.10e %.10e\n", f, value.real(), value.imag());
    }
    std::fclose(file);
}

}  // namespace

void write_synthetic_tables(const std::string& folder)
{
    std::filesystem::create_directories(folder);

    std::FILE* zt = create(folder, "zt.txt");
    for (int k = 1; k <= bins; ++k) {
        const double f = k * df;
        const std::complex<double> pole(1.0, f / pole_hz);
        const std::complex<double> value = zt_mid / (pole * pole) * std::polar(1.0, -2.0 * pi * f * delay_s);
        std::fprintf(zt, "%.6e %.9e %.9e\n", f, value.real(), value.imag());
    }
    std::fclose(zt);

    std::FILE* frontend = create(folder, "frontend.txt");
    std::fprintf(frontend, "zt_mid_ohm = %.6g\nnoise_vrms = 2e-3\nnoise_pa = 20e-12\npeaking_db = 0\n", zt_mid);
    std::fclose(frontend);

    // The fast loop is near the ss corner's, and the settles are the model's own for a 100 uA
    // slew limit and a 5 ns dead time.
    LoopTable loop_table;
    loop_table.fast = {20e-9, 10e-9};
    loop_table.mid = {150e-9, 75e-9};
    loop_table.normal = {500e-9, 250e-9};
    loop_table.fast_loop_100ua = {1.4e8, 11e-9, 4e-9, 0.5e-9, 0.6e-9};
    loop_table.fast_loop_1ma = {3.1e8, 10.5e-9, 3.8e-9, 0.4e-9, 0.8e-9};
    write_loop(folder, "loop_fast_100ua.txt", loop_table.fast_loop_100ua);
    write_loop(folder, "loop_fast_1ma.txt", loop_table.fast_loop_1ma);
    const DcLoop loop(loop_table, LoopLimit{100e-6, 5e-9});
    std::FILE* dcloop = create(folder, "dcloop.txt");
    std::fprintf(dcloop, "tau_fast_s = %g\ntau_mid_s = %g\ntau_normal_s = %g\n", loop_table.fast.at_100ua, loop_table.mid.at_100ua,
                 loop_table.normal.at_100ua);
    std::fprintf(dcloop, "tau_fast_1ma_s = %g\ntau_mid_1ma_s = %g\ntau_normal_1ma_s = %g\n", loop_table.fast.at_1ma,
                 loop_table.mid.at_1ma, loop_table.normal.at_1ma);
    std::fprintf(dcloop, "preset_sink_a = 0\nsettle_100ua_ns = %.6f\nsettle_500ua_ns = %.6f\n", loop.settle(100e-6) * 1e9,
                 loop.settle(500e-6) * 1e9);
    std::fprintf(dcloop, "data_shift_100ua_mv = -0.6\ndata_shift_1ma_mv = -0.7\n");
    std::fclose(dcloop);

    std::FILE* seeds = create(folder, "dcseeds.txt");
    std::fprintf(seeds, "seeds = 2\n"
                        "seed_1_fast_100ua_a = 8e-6\nseed_1_mid_100ua_a = 2e-6\nseed_1_fast_1ma_a = 10e-6\nseed_1_mid_1ma_a = 3e-6\n"
                        "seed_2_fast_100ua_a = -8e-6\nseed_2_mid_100ua_a = -2e-6\nseed_2_fast_1ma_a = -10e-6\n"
                        "seed_2_mid_1ma_a = -3e-6\n");
    std::fclose(seeds);

    std::FILE* offsets = create(folder, "offsets.txt");
    std::fprintf(offsets, "offset_data_v = 0\noffset_mute_v = 0\n"
                          "slicer_d0_v = 0\nslicer_d1_v = 0\nslicer_e0_v = 0\nslicer_e1_v = 0\n");
    std::fclose(offsets);

    std::FILE* trim = create(folder, "trim.txt");
    for (int code = -31; code <= 31; ++code)
        std::fprintf(trim, "%d %.6e\n", code, 1.5e-3 * code);
    std::fclose(trim);

    std::FILE* slicer = create(folder, "slicer.txt");
    std::fprintf(slicer, "aperture_s = 5e-12\nclk_to_q_s = 25e-12\n");
    std::fclose(slicer);

    std::FILE* table = create(folder, "pi.txt");
    for (int code = 0; code < 64; ++code)
        std::fprintf(table, "%d %.3f\n", code, 100.0 + 2.5 * code);
    std::fclose(table);

    std::FILE* clock = create(folder, "clock.txt");
    std::fprintf(clock, "tin_s = 62.5e-12\nperiod_s = 160e-12\n");
    std::fclose(clock);
}

}  // namespace model
