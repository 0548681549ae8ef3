#pragma once

#include <string>

namespace model {

// A clean table set with round numbers, for the logic bench and the model's own tests
void write_synthetic_tables(const std::string& folder);

}  // namespace model
