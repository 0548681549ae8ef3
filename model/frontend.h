#pragma once

#include <vector>

#include "measure/pulse.h"

namespace model {

// Response of the front end to a 20 ps ramp step of 1 A, from the pulse response of one bit
class Frontend {
public:
    Frontend(const measure::Spectrum& zt, double ui = 80e-12, double edge = 20e-12, double step = 0.25e-12);

    double step_response(double t) const;  // V, 0 before -lead(), settled() after span()
    double pulse(double t) const { return step_response(t) - step_response(t - ui_); }
    double settled() const { return settled_; }
    double lead() const { return lead_; }
    double span() const { return span_; }

private:
    double ui_;
    double step_;
    double lead_;
    double span_ = 0.0;
    double settled_;
    std::vector<double> values_;  // at -lead_ + i * step_
};

}  // namespace model
