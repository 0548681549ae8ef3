#include "measure/rgc.h"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <map>
#include <sstream>

namespace measure {

namespace {

constexpr double kPi = 3.14159265358979323846;
constexpr double kBoltzmann = 1.380649e-23;
constexpr int kBisections = 60;

std::vector<std::string> split_commas(const std::string& line)
{
    std::vector<std::string> fields;
    std::string field;
    std::istringstream stream(line);
    while (std::getline(stream, field, ','))
        fields.push_back(field);
    if (!line.empty() && line.back() == ',')
        fields.push_back("");
    return fields;
}

double parse_number(const std::string& text, const std::string& where)
{
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || !end || *end != '\0' || !std::isfinite(value))
        throw RgcError(where + ": not a number: '" + text + "'");
    return value;
}

double parallel(double a, double b)
{
    if (!std::isfinite(a))
        return b;
    if (!std::isfinite(b))
        return a;
    return a * b / (a + b);
}

double conductance_to_resistance(double g)
{
    return g > 0 ? 1.0 / g : std::numeric_limits<double>::infinity();
}

// Per-fin values, found in one VGS segment of one VDS row
struct FinValues {
    double id = 0, gm = 0, gds = 0, cgg = 0, cdd = 0, cgd = 0;
};

// Currents and conductances grow about exponentially with VGS in weak inversion, so they are
// interpolated on a log scale where both ends are positive.
double blend(double a, double b, double t, bool logarithmic)
{
    if (logarithmic && a > 0 && b > 0)
        return std::exp(std::log(a) + t * (std::log(b) - std::log(a)));
    return a + t * (b - a);
}

FinValues row_at(const DeviceTable& table, std::size_t row, std::size_t column, double t)
{
    FinValues values;
    values.id = blend(table.id[row][column], table.id[row][column + 1], t, true);
    values.gm = blend(table.gm[row][column], table.gm[row][column + 1], t, true);
    values.gds = blend(table.gds[row][column], table.gds[row][column + 1], t, true);
    values.cgg = blend(table.cgg[row][column], table.cgg[row][column + 1], t, false);
    values.cdd = blend(table.cdd[row][column], table.cdd[row][column + 1], t, false);
    values.cgd = 0.5 * table.cgg[row][0];
    return values;
}

// Segment of a grid holding x and the fraction along it, clamped to the grid's ends
std::size_t segment(const std::vector<double>& grid, double x, double& t, bool& outside)
{
    if (x < grid.front() || x > grid.back())
        outside = true;
    const double clamped = std::min(std::max(x, grid.front()), grid.back());
    std::size_t index = std::upper_bound(grid.begin(), grid.end(), clamped) - grid.begin();
    index = std::min(std::max<std::size_t>(index, 1), grid.size() - 1) - 1;
    t = (clamped - grid[index]) / (grid[index + 1] - grid[index]);
    return index;
}

FinValues fin_at(const DeviceTable& table, double vgs, double vds, bool& outside)
{
    double tg = 0, td = 0;
    const std::size_t column = segment(table.vgs, vgs, tg, outside);
    const std::size_t row = segment(table.vds, vds, td, outside);
    const FinValues low = row_at(table, row, column, tg);
    const FinValues high = row_at(table, row + 1, column, tg);
    FinValues values;
    values.id = low.id + td * (high.id - low.id);
    values.gm = low.gm + td * (high.gm - low.gm);
    values.gds = low.gds + td * (high.gds - low.gds);
    values.cgg = low.cgg + td * (high.cgg - low.cgg);
    values.cdd = low.cdd + td * (high.cdd - low.cdd);
    values.cgd = low.cgd + td * (high.cgd - low.cgd);
    return values;
}

// Drain current for the operating-point search. Below the table's lowest VDS the current is
// taken down linearly to zero at VDS 0, so that the search sees a device in triode and not
// one saturated at any VDS.
double search_current(const DeviceTable& table, int fins, double vgs, double vds)
{
    if (vds <= 0)
        return 0;
    bool outside = false;
    double current = fins * fin_at(table, vgs, vds, outside).id;
    if (vds < table.vds.front())
        current *= vds / table.vds.front();
    return current;
}

// Root of a function that falls from positive at low to negative at high
template <typename Function>
double bisect(Function function, double low, double high, const char* what)
{
    const double at_low = function(low);
    const double at_high = function(high);
    if (at_low < 0 || at_high > 0)
        throw RgcError(std::string("no operating point: ") + what + " does not change sign");
    for (int step = 0; step < kBisections; ++step) {
        const double middle = 0.5 * (low + high);
        if (function(middle) > 0)
            low = middle;
        else
            high = middle;
    }
    return 0.5 * (low + high);
}

}  // namespace

// TABLES

DeviceTable read_device_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw RgcError("cannot open sizing table " + path);

    const std::vector<std::string> wanted{"vds_v", "vgs_v", "id_ua", "gm_us", "gds_us", "cgg_af", "cdd_af"};
    std::vector<int> columns;
    std::size_t header_size = 0;
    std::map<double, std::vector<std::vector<double>>> rows;  // vds to rows of wanted values
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (line.empty() || line[0] == '#')
            continue;
        const std::string where = path + ":" + std::to_string(number);
        const auto fields = split_commas(line);
        if (columns.empty()) {
            for (const auto& name : wanted) {
                const auto found = std::find(fields.begin(), fields.end(), name);
                if (found == fields.end())
                    throw RgcError(where + ": header lacks column " + name);
                columns.push_back(static_cast<int>(found - fields.begin()));
            }
            header_size = fields.size();
            continue;
        }
        if (fields.size() != header_size)
            throw RgcError(where + ": " + std::to_string(fields.size()) + " fields, the header has " +
                           std::to_string(header_size));
        std::vector<double> values;
        for (int column : columns)
            values.push_back(parse_number(fields[column], where));
        if (values[2] < 0 || values[5] <= 0 || values[6] <= 0)
            throw RgcError(where + ": negative current or capacitance not above zero");
        rows[values[0]].push_back(values);
    }
    if (columns.empty())
        throw RgcError("sizing table " + path + " has no header");
    if (rows.size() < 2)
        throw RgcError("sizing table " + path + " needs at least two VDS rows");

    DeviceTable table;
    table.path = path;
    for (auto& [vds, block] : rows) {
        std::sort(block.begin(), block.end(), [](const auto& a, const auto& b) { return a[1] < b[1]; });
        std::vector<double> vgs;
        for (const auto& values : block)
            vgs.push_back(values[1]);
        if (vgs.size() < 2 || std::adjacent_find(vgs.begin(), vgs.end()) != vgs.end())
            throw RgcError(path + ": VDS " + std::to_string(vds) + " needs two or more distinct VGS points");
        if (table.vgs.empty())
            table.vgs = vgs;
        else if (vgs != table.vgs)
            throw RgcError(path + ": VDS " + std::to_string(vds) + " has a VGS grid unlike the first row's");
        table.vds.push_back(vds);
        std::vector<double> id, gm, gds, cgg, cdd;
        for (const auto& values : block) {
            id.push_back(values[2] * 1e-6);
            gm.push_back(values[3] * 1e-6);
            gds.push_back(values[4] * 1e-6);
            cgg.push_back(values[5] * 1e-18);
            cdd.push_back(values[6] * 1e-18);
        }
        table.id.push_back(id);
        table.gm.push_back(gm);
        table.gds.push_back(gds);
        table.cgg.push_back(cgg);
        table.cdd.push_back(cdd);
    }
    return table;
}

DevicePoint device_at(const DeviceTable& table, int fins, double vgs, double vds)
{
    if (fins <= 0)
        throw RgcError("a device needs at least one fin");
    DevicePoint point;
    point.fins = fins;
    point.vgs = vgs;
    point.vds = vds;
    const FinValues values = fin_at(table, vgs, vds, point.outside);
    point.id = fins * values.id;
    point.gm = fins * values.gm;
    point.gds = fins * values.gds;
    point.cgg = fins * values.cgg;
    point.cdd = fins * values.cdd;
    point.cgd = fins * values.cgd;
    return point;
}

double vgs_for_current(const DeviceTable& table, int fins, double id, double vds)
{
    if (fins <= 0 || !(id > 0))
        throw RgcError("a current lookup needs fins and a positive current");
    const double low = table.vgs.front(), high = table.vgs.back();
    if (search_current(table, fins, high, vds) < id)
        throw RgcError("a current of " + std::to_string(id) + " A is beyond " + std::to_string(fins) +
                       " fins at VDS " + std::to_string(vds) + " V");
    return bisect([&](double vgs) { return id - search_current(table, fins, vgs, vds); }, low, high,
                  "the current lookup");
}

// OPERATING POINT

RgcBias solve_bias(const DeviceTable& nmos, const RgcSizes& sizes, double vdd, double input_current)
{
    if (sizes.rs <= 0 || sizes.rb <= 0 || sizes.r1 <= 0 || sizes.r3 <= 0 || sizes.rf <= 0)
        throw RgcError("every resistor of the TIA must be positive");
    if (sizes.fins_mb <= 0 || sizes.fins_m1 <= 0 || sizes.fins_m3 <= 0)
        throw RgcError("every transistor of the TIA needs fins");
    if (!(vdd > 0))
        throw RgcError("vdd must be positive");

    // Booster output for a given input voltage
    auto booster = [&](double vin) {
        return bisect([&](double vb) { return (vdd - vb) / sizes.rb - search_current(nmos, sizes.fins_mb, vin, vb); },
                      0.0, vdd, "the booster output");
    };

    // Gain stage output for a given node 2
    auto output = [&](double v2) {
        return bisect([&](double vout) {
            return (vdd - vout) / sizes.r3 + (v2 - vout) / sizes.rf - search_current(nmos, sizes.fins_m3, v2, vout);
        }, 0.0, vdd, "the gain stage output");
    };

    // Node 2 for a given input and booster output. It never falls below the input, where M1
    // carries nothing, though the search of the input node passes through such points.
    auto node2 = [&](double vin, double vb) {
        auto balance = [&](double v2) {
            const double vout = output(v2);
            return (vdd - v2) / sizes.r1 - search_current(nmos, sizes.fins_m1, vb - vin, v2 - vin) - (v2 - vout) / sizes.rf;
        };
        if (balance(vin) <= 0)
            return vin;
        return bisect(balance, vin, vdd, "node 2");
    };

    // Input node: M1's current and the input current leave through RS
    const double vin = bisect([&](double v) {
        const double vb = booster(v);
        const double v2 = node2(v, vb);
        return search_current(nmos, sizes.fins_m1, vb - v, v2 - v) + input_current - v / sizes.rs;
    }, 0.0, vdd, "the input node");

    RgcBias bias;
    bias.vin = vin;
    bias.vb = booster(vin);
    bias.v2 = node2(vin, bias.vb);
    bias.vout = output(bias.v2);
    bias.mb = device_at(nmos, sizes.fins_mb, bias.vin, bias.vb);
    bias.m1 = device_at(nmos, sizes.fins_m1, bias.vb - bias.vin, bias.v2 - bias.vin);
    bias.m3 = device_at(nmos, sizes.fins_m3, bias.v2, bias.vout);
    return bias;
}

RgcBias bias_from_nodes(const DeviceTable& nmos, const RgcSizes& sizes, double vdd, double vin, double vb, double v2,
                        double vout)
{
    if (!(vin > 0 && vb > vin && v2 > vin && vout > 0 && vdd > vb && vdd > v2 && vdd > vout))
        throw RgcError("simulated node voltages out of order: need 0 < vin < vb, v2 < vdd and 0 < vout < vdd");
    RgcBias bias;
    bias.vin = vin;
    bias.vb = vb;
    bias.v2 = v2;
    bias.vout = vout;
    auto at_current = [&](int fins, double current, double vds) {
        return device_at(nmos, fins, vgs_for_current(nmos, fins, current, vds), vds);
    };
    bias.mb = at_current(sizes.fins_mb, (vdd - vb) / sizes.rb, vb);
    bias.m1 = at_current(sizes.fins_m1, (vdd - v2) / sizes.r1 - (v2 - vout) / sizes.rf, v2 - vin);
    bias.m3 = at_current(sizes.fins_m3, (vdd - vout) / sizes.r3 + (v2 - vout) / sizes.rf, vout);
    return bias;
}

// The tables hold only Cgg and Cdd. Cgd is taken as half of Cgg at VGS 0 (overlap and fringe,
// split between source and drain), and M1's source junction as its drain's by symmetry.
RgcCircuit rgc_circuit(const RgcBias& bias, const RgcSizes& sizes, double c_input, double c_wire)
{
    RgcCircuit circuit;
    circuit.gm_b = bias.mb.gm;
    circuit.gds_b = bias.mb.gds;
    circuit.cgd_b = bias.mb.cgd;
    circuit.cgs_b = bias.mb.cgg - bias.mb.cgd;
    circuit.cdb_b = bias.mb.cdd;
    circuit.gm_1 = bias.m1.gm;
    circuit.gds_1 = bias.m1.gds;
    circuit.cgs_1 = bias.m1.cgg - bias.m1.cgd;
    circuit.csb_1 = bias.m1.cdd - bias.m1.cgd;
    circuit.cdb_1 = bias.m1.cdd;
    circuit.gm_3 = bias.m3.gm;
    circuit.gds_3 = bias.m3.gds;
    circuit.cgg_3 = bias.m3.cgg;
    circuit.cgd_3 = bias.m3.cgd;
    circuit.rs = sizes.rs;
    circuit.rb = sizes.rb;
    circuit.r1 = sizes.r1;
    circuit.r3 = sizes.r3;
    circuit.rf = sizes.rf;
    circuit.c_input = c_input;
    circuit.c_wire_b = c_wire;
    circuit.c_wire_2 = c_wire;
    return circuit;
}

// EQUATIONS

double rgc_gain_ratio(const RgcFigures& figures, double f_hz)
{
    const std::complex<double> jf(0.0, f_hz);
    const auto response = (1.0 + jf / figures.booster_zero_hz) /
                          ((1.0 + jf / figures.input_pole_hz) * (1.0 + jf / figures.booster_pole_hz) *
                           (1.0 + jf / figures.p1_hz));
    return std::abs(response);
}

RgcFigures rgc_equations(const RgcCircuit& c, double f_low, double f_high)
{
    if (!(c.gm_b > 0 && c.gm_1 > 0 && c.gm_3 > 0))
        throw RgcError("gm of MB, M1 and M3 must be positive");
    if (!(c.rs > 0 && c.rb > 0 && c.r1 > 0 && c.r3 > 0 && c.rf > 0))
        throw RgcError("every resistor must be positive");
    if (c.gds_b < 0 || c.gds_1 < 0 || c.gds_3 < 0)
        throw RgcError("gds must not be negative");
    if (!(c.c_input >= 0 && c.cdb_1 > 0 && c.cgg_3 > 0 && c.cdb_b > 0))
        throw RgcError("node capacitances must be positive");
    if (!(f_low > 0 && f_high > f_low))
        throw RgcError("the noise band needs 0 < f_low < f_high");
    if (!(c.gamma > 0 && c.temp_k > 0))
        throw RgcError("gamma and temperature must be positive");

    RgcFigures f;

    // RESISTANCES
    // M1's drain resistance is its ro raised by RS and the booster loop.
    f.rbb = parallel(c.rb, conductance_to_resistance(c.gds_b));
    f.booster_gain = c.gm_b * f.rbb;
    f.r3_eff = parallel(c.r3, conductance_to_resistance(c.gds_3));
    const double ro1 = conductance_to_resistance(c.gds_1);
    const double rout1 = std::isfinite(ro1) ? ro1 * (1 + c.gm_1 * (1 + f.booster_gain) * c.rs) + c.rs : ro1;
    f.r1_eff = parallel(c.r1, rout1);
    const double stage_gain = c.gm_3 * f.r3_eff;
    f.rf_miller = parallel(f.r1_eff, c.rf / (1 + stage_gain));

    // CAPACITANCES
    f.c_t = c.c_input + c.cgs_b + c.csb_1;
    f.c_b = c.cdb_b + c.c_wire_b;
    f.c_z = c.cgs_1 + c.cgd_b;
    f.c_1 = c.cdb_1 + c.cgg_3 + stage_gain * c.cgd_3 + c.c_wire_2;

    // GAIN AND POLES, EQS. (1) TO (5)
    f.zt_ohm = stage_gain * f.rf_miller;
    const double r_in = 1 / ((1 + f.booster_gain) * c.gm_1);
    f.rs_share = r_in / (r_in + c.rs);
    const double g2 = 1 / f.r1_eff, gf = 1 / c.rf, g3 = 1 / f.r3_eff;
    const double follow = (c.gm_3 - gf) / (g3 + gf);
    f.zt_nodal_ohm = follow / (g2 + gf + gf * follow);
    f.input_pole_hz = (1 + f.booster_gain) * c.gm_1 / (2 * kPi * f.c_t);
    f.booster_pole_hz = 1 / (2 * kPi * f.rbb * (f.c_b + f.c_z));
    f.booster_zero_hz = c.gm_b / (2 * kPi * f.c_b);
    f.p1_hz = 1 / (2 * kPi * f.rf_miller * f.c_1);

    // -3 dB of Eq. (3)
    const double half_power = 1 / std::sqrt(2.0);
    double low = 1e3, high = low;
    while (rgc_gain_ratio(f, high) > half_power) {
        low = high;
        high *= 1.01;
        if (high > 1e14)
            throw RgcError("Eq. (3) does not fall 3 dB below 100 THz");
    }
    for (int step = 0; step < kBisections; ++step) {
        const double middle = std::sqrt(low * high);
        if (rgc_gain_ratio(f, middle) > half_power)
            low = middle;
        else
            high = middle;
    }
    f.bw_hz = std::sqrt(low * high);

    // NOISE, EQ. (6)
    // The printed Eq. (6) drops gm from the channel terms and RS from 1 + s CT. Both are put back
    // here (4kT gamma gm, and 1 + s CT RS), since the first line of the same equation has them.
    const double four_kt = 4 * kBoltzmann * c.temp_k;
    const double w2 = 4 * kPi * kPi * (f_high * f_high * f_high - f_low * f_low * f_low) / (3 * (f_high - f_low));
    f.noise_resistors = four_kt * (1 / c.rs + 1 / c.rf + 1 / c.r1);
    f.noise_m3 = four_kt * w2 * std::pow(f.c_1 / c.gm_3, 2) * (c.gamma * c.gm_3 + 1 / c.r3);
    f.noise_m1 = four_kt * w2 * std::pow(f.c_z / c.gm_1, 2) * (c.gamma * c.gm_1 + 1 / c.rf + 1 / c.r1);
    f.noise_mb = four_kt * std::pow(f.rbb / ((1 + f.booster_gain) * c.rs), 2) * (1 + w2 * std::pow(f.c_t * c.rs, 2)) *
                 (c.gamma * c.gm_b + 1 / c.rb);
    f.noise_a = std::sqrt(f.noise_resistors + f.noise_m3 + f.noise_m1 + f.noise_mb);

    // M1's drain noise splits between its source and C_T, and the part in C_T grows as
    // w C_T / ((1 + A) gm1) below the input pole.
    f.noise_m1_input = four_kt * c.gamma * c.gm_1 * w2 * std::pow(f.c_t / ((1 + f.booster_gain) * c.gm_1), 2);
    return f;
}

}  // namespace measure
