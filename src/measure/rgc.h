#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace measure {

class RgcError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// One device of the sizing tables, one fin, on a grid of VDS rows and VGS columns
struct DeviceTable {
    std::string path;
    std::vector<double> vds;                   // V, ascending
    std::vector<double> vgs;                   // V, ascending, the same in every row
    std::vector<std::vector<double>> id;       // A, [vds][vgs]
    std::vector<std::vector<double>> gm;       // S
    std::vector<std::vector<double>> gds;      // S
    std::vector<std::vector<double>> cgg;      // F
    std::vector<std::vector<double>> cdd;      // F
};

// Reads char/nmos_lvt.csv or char/pmos_lvt.csv. Throws RgcError naming the file and line.
DeviceTable read_device_table(const std::string& path);

// Small-signal values of a whole device at one bias
struct DevicePoint {
    int fins = 0;
    double vgs = 0, vds = 0;
    double id = 0, gm = 0, gds = 0;
    double cgg = 0, cdd = 0;
    double cgd = 0;                            // half the gate capacitance at VGS 0
    bool outside = false;                      // bias beyond the table's grid
};

DevicePoint device_at(const DeviceTable& table, int fins, double vgs, double vds);

// VGS at which the device carries id at vds
double vgs_for_current(const DeviceTable& table, int fins, double id, double vds);

// Schematic values of tia_rgc, resistors already scaled to the corner
struct RgcSizes {
    int fins_mb = 0, fins_m1 = 0, fins_m3 = 0;
    double rs = 0, rb = 0, r1 = 0, r3 = 0, rf = 0;
};

struct RgcBias {
    double vin = 0, vb = 0, v2 = 0, vout = 0;
    DevicePoint mb, m1, m3;
};

// DC operating point from the tables. input_current is the average current into the input
// node that the TIA itself carries (photocurrent less any sink).
RgcBias solve_bias(const DeviceTable& nmos, const RgcSizes& sizes, double vdd, double input_current);

// Operating point of simulated node voltages. Each device's current follows from the resistors,
// and its values are looked up by that current at its VDS, not by the simulated VGS.
RgcBias bias_from_nodes(const DeviceTable& nmos, const RgcSizes& sizes, double vdd, double vin, double vb, double v2,
                        double vout);

// Element values in the symbols of the RGC paper. There is no follower between M1's drain and
// the gain stage, so the follower M2 drops out (alpha2 = 1) and M3 is driven from node 2.
struct RgcCircuit {
    double gm_b = 0, gds_b = 0, cgs_b = 0, cgd_b = 0, cdb_b = 0;
    double gm_1 = 0, gds_1 = 0, cgs_1 = 0, csb_1 = 0, cdb_1 = 0;
    double gm_3 = 0, gds_3 = 0, cgg_3 = 0, cgd_3 = 0;
    double rs = 0, rb = 0, r1 = 0, r3 = 0, rf = 0;
    double c_input = 0;                        // photodiode, pad and wire at the input
    double c_wire_b = 0, c_wire_2 = 0;         // wire at the booster output and at node 2
    double gamma = 1.0;
    double temp_k = 298.15;
};

RgcCircuit rgc_circuit(const RgcBias& bias, const RgcSizes& sizes, double c_input, double c_wire);

struct RgcFigures {
    // Resistances and capacitances of Eqs. (1) to (5)
    double rbb = 0;                            // RB with MB's output resistance
    double booster_gain = 0;                   // gmB RBB
    double r3_eff = 0, r1_eff = 0;
    double rf_miller = 0;                      // R'f
    double c_t = 0, c_b = 0, c_z = 0, c_1 = 0;

    double zt_ohm = 0;                         // Eq. (4)
    double rs_share = 0;                       // part of the input current that RS takes at DC
    double zt_nodal_ohm = 0;                   // Eq. (4) solved with Rf's feedforward and load
    double input_pole_hz = 0;                  // Eq. (1), input node
    double booster_pole_hz = 0;                // Eq. (1), booster output
    double booster_zero_hz = 0;
    double p1_hz = 0;                          // Eq. (5)
    double bw_hz = 0;                          // -3 dB of Eq. (3)

    // Eq. (6), each term averaged over the band, A^2/Hz
    double noise_resistors = 0;                // RS, Rf, R1
    double noise_m3 = 0;
    double noise_m1 = 0;
    double noise_mb = 0;
    double noise_a = 0;                        // rms of the sum, A/sqrt(Hz)

    // Left out of Eq. (6): M1's channel noise reaching the input through C_T, A^2/Hz
    double noise_m1_input = 0;
};

// Response of Eq. (3) against its value at DC
double rgc_gain_ratio(const RgcFigures& figures, double f_hz);

RgcFigures rgc_equations(const RgcCircuit& circuit, double f_low, double f_high);

}  // namespace measure
