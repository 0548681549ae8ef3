#pragma once

#include <complex>
#include <string>
#include <vector>

namespace measure {

// Frequency response on a uniform grid from 0 Hz
struct Spectrum {
    std::vector<double> frequency;
    std::vector<std::complex<double>> value;
};

struct Waveform {
    std::vector<double> time;
    std::vector<double> value;
};

// Trapezoid pulse as ngspice's PULSE source draws it, with equal edges.
struct TrapezoidPulse {
    double amplitude = 1.0;
    double delay = 0.0;    // start of the rising edge
    double edge = 5e-12;   // 0 to 100 %
    double width = 80e-12; // at half height

    double at(double t) const;
    std::complex<double> spectrum(double f) const;
};

struct PulseComparison {
    double peak = 0.0;             // largest abs of the reference
    double worst_difference = 0.0; // largest abs(test - reference)
    double worst_time = 0.0;
    double worst_share = 0.0;      // worst_difference / peak
    double lag = 0.0;              // shift of test against reference, diagnostic
};

// wrdata files: "f re im" for a spectrum, "t v" for a waveform.
Spectrum read_spectrum(const std::string& path);
Waveform read_waveform(const std::string& path);

// In-place FFT by FFTW, any length, sign -1 forward, +1 inverse, no scaling.
void fft(std::vector<std::complex<double>>& data, int sign);

// y(t) = integral of H(f) P(f) exp(j 2 pi f t) df over the grid, zero above its end.
Waveform pulse_response(const Spectrum& response, const TrapezoidPulse& pulse,
                        double max_step = 0.05e-12);

// Value of a sampled waveform at t, linear between samples.
double sample_at(const Waveform& wave, double t);

// Test against reference on the test's own time points within [begin, end].
PulseComparison compare_pulses(const Waveform& reference, const Waveform& test,
                               double begin, double end);

}  // namespace measure
