#include "measure/agreement.h"

#include <cmath>
#include <stdexcept>
#include <string>

namespace measure {

double error_pct(double model, double reference)
{
    if (!std::isfinite(model) || !std::isfinite(reference))
        throw std::runtime_error("agreement: a figure is not a number");
    if (reference <= 0)
        throw std::runtime_error("agreement: the transistor figure is " + std::to_string(reference) +
                                 ", so no error can be taken against it");
    return std::fabs(model - reference) / reference * 100.0;
}

}  // namespace measure
