#pragma once

#include <complex>
#include <string>
#include <vector>

#include "model/dcloop.h"

namespace model {

// Small-signal transfer i(sink) / i(in) against frequency
struct Response {
    std::string path;
    std::vector<double> frequency;  // Hz, rising
    std::vector<std::complex<double>> value;
};

struct LoopFit {
    FastLoop loop;
    double rms = 0.0;  // of the complex log error over the band
    int points = 0;    // in the band
};

constexpr double fit_low_hz = 1e6;
constexpr double fit_high_hz = 400e6;
constexpr int fewest_fit_points = 20;

// The ss corner fits to 0.016 and 0.028. A loop short of one pole leaves 0.14 on the same data.
constexpr double fit_rms_bound = 0.06;

std::complex<double> open_loop(const FastLoop& loop, double frequency);
std::complex<double> closed_loop(const FastLoop& loop, double frequency);

// K (1 + s tz) / (s (1 + s tp)(1 + s t1)(1 + s t2)) to H / (1 - H). A fit over the bound is
// returned all the same, so that a circuit of another shape (a planted fault) still runs; the
// model bench prints its rms as a row.
LoopFit fit_loop(const Response& response);

}  // namespace model
