#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace measure {

// Standard normal draw fixed by a seed and a key, the same on every host
double fixed_gaussian(std::uint64_t seed, const std::string& key);

// A cell to mismatch: in place when copies is empty, else one mismatched copy a name
struct MismatchCell {
    std::string cell;
    std::vector<std::string> copies;
};

// One device's threshold shift as written
struct MismatchDevice {
    std::string subckt;
    std::string device;
    int fins = 0;
    double delvtrand = 0;
};

// Cells from "slicer=slicer_d0,slicer_d1 s2d postamp"
std::vector<MismatchCell> parse_mismatch_cells(const std::string& text);

// The netlist with delvtrand on every FinFET of the named cells: sigma / sqrt(nfin) times a
// fixed draw keyed by seed, subcircuit and device. An instance inside a named cell of a
// subcircuit that the netlist defines gets its own mismatched copy, CELL__XNAME, keyed by the
// instance path (cell.xname.device). Copies follow the netlist's last line. Throws on a missing
// cell, an instance of a subcircuit the netlist lacks, a FinFET without a whole nfin, or one
// that already has delvtrand.
std::string apply_mismatch(const std::string& netlist, std::uint64_t seed, double sigma,
                           const std::vector<MismatchCell>& cells, std::vector<MismatchDevice>& devices);

}  // namespace measure
