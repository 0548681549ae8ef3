#include "measure/pulse.h"

#include "check.h"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <stdexcept>
#include <string>

namespace {

const double pi = 3.14159265358979323846;
using unit::check;
using unit::throws_with;


std::string scratch_file(const std::string& name, const std::string& text)
{
    auto path = std::filesystem::temp_directory_path() / ("girta_test_pulse_" + name);
    std::ofstream(path) << text;
    return path.string();
}

measure::Spectrum grid(double step, double stop, const std::function<std::complex<double>(double)>& h)
{
    measure::Spectrum s;
    for (int k = 0; k * step <= stop * (1 + 1e-12); ++k) {
        s.frequency.push_back(k * step);
        s.value.push_back(h(k * step));
    }
    return s;
}

measure::Waveform sampled(const std::function<double(double)>& y, double stop, double step)
{
    measure::Waveform w;
    for (int i = 0; i * step <= stop; ++i) {
        w.time.push_back(i * step);
        w.value.push_back(y(i * step));
    }
    return w;
}

// ramp t u(t) through 1 / (1 + s tau)
double ramp_low_pass(double t, double tau)
{
    return t <= 0.0 ? 0.0 : t - tau * (1.0 - std::exp(-t / tau));
}

}  // namespace

int main()
{
    measure::TrapezoidPulse pulse;
    pulse.amplitude = 1.0;
    pulse.delay = 20e-12;
    pulse.edge = 5e-12;
    pulse.width = 80e-12;

    // FFT
    {
        std::vector<std::complex<double>> data(16, 0.0);
        for (int n = 0; n < 16; ++n)
            data[n] = std::polar(1.0, 2.0 * pi * 3.0 * n / 16.0);
        measure::fft(data, -1);
        check("fft_tone_in_positive_bin", std::abs(data[3] - 16.0) < 1e-9 && std::abs(data[13]) < 1e-9);
        measure::fft(data, +1);
        check("fft_round_trip", std::abs(data[5] / 16.0 - std::polar(1.0, 2.0 * pi * 15.0 / 16.0)) < 1e-12);
    }

    // PULSE
    check("pulse_area_at_dc", std::abs(pulse.spectrum(0.0) - 80e-12) < 1e-18);
    check("pulse_half_height_width",
          std::fabs(pulse.at(22.5e-12) - 0.5) < 1e-12 && std::fabs(pulse.at(102.5e-12) - 0.5) < 1e-12 &&
              pulse.at(60e-12) == 1.0 && pulse.at(106e-12) == 0.0);

    // PURE DELAY
    {
        const double delay = 30e-12;
        // Corners of the pulse ring by about 0.5 % with the spectrum cut at 2 THz.
        auto s21 = grid(50e6, 2e12, [&](double f) { return std::polar(1.0, -2.0 * pi * f * delay); });
        auto y = measure::pulse_response(s21, pulse);
        auto expected = sampled([&](double t) { return pulse.at(t - delay); }, 2e-9, 0.1e-12);
        auto result = measure::compare_pulses(y, expected, 0.0, 2e-9);
        check("delay_matches_shifted_pulse", result.worst_share < 0.01 && std::fabs(result.peak - 1.0) < 0.01);

        auto undelayed = sampled([&](double t) { return pulse.at(t); }, 2e-9, 0.1e-12);
        auto lagged = measure::compare_pulses(undelayed, sampled([&](double t) { return measure::sample_at(y, t); }, 2e-9, 0.1e-12), 0.0, 2e-9);
        check("delay_lag_sign", std::fabs(lagged.lag - delay) < 0.1e-12 && lagged.worst_share > 0.5);
    }

    // FLAT HALF
    {
        auto s21 = grid(50e6, 2e12, [](double) { return std::complex<double>(0.5, 0.0); });
        auto y = measure::pulse_response(s21, pulse);
        check("flat_half_gain", std::fabs(measure::sample_at(y, 60e-12) - 0.5) < 0.005);
    }

    // FIRST-ORDER LOW PASS, 10 GHz
    {
        const double tau = 1.0 / (2.0 * pi * 10e9);
        auto s21 = grid(50e6, 2e12, [&](double f) { return 1.0 / std::complex<double>(1.0, 2.0 * pi * f * tau); });
        auto y = measure::pulse_response(s21, pulse);
        double flat = pulse.width - pulse.edge;
        auto analytic = [&](double t) {
            double x = t - pulse.delay;
            return (ramp_low_pass(x, tau) - ramp_low_pass(x - pulse.edge, tau) -
                    ramp_low_pass(x - pulse.edge - flat, tau) +
                    ramp_low_pass(x - 2.0 * pulse.edge - flat, tau)) / pulse.edge;
        };
        auto expected = sampled(analytic, 2e-9, 0.1e-12);
        auto result = measure::compare_pulses(y, expected, 0.0, 2e-9);
        check("low_pass_step_response", result.worst_share < 0.005);

        const double wrong = 2.0 * tau;
        auto doubled = sampled([&](double t) {
            double x = t - pulse.delay;
            return (ramp_low_pass(x, wrong) - ramp_low_pass(x - pulse.edge, wrong) -
                    ramp_low_pass(x - pulse.edge - flat, wrong) +
                    ramp_low_pass(x - 2.0 * pulse.edge - flat, wrong)) / pulse.edge;
        }, 2e-9, 0.1e-12);
        check("low_pass_detects_double_tau", measure::compare_pulses(y, doubled, 0.0, 2e-9).worst_share > 0.05);

        auto anticausal = grid(50e6, 2e12, [&](double f) { return 1.0 / std::complex<double>(1.0, -2.0 * pi * f * tau); });
        auto flipped = measure::pulse_response(anticausal, pulse);
        auto flipped_samples = sampled([&](double t) { return measure::sample_at(flipped, t); }, 2e-9, 0.1e-12);
        check("low_pass_detects_swapped_sign", measure::compare_pulses(y, flipped_samples, 0.0, 2e-9).worst_share > 0.05);
    }

    // WORST DIFFERENCE, BOTH ORDERS
    {
        auto reference = sampled([&](double t) { return pulse.at(t); }, 400e-12, 1e-12);
        for (int order = 0; order < 2; ++order) {
            double small_at = order == 0 ? 50e-12 : 150e-12;
            double large_at = order == 0 ? 150e-12 : 50e-12;
            auto test = reference;
            for (std::size_t i = 0; i < test.time.size(); ++i) {
                if (std::fabs(test.time[i] - small_at) < 0.5e-12)
                    test.value[i] += 0.03;
                if (std::fabs(test.time[i] - large_at) < 0.5e-12)
                    test.value[i] -= 0.05;
            }
            auto result = measure::compare_pulses(reference, test, 0.0, 400e-12);
            check(order == 0 ? "worst_later_larger" : "worst_earlier_larger",
                  std::fabs(result.worst_share - 0.05) < 1e-9 && std::fabs(result.worst_time - large_at) < 0.5e-12);
        }
    }

    // INPUTS
    check("missing_file_fails",
          throws_with([] { measure::read_spectrum("/nonexistent/girta_s21.dat"); }, "cannot open"));
    {
        auto path = scratch_file("two_columns.dat", " 0 0.99\n 5e7 0.98\n");
        check("spectrum_wrong_columns_fails", throws_with([&] { measure::read_spectrum(path); }, "line 1"));
        std::filesystem::remove(path);
    }
    {
        auto path = scratch_file("text.dat", " 0 1.0\n 1e-12 nan\n");
        check("waveform_nan_fails", throws_with([&] { measure::read_waveform(path); }, "line 2"));
        std::filesystem::remove(path);
    }
    {
        auto path = scratch_file("garbage.dat", "Error: no such vector\n");
        check("waveform_text_fails", throws_with([&] { measure::read_waveform(path); }, "not a number"));
        std::filesystem::remove(path);
    }
    {
        auto path = scratch_file("backwards.dat", " 0 0\n 2e-12 1\n 1e-12 1\n");
        check("waveform_backwards_fails", throws_with([&] { measure::read_waveform(path); }, "backwards"));
        std::filesystem::remove(path);
    }
    {
        auto path = scratch_file("empty.dat", "");
        check("empty_file_fails", throws_with([&] { measure::read_spectrum(path); }, "fewer than two"));
        std::filesystem::remove(path);
    }
    {
        measure::Spectrum uneven;
        uneven.frequency = {0.0, 1e9, 2.5e9};
        uneven.value = {1.0, 1.0, 1.0};
        check("uneven_grid_fails", throws_with([&] { measure::pulse_response(uneven, pulse); }, "not uniform"));
        measure::Spectrum late;
        late.frequency = {1e9, 2e9, 3e9};
        late.value = {1.0, 1.0, 1.0};
        check("grid_without_dc_fails", throws_with([&] { measure::pulse_response(late, pulse); }, "0 Hz"));
    }

    return unit::failures ? 1 : 0;
}
