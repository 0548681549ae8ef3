#include "measure/pulse.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include <fftw3.h>

namespace measure {

namespace {

const double pi = 3.14159265358979323846;

std::string format(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g", value);
    return text;
}

double sinc(double x)
{
    if (std::fabs(x) < 1e-12)
        return 1.0;
    return std::sin(pi * x) / (pi * x);
}

std::vector<std::vector<double>> read_columns(const std::string& path, std::size_t columns,
                                              const std::string& what)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot open " + path);

    std::vector<std::vector<double>> rows;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        std::istringstream fields(line);
        std::vector<double> row;
        std::string field;
        while (fields >> field) {
            char* end = nullptr;
            double value = std::strtod(field.c_str(), &end);
            if (end == field.c_str() || *end != '\0' || !std::isfinite(value))
                throw std::runtime_error(path + " line " + std::to_string(number) +
                                         ": not a number: " + field);
            row.push_back(value);
        }
        if (row.size() != columns)
            throw std::runtime_error(path + " line " + std::to_string(number) + ": expected " +
                                     std::to_string(columns) + " columns of " + what +
                                     ", found " + std::to_string(row.size()));
        rows.push_back(row);
    }
    if (rows.size() < 2)
        throw std::runtime_error(path + ": fewer than two rows of " + what);
    return rows;
}

}  // namespace

double TrapezoidPulse::at(double t) const
{
    double flat = width - edge;
    double x = t - delay;
    if (x <= 0.0 || x >= 2.0 * edge + flat)
        return 0.0;
    if (x < edge)
        return amplitude * x / edge;
    if (x <= edge + flat)
        return amplitude;
    return amplitude * (2.0 * edge + flat - x) / edge;
}

std::complex<double> TrapezoidPulse::spectrum(double f) const
{
    // Rectangle of the half-height width convolved with a unit-area box of one edge.
    double centre = delay + 0.5 * (width + edge);
    return amplitude * width * sinc(f * width) * sinc(f * edge) *
           std::polar(1.0, -2.0 * pi * f * centre);
}

Spectrum read_spectrum(const std::string& path)
{
    Spectrum result;
    for (const auto& row : read_columns(path, 3, "frequency, real and imaginary part")) {
        result.frequency.push_back(row[0]);
        result.value.emplace_back(row[1], row[2]);
    }
    return result;
}

Waveform read_waveform(const std::string& path)
{
    Waveform result;
    for (const auto& row : read_columns(path, 2, "time and value")) {
        if (!result.time.empty() && row[0] < result.time.back())
            throw std::runtime_error(path + ": time goes backwards at " + format(row[0]));
        result.time.push_back(row[0]);
        result.value.push_back(row[1]);
    }
    return result;
}

void fft(std::vector<std::complex<double>>& data, int sign)
{
    if (data.empty())
        throw std::invalid_argument("fft of no data");
    if (sign != -1 && sign != +1)
        throw std::invalid_argument("fft sign must be -1 or +1");

    // std::complex<double> and fftw_complex share one layout.
    auto* buffer = reinterpret_cast<fftw_complex*>(data.data());
    fftw_plan plan = fftw_plan_dft_1d(static_cast<int>(data.size()), buffer, buffer,
                                      sign < 0 ? FFTW_FORWARD : FFTW_BACKWARD, FFTW_ESTIMATE);
    if (!plan)
        throw std::runtime_error("fftw could not plan a transform of " + std::to_string(data.size()));
    fftw_execute(plan);
    fftw_destroy_plan(plan);
}

Waveform pulse_response(const Spectrum& response, const TrapezoidPulse& pulse, double max_step)
{
    const auto& f = response.frequency;
    std::size_t count = f.size();
    if (count < 2 || response.value.size() != count)
        throw std::invalid_argument("spectrum needs two or more points");
    if (pulse.edge <= 0.0 || pulse.width <= pulse.edge)
        throw std::invalid_argument("pulse needs 0 < edge < width");

    // grid check
    double step = f[1] - f[0];
    if (f[0] != 0.0)
        throw std::runtime_error("S21 grid must start at 0 Hz");
    if (step <= 0.0)
        throw std::runtime_error("S21 grid step must be positive");
    for (std::size_t k = 1; k < count; ++k)
        if (std::fabs(f[k] - k * step) > 1e-6 * step)
            throw std::runtime_error("S21 grid is not uniform at " + format(f[k]) + " Hz");

    // length: whole spectrum and its mirror, and a time step no longer than max_step
    std::size_t n = 1;
    while (n < 2 * count || 1.0 / (double(n) * step) > max_step)
        n <<= 1;

    std::vector<std::complex<double>> data(n, 0.0);
    for (std::size_t k = 0; k < count; ++k) {
        std::complex<double> value = response.value[k] * pulse.spectrum(f[k]);
        data[k] = value;
        if (k > 0)
            data[n - k] = std::conj(value);
    }
    data[0] = data[0].real();
    fft(data, +1);

    Waveform result;
    result.time.resize(n);
    result.value.resize(n);
    for (std::size_t i = 0; i < n; ++i) {
        result.time[i] = double(i) / (double(n) * step);
        result.value[i] = data[i].real() * step;
    }
    return result;
}

double sample_at(const Waveform& wave, double t)
{
    const auto& time = wave.time;
    if (time.empty() || t < time.front() || t > time.back())
        throw std::out_of_range("time " + format(t) + " s outside the waveform");
    auto upper = std::upper_bound(time.begin(), time.end(), t);
    if (upper == time.end())
        return wave.value.back();
    std::size_t i = std::size_t(upper - time.begin());
    double span = time[i] - time[i - 1];
    if (span <= 0.0)
        return wave.value[i];
    double weight = (t - time[i - 1]) / span;
    return wave.value[i - 1] + weight * (wave.value[i] - wave.value[i - 1]);
}

PulseComparison compare_pulses(const Waveform& reference, const Waveform& test, double begin,
                               double end)
{
    if (reference.time.empty() || begin < reference.time.front() || end > reference.time.back())
        throw std::runtime_error("reference does not cover the compared window");

    PulseComparison result;
    for (std::size_t i = 0; i < reference.time.size(); ++i)
        if (reference.time[i] >= begin && reference.time[i] <= end)
            result.peak = std::max(result.peak, std::fabs(reference.value[i]));
    if (result.peak <= 0.0)
        throw std::runtime_error("reference is zero over the compared window");

    // worst difference on the test's own points
    std::size_t used = 0;
    double moment_test = 0.0, area_test = 0.0, moment_ref = 0.0, area_ref = 0.0;
    double last_t = 0.0, last_test = 0.0, last_ref = 0.0;
    for (std::size_t i = 0; i < test.time.size(); ++i) {
        double t = test.time[i];
        if (t < begin || t > end)
            continue;
        double expected = sample_at(reference, t);
        double difference = test.value[i] - expected;
        if (used == 0 || std::fabs(difference) > result.worst_difference) {
            result.worst_difference = std::fabs(difference);
            result.worst_time = t;
        }

        // centroids by trapezoids, for the lag
        if (used > 0) {
            double dt = t - last_t;
            area_test += 0.5 * dt * (test.value[i] + last_test);
            moment_test += 0.5 * dt * (t * test.value[i] + last_t * last_test);
            area_ref += 0.5 * dt * (expected + last_ref);
            moment_ref += 0.5 * dt * (t * expected + last_t * last_ref);
        }
        last_t = t;
        last_test = test.value[i];
        last_ref = expected;
        ++used;
    }
    if (used < 2)
        throw std::runtime_error("fewer than two test points in the compared window");

    result.worst_share = result.worst_difference / result.peak;
    if (area_test != 0.0 && area_ref != 0.0)
        result.lag = moment_test / area_test - moment_ref / area_ref;
    return result;
}

}  // namespace measure
