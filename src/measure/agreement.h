#pragma once

namespace measure {

// Model against transistors: abs(model - reference) / reference in percent. Throws unless the
// reference is positive and both are finite, so a closed eye is never a perfect agreement.
double error_pct(double model, double reference);

}  // namespace measure
