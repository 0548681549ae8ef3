#include "model/loopfit.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <functional>
#include <stdexcept>

namespace model {

namespace {

const double pi = 3.14159265358979323846;

// A pole above 8 GHz cannot be told from none in the band, and a shorter one would only
// shorten the loop's substep, so tp, t1 and t2 are fitted above this floor.
constexpr double shortest_pole = 20e-12;  // s

constexpr int search_iterations = 400;
constexpr int polish_iterations = 300;

using Point = std::array<double, 5>;  // ln K, ln tz, ln(tp - floor), ln(t1 - floor), ln(t2 - floor)

FastLoop loop_at(const Point& point)
{
    return FastLoop{std::exp(point[0]), std::exp(point[1]), shortest_pole + std::exp(point[2]),
                    shortest_pole + std::exp(point[3]), shortest_pole + std::exp(point[4])};
}

// NELDER-MEAD
// Fixed iteration count and no randomness, so a table set always gives the same loop.
double nelder_mead(const std::function<double(const Point&)>& cost, Point& best, double step, int iterations)
{
    constexpr std::size_t size = 5;
    std::array<Point, size + 1> simplex;
    std::array<double, size + 1> value;
    for (std::size_t k = 0; k <= size; ++k) {
        simplex[k] = best;
        if (k > 0)
            simplex[k][k - 1] += step;
        value[k] = cost(simplex[k]);
    }

    auto along = [](const Point& from, const Point& to, double factor) {
        Point point;
        for (std::size_t i = 0; i < size; ++i)
            point[i] = from[i] + factor * (to[i] - from[i]);
        return point;
    };

    for (int iteration = 0; iteration < iterations; ++iteration) {
        std::array<std::size_t, size + 1> order;
        for (std::size_t k = 0; k <= size; ++k)
            order[k] = k;
        std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return value[a] < value[b]; });
        const std::size_t low = order[0], second = order[size - 1], high = order[size];

        Point centre{};
        for (std::size_t k = 0; k <= size; ++k)
            if (k != high)
                for (std::size_t i = 0; i < size; ++i)
                    centre[i] += simplex[k][i] / double(size);

        const Point reflected = along(centre, simplex[high], -1.0);
        const double reflected_value = cost(reflected);
        if (reflected_value < value[low]) {
            const Point expanded = along(centre, simplex[high], -2.0);
            const double expanded_value = cost(expanded);
            if (expanded_value < reflected_value) {
                simplex[high] = expanded;
                value[high] = expanded_value;
            } else {
                simplex[high] = reflected;
                value[high] = reflected_value;
            }
        } else if (reflected_value < value[second]) {
            simplex[high] = reflected;
            value[high] = reflected_value;
        } else {
            const Point contracted = along(centre, simplex[high], 0.5);
            const double contracted_value = cost(contracted);
            if (contracted_value < value[high]) {
                simplex[high] = contracted;
                value[high] = contracted_value;
            } else {
                for (std::size_t k = 0; k <= size; ++k)
                    if (k != low) {
                        simplex[k] = along(simplex[low], simplex[k], 0.5);
                        value[k] = cost(simplex[k]);
                    }
            }
        }
    }

    const auto lowest = std::min_element(value.begin(), value.end()) - value.begin();
    best = simplex[static_cast<std::size_t>(lowest)];
    return value[static_cast<std::size_t>(lowest)];
}

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.4g", value);
    return text;
}

}  // namespace

std::complex<double> open_loop(const FastLoop& loop, double frequency)
{
    const std::complex<double> s(0.0, 2.0 * pi * frequency);
    return loop.gain * (1.0 + s * loop.zero) / (s * (1.0 + s * loop.lag) * (1.0 + s * loop.first) * (1.0 + s * loop.second));
}

std::complex<double> closed_loop(const FastLoop& loop, double frequency)
{
    const std::complex<double> gain = open_loop(loop, frequency);
    return gain / (1.0 + gain);
}

LoopFit fit_loop(const Response& response)
{
    // OPEN LOOP IN THE BAND
    std::vector<double> frequency;
    std::vector<std::complex<double>> measured;
    for (std::size_t k = 0; k < response.frequency.size(); ++k) {
        const double f = response.frequency[k];
        if (f < fit_low_hz * (1.0 - 1e-6) || f > fit_high_hz * (1.0 + 1e-6))
            continue;
        const std::complex<double> value = response.value[k] / (1.0 - response.value[k]);
        if (!std::isfinite(value.real()) || !std::isfinite(value.imag()) || std::abs(value) == 0.0)
            throw std::runtime_error("H at " + number(f) + " Hz gives no open loop H / (1 - H)");
        frequency.push_back(f);
        measured.push_back(value);
    }
    if (static_cast<int>(frequency.size()) < fewest_fit_points)
        throw std::runtime_error(std::to_string(frequency.size()) + " points from 1 to 400 MHz, the loop fit needs " +
                                 std::to_string(fewest_fit_points));

    // ln L term by term, each factor 1 + s t as half ln(1 + (w t)^2) and atan(w t)
    std::vector<double> omega, magnitude, phase;
    for (std::size_t k = 0; k < frequency.size(); ++k) {
        omega.push_back(2.0 * pi * frequency[k]);
        magnitude.push_back(std::log(std::abs(measured[k])) + std::log(omega.back()));
        phase.push_back(std::arg(measured[k]) + pi / 2);
    }
    auto cost = [&](const Point& point) {
        const FastLoop loop = loop_at(point);
        const double gain = std::log(loop.gain);
        double sum = 0.0;
        for (std::size_t k = 0; k < omega.size(); ++k) {
            const double w = omega[k];
            double log_magnitude = gain - magnitude[k], angle = -phase[k];
            auto factor = [&](double time, double sign) {
                log_magnitude += sign * 0.5 * std::log1p(w * time * w * time);
                angle += sign * std::atan(w * time);
            };
            factor(loop.zero, 1.0);
            factor(loop.lag, -1.0);
            factor(loop.first, -1.0);
            factor(loop.second, -1.0);
            angle = std::remainder(angle, 2.0 * pi);
            sum += log_magnitude * log_magnitude + angle * angle;
        }
        const double rms = std::sqrt(sum / double(omega.size()));
        return std::isfinite(rms) ? rms : 1e300;
    };

    // STARTS
    // The integrator's gain from the lowest point, the time constants around the ss loop's
    const double gain = 2.0 * pi * frequency.front() * std::abs(measured.front());
    const std::array<std::array<double, 4>, 3> starts = {{{10e-9, 3e-9, 0.5e-9, 0.5e-9},
                                                          {20e-9, 6e-9, 1e-9, 0.25e-9},
                                                          {5e-9, 1.5e-9, 0.25e-9, 1e-9}}};
    Point best{};
    double lowest = 1e300;
    for (const auto& start : starts) {
        Point point = {std::log(gain), std::log(start[0]), std::log(start[1] - shortest_pole),
                       std::log(start[2] - shortest_pole), std::log(start[3] - shortest_pole)};
        const double value = nelder_mead(cost, point, 0.5, search_iterations);
        if (value < lowest) {
            lowest = value;
            best = point;
        }
    }
    lowest = nelder_mead(cost, best, 0.05, polish_iterations);

    // The three poles are alike in L. The lag is the slow one, beside the zero, and the clamp
    // sits after the two short ones.
    LoopFit fit;
    fit.loop = loop_at(best);
    std::array<double, 3> poles = {fit.loop.lag, fit.loop.first, fit.loop.second};
    std::sort(poles.begin(), poles.end());
    fit.loop.first = poles[0];
    fit.loop.second = poles[1];
    fit.loop.lag = poles[2];
    fit.rms = lowest;
    fit.points = static_cast<int>(frequency.size());
    return fit;
}

}  // namespace model
