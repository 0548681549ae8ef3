#pragma once

#include <vector>

namespace measure {

struct EyeHeight {
    double height = 0.0;      // worst one less worst zero, negative when closed
    double worst_one = 0.0;
    double worst_zero = 0.0;
    int offset = 0;           // samples[0] carried pattern[offset]
    long samples = 0;
};

// Samples of a differential signal at consecutive data instants, labelled by the offset of
// the periodic pattern that correlates best with them
EyeHeight eye_height(const std::vector<double>& samples, const std::vector<int>& period);

struct TimingMargin {
    double left = 0.0;    // nearest crossing before an instant
    double right = 0.0;   // nearest crossing after an instant
    double margin = 0.0;  // the smaller of the two
    long crossings = 0;
};

// Every crossing lies between two sampling instants, and its distance to each bounds that
// instant's eye. Crossings outside the instants are ignored.
TimingMargin timing_margin(const std::vector<double>& crossing_times, const std::vector<double>& instants);

struct Peak {
    double time = 0.0;
    double value = 0.0;  // signed, from the baseline
};

// Largest excursion from the baseline in [from, to], refined by a parabola through three samples
Peak pulse_peak(const std::vector<double>& time, const std::vector<double>& value, double baseline,
                double from, double to);

// Interpolator table: clock rising-edge time for some codes, any order, wrapped or not
struct PhasePoint {
    int code = 0;
    double time = 0.0;
};

// Edge time of every code by interpolation over the unwrapped table, within one period
std::vector<double> phase_of_codes(std::vector<PhasePoint> table, int codes, double period);

// Code whose edge falls nearest to target, modulo the clock period
int choose_code(const std::vector<double>& phase, double target, double period);

}  // namespace measure
