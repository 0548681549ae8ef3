#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "measure/eye.h"
#include "measure/prbs.h"
#include "measure/wave.h"

#include "check.h"

namespace {

using unit::check;
using unit::near;

constexpr double ui = 80e-12;

struct Nrz {
    std::vector<double> time, value;
};

// NRZ at levels[k] over bit k. A change passes zero at k * ui + shift[k], linearly over
// 10 ps on either side, so each crossing is known exactly.
Nrz nrz(const std::vector<double>& levels, const std::vector<double>& shift)
{
    const double half_ramp = 10e-12;
    const int bits = static_cast<int>(levels.size());
    Nrz wave;
    for (int step = 0; step <= bits * 80; ++step) {
        const double t = step * 1e-12;
        const int bit = std::min(bits - 1, static_cast<int>(std::floor(t / ui)));
        double v = levels[bit];

        // Nearest boundary and the zero that it crosses, if the level changes sign there
        const int edge = static_cast<int>(std::lround(t / ui));
        if (edge > 0 && edge < bits && (levels[edge] > 0) != (levels[edge - 1] > 0)) {
            const double zero = edge * ui + shift[edge];
            if (t < zero - half_ramp)
                v = levels[edge - 1];
            else if (t < zero)
                v = levels[edge - 1] * (zero - t) / half_ramp;
            else if (t < zero + half_ramp)
                v = levels[edge] * (t - zero) / half_ramp;
            else
                v = levels[edge];
        }
        wave.time.push_back(t);
        wave.value.push_back(v);
    }
    return wave;
}

}  // namespace

int main()
{
    const auto period = measure::prbs7(measure::prbs7_period);
    const int count = 200, offset = 11;

    // LEVELS AND SHIFTS
    // Ones at 50 mV but one at 30 mV, zeros at -50 mV but one at -40 mV, so the eye is 70 mV.
    // Crossings move between -5 ps and +3 ps.
    std::vector<double> levels(count), shift(count);
    int low_one = -1, high_zero = -1;
    for (int k = 0; k < count; ++k) {
        const int bit = period[(offset + k) % 127];
        levels[k] = bit ? 0.05 : -0.05;
        if (bit && low_one < 0 && k > 40)
            low_one = k;
        if (!bit && high_zero < 0 && k > 90)
            high_zero = k;
        shift[k] = (k % 3 == 0) ? -5e-12 : ((k % 3 == 1) ? 3e-12 : 0.0);
    }
    levels[low_one] = 0.03;
    levels[high_zero] = -0.04;
    const Nrz wave = nrz(levels, shift);

    // EYE HEIGHT AT THE INSTANTS
    auto instants_at = [&](double delay) {
        std::vector<double> instants;
        for (int k = 20; k < count - 20; ++k)
            instants.push_back(k * ui + ui / 2 + delay);
        return instants;
    };
    auto samples_at = [&](const std::vector<double>& instants, double sign) {
        std::vector<double> samples;
        for (double at : instants)
            samples.push_back(sign * measure::value_at(wave.time, wave.value, at));
        return samples;
    };
    {
        const auto eye = measure::eye_height(samples_at(instants_at(0.0), 1.0), period);
        check("eye_height_70mv", near(eye.height, 0.070, 1e-6));
        check("eye_worst_one_and_zero", near(eye.worst_one, 0.03, 1e-6) && near(eye.worst_zero, -0.04, 1e-6));
        check("eye_labels_found", eye.offset == (offset + 20) % 127);

        auto flipped = samples_at(instants_at(0.0), 1.0);
        for (auto& sample : flipped)
            sample = -sample;
        check("eye_swapped_sign_is_closed", measure::eye_height(flipped, period).height < -0.05);
    }
    {
        // The other order: the worst zero is now the nearer one to the threshold.
        std::vector<double> other = levels;
        other[low_one] = 0.045;
        other[high_zero] = -0.02;
        std::vector<double> samples;
        for (double at : instants_at(0.0))
            samples.push_back(measure::value_at(wave.time, nrz(other, shift).value, at));
        const auto eye = measure::eye_height(samples, period);
        check("eye_height_other_order_65mv", near(eye.height, 0.065, 1e-6));
    }

    // TIMING MARGIN
    const auto zero_crossings = measure::crossings(wave.time, wave.value, 0.0, measure::Slope::either);
    {
        // Sampling 10 ps late: the next crossing (at -5 ps) is 25 ps away, the last (+3 ps) 47 ps.
        const auto late = measure::timing_margin(zero_crossings, instants_at(10e-12));
        check("margin_right_nearer_25ps", near(late.margin, 25e-12, 0.05e-12) && near(late.right, 25e-12, 0.05e-12));
        check("margin_left_47ps", near(late.left, 47e-12, 0.05e-12));

        // Sampling 10 ps early: the last crossing is 27 ps back, the next 45 ps ahead.
        const auto early = measure::timing_margin(zero_crossings, instants_at(-10e-12));
        check("margin_left_nearer_27ps", near(early.margin, 27e-12, 0.05e-12) && near(early.left, 27e-12, 0.05e-12));
        check("margin_right_45ps", near(early.right, 45e-12, 0.05e-12));
    }
    {
        // Unequal instants, as from a clock with duty-cycle error: odd instants 6 ps late.
        std::vector<double> instants;
        for (int k = 20; k < count - 20; ++k)
            instants.push_back(k * ui + ui / 2 + (k % 2 ? 6e-12 : 0.0));
        const auto skewed = measure::timing_margin(zero_crossings, instants);
        check("margin_duty_cycle", near(skewed.right, 29e-12, 0.05e-12) && near(skewed.left, 37e-12, 0.05e-12));
    }

    // PULSE PEAK
    {
        std::vector<double> time, value;
        double t = 0.0;
        for (int step = 0; t < 400e-12; ++step) {
            time.push_back(t);
            const double x = (t - 123.4e-12) / 30e-12;
            value.push_back(0.2 + 0.04 * std::exp(-x * x));
            t += (step % 2 ? 0.7e-12 : 1.3e-12);
        }
        const auto peak = measure::pulse_peak(time, value, 0.2, 50e-12, 300e-12);
        check("pulse_peak_time", near(peak.time, 123.4e-12, 0.05e-12));
        check("pulse_peak_height", near(peak.value, 0.04, 1e-5));
        for (auto& v : value)
            v = 0.4 - v;
        const auto dip = measure::pulse_peak(time, value, 0.2, 50e-12, 300e-12);
        check("pulse_peak_negative_kept", near(dip.time, 123.4e-12, 0.05e-12) && near(dip.value, -0.04, 1e-5));
    }

    // INTERPOLATOR CODE
    {
        // Table every fourth code, wrapped at 160 ps, with 0.5 ps of INL
        const double clock = 160e-12;
        auto edge = [&](int code) { return 37e-12 + 2.5e-12 * code + 0.5e-12 * std::sin(2 * M_PI * code / 64.0); };
        std::vector<measure::PhasePoint> table;
        for (int code = 60; code >= 0; code -= 4)
            table.push_back({code, std::fmod(edge(code), clock)});
        const auto phase = measure::phase_of_codes(table, 64, clock);
        double worst = 0.0;
        for (int code = 0; code < 64; ++code)
            worst = std::max(worst, std::fabs(std::remainder(phase[code] - edge(code), clock)));
        check("pi_table_interpolated", worst < 0.1e-12);

        const int base = measure::choose_code(phase, edge(10), clock);
        const int later = measure::choose_code(phase, edge(10) + 40e-12, clock);
        const int earlier = measure::choose_code(phase, edge(10) - 40e-12, clock);
        check("code_at_target", base == 10);
        check("data_40ps_later_code_16_up", later == 26);
        check("data_40ps_earlier_code_16_down", earlier == 58);
        check("code_across_wrap", measure::choose_code(phase, edge(60) + 40e-12, clock) == 12);
        check("code_target_one_period_on", measure::choose_code(phase, edge(33) + 3 * clock, clock) == 33);
    }

    return unit::failures ? 1 : 0;
}
