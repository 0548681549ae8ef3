#pragma once

#include <array>
#include <map>
#include <string>
#include <vector>

#include "measure/pulse.h"
#include "model/dcloop.h"
#include "model/loopfit.h"

namespace model {

// "name = value" lines of one file
struct Scalars {
    std::string path;
    std::map<std::string, double> values;

    double get(const std::string& name) const;
};

Scalars read_scalars(const std::string& path);

// Numeric rows with exactly `columns` fields, line numbers kept for messages
struct Rows {
    std::string path;
    std::vector<std::vector<double>> values;
    std::vector<int> lines;
};

Rows read_rows(const std::string& path, std::size_t columns);

enum Slicer { d0 = 0, d1 = 1, e0 = 2, e1 = 3 };

struct Tables {
    std::string folder;

    // FRONT END
    measure::Spectrum zt;  // from 0 Hz, zt_mid at 0 Hz and in magnitude below 100 MHz
    double zt_mid = 0.0;
    double noise_vrms = 0.0;
    double noise_pa = 0.0;
    double peaking_db = 0.0;

    // DC LOOP
    DcLoop dc_loop;
    LoopFit fast_fit_100ua, fast_fit_1ma;

    // POSTAMP SHIFT WITH DATA
    double data_shift_100ua = 0.0;  // V, midpoint with 100 uApp data less the DC output
    double data_shift_1ma = 0.0;

    // OFFSETS AND TRIM
    double offset_data = 0.0;
    double offset_mute = 0.0;
    std::array<double, 4> slicer_offset{};  // d0, d1, e0, e1
    std::array<double, 63> trim_shift{};    // code -31..31 at index code + 31

    // CLOCK PATH
    double aperture = 0.0;
    double clk_to_q = 0.0;
    std::array<double, 64> pi{};  // s, unwrapped
    double tin = 0.0;
    double period = 0.0;

    double trim(int code) const { return trim_shift.at(static_cast<std::size_t>(code + 31)); }
    double data_shift(double mean) const;  // V, linear in the average current, held outside 100 uA to 1 mA
};

// ngspice wrdata rows "frequency re im" under an optional header of those names
Response read_response(const std::string& path);

// dcseeds.txt: "seeds = N", then the four steps of each seed k from 1 to N
std::vector<SeedStep> read_seed_steps(const std::string& path);

// Every file of the folder; throws std::runtime_error naming the file and line
Tables read_tables(const std::string& folder);

// Frequency below which zt is replaced by zt_mid, because the DC loop is its own state
constexpr double dc_loop_edge_hz = 100e6;

}  // namespace model
