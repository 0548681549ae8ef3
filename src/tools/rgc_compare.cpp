#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "measure/options.h"
#include "measure/rgc.h"

namespace {

using measure::Options;

constexpr double kGapPercent = 20.0;
constexpr double kEffectPercent = 5.0;

int usage()
{
    std::cerr << "usage: rgc_compare --nmos CSV --fins-mb N --fins-m1 N --fins-m3 N --rs OHM --rb OHM --r1 OHM --r3 OHM\n"
                 "                   --rf OHM [--process tt] [--vdd 0.7] [--temp 25] [--rfactor 1] [--cfactor 1]\n"
                 "                   [--cwire 0.15e-15] [--cpd 0.3e-12] [--cpad 150e-15] [--input-current 100e-6]\n"
                 "                   [--gamma 0.6667] [--f-low 1e6] [--f-high 8.75e9]\n"
                 "                   [--sim-zt-dbohm DB --sim-pole-ghz GHZ --sim-noise-pa PA]\n"
                 "                   [--sim-vin V --sim-vb V --sim-v2 V --sim-vout V]\n"
                 "  Resistor values are the schematic's, before rfactor. The ngspice pole is its -3 dB frequency.\n";
    return 2;
}

void print(const std::string& name, double value)
{
    std::printf("%s = %.4g\n", name.c_str(), value);
}

double percent(double value, double reference)
{
    return 100.0 * (value / reference - 1.0);
}

double dbohm(double ohm)
{
    return 20.0 * std::log10(ohm);
}

std::string fixed(double value, int digits)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

std::string signed_percent(double value)
{
    return (value >= 0 ? "+" : "") + fixed(value, 0) + "%";
}

// Something the equations leave out, with its size where it is known
struct Effect {
    double size_percent;  // NAN when not known
    std::string text;
    bool always = false;  // shown whatever its size
};

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2)
        return usage();
    try {
        const Options options = measure::parse_options(argc, argv, 1);
        const std::set<std::string> known{"nmos", "fins-mb", "fins-m1", "fins-m3", "rs", "rb", "r1", "r3", "rf",
                                          "process", "vdd", "temp", "rfactor", "cfactor", "cwire", "cpd", "cpad",
                                          "input-current", "gamma", "f-low", "f-high", "sim-zt-dbohm",
                                          "sim-pole-ghz", "sim-noise-pa", "sim-vin", "sim-vb", "sim-v2", "sim-vout"};
        for (const auto& [key, value] : options.values)
            if (!known.count(key))
                throw std::runtime_error("unknown option --" + key);

        // CORNER AND SIZES
        const std::string process = options.text("process", "tt");
        const double vdd = options.number("vdd", 0.7);
        const double temp_c = options.number("temp", 25.0);
        const double rfactor = options.number("rfactor", 1.0);
        const double cfactor = options.number("cfactor", 1.0);
        const double cwire = options.number("cwire", 0.15e-15) * cfactor;
        const double c_input = options.number("cpd", 0.3e-12) + options.number("cpad", 150e-15) * cfactor + cwire;
        const double input_current = options.number("input-current", 100e-6);
        const double f_low = options.number("f-low", 1e6);
        const double f_high = options.number("f-high", 8.75e9);

        measure::RgcSizes sizes;
        auto fins = [&](const char* key) {
            const double value = options.number(key);
            if (value < 1 || value != std::floor(value))
                throw std::runtime_error(std::string("--") + key + " takes a whole number of fins");
            return static_cast<int>(value);
        };
        sizes.fins_mb = fins("fins-mb");
        sizes.fins_m1 = fins("fins-m1");
        sizes.fins_m3 = fins("fins-m3");
        sizes.rs = options.number("rs") * rfactor;
        sizes.rb = options.number("rb") * rfactor;
        sizes.r1 = options.number("r1") * rfactor;
        sizes.r3 = options.number("r3") * rfactor;
        sizes.rf = options.number("rf") * rfactor;

        // EQUATIONS AT THE TABLES' OWN BIAS
        const measure::DeviceTable nmos = measure::read_device_table(options.text("nmos"));
        const double gamma = options.number("gamma", 2.0 / 3.0);  // the kit's nmos_lvt at MB's and M1's bias
        const double temp_k = temp_c + 273.15;
        auto equations = [&](const measure::RgcBias& bias) {
            measure::RgcCircuit circuit = measure::rgc_circuit(bias, sizes, c_input, cwire);
            circuit.gamma = gamma;
            circuit.temp_k = temp_k;
            return measure::rgc_equations(circuit, f_low, f_high);
        };
        const measure::RgcBias bias = measure::solve_bias(nmos, sizes, vdd, input_current);
        const measure::RgcFigures eq = equations(bias);

        print("vin_eq_v", bias.vin);
        print("vb_eq_v", bias.vb);
        print("v2_eq_v", bias.v2);
        print("vout_eq_v", bias.vout);
        print("id_mb_eq_ma", bias.mb.id * 1e3);
        print("id_m1_eq_ma", bias.m1.id * 1e3);
        print("id_m3_eq_ma", bias.m3.id * 1e3);
        print("gm_mb_eq_ms", bias.mb.gm * 1e3);
        print("gm_m1_eq_ms", bias.m1.gm * 1e3);
        print("gm_m3_eq_ms", bias.m3.gm * 1e3);
        print("rf_miller_eq_ohm", eq.rf_miller);
        print("ct_eq_ff", eq.c_t * 1e15);
        print("c1_eq_ff", eq.c_1 * 1e15);
        print("cz_eq_ff", eq.c_z * 1e15);
        print("input_pole_eq_ghz", eq.input_pole_hz * 1e-9);
        print("booster_pole_eq_ghz", eq.booster_pole_hz * 1e-9);
        print("gain_eq_dbohm", dbohm(eq.zt_ohm));
        print("pole_eq_ghz", eq.p1_hz * 1e-9);
        print("bw_eq_ghz", eq.bw_hz * 1e-9);
        print("noise_eq_pa", eq.noise_a * 1e12);
        print("noise_resistors_eq_pa", std::sqrt(eq.noise_resistors) * 1e12);
        print("noise_mb_eq_pa", std::sqrt(eq.noise_mb) * 1e12);
        print("noise_m1_eq_pa", std::sqrt(eq.noise_m1) * 1e12);
        print("noise_m3_eq_pa", std::sqrt(eq.noise_m3) * 1e12);
        print("noise_m1_input_pa", std::sqrt(eq.noise_m1_input) * 1e12);

        std::vector<std::string> notes;
        const char* device_names[] = {"MB", "M1", "M3"};
        const measure::DevicePoint* points[] = {&bias.mb, &bias.m1, &bias.m3};
        for (int n = 0; n < 3; ++n)
            if (points[n]->outside)
                notes.push_back(std::string(device_names[n]) + " at VGS " + fixed(points[n]->vgs, 3) + " V, VDS " +
                                fixed(points[n]->vds, 3) + " V lies outside the sizing table's grid");

        // EQUATIONS AT NGSPICE'S BIAS
        // Each device is looked up by the current that ngspice's node voltages give it. The table
        // current at ngspice's own VGS and VDS shows how far the tables are from the run's corner.
        const bool bias_given = options.has("sim-vin") || options.has("sim-vb") || options.has("sim-v2") ||
                                options.has("sim-vout");
        measure::RgcFigures at_sim;
        double table_mismatch = 0;
        std::string mismatch_text;
        if (bias_given) {
            const double vin = options.number("sim-vin"), vb = options.number("sim-vb");
            const double v2 = options.number("sim-v2"), vout = options.number("sim-vout");
            const measure::RgcBias sim = measure::bias_from_nodes(nmos, sizes, vdd, vin, vb, v2, vout);
            at_sim = equations(sim);
            print("id_mb_sim_ma", sim.mb.id * 1e3);
            print("id_m1_sim_ma", sim.m1.id * 1e3);
            print("id_m3_sim_ma", sim.m3.id * 1e3);
            print("gm_mb_simbias_ms", sim.mb.gm * 1e3);
            print("gm_m1_simbias_ms", sim.m1.gm * 1e3);
            print("gm_m3_simbias_ms", sim.m3.gm * 1e3);
            print("gain_simbias_dbohm", dbohm(at_sim.zt_ohm));
            print("pole_simbias_ghz", at_sim.p1_hz * 1e-9);
            print("bw_simbias_ghz", at_sim.bw_hz * 1e-9);
            print("noise_simbias_pa", at_sim.noise_a * 1e12);

            const measure::DevicePoint table_points[] = {
                measure::device_at(nmos, sizes.fins_mb, vin, vb),
                measure::device_at(nmos, sizes.fins_m1, vb - vin, v2 - vin),
                measure::device_at(nmos, sizes.fins_m3, v2, vout)};
            const measure::DevicePoint* sim_points[] = {&sim.mb, &sim.m1, &sim.m3};
            for (int n = 0; n < 3; ++n) {
                const double mismatch = percent(table_points[n].id, sim_points[n]->id);
                if (std::fabs(mismatch) > std::fabs(table_mismatch)) {
                    table_mismatch = mismatch;
                    mismatch_text = "ngspice's own VGS and VDS the tables give " + std::string(device_names[n]) + " " +
                                    fixed(table_points[n].id * 1e3, 2) + " mA where the model carries " +
                                    fixed(sim_points[n]->id * 1e3, 2) + " mA (" + signed_percent(mismatch) + ")";
                }
            }
        }

        // COMPARISON
        int unexplained = 0;
        const bool sim_given = options.has("sim-zt-dbohm") || options.has("sim-pole-ghz") || options.has("sim-noise-pa");
        if (sim_given) {
            const double zt_sim = std::pow(10.0, options.number("sim-zt-dbohm") / 20.0);
            const double pole_sim = options.number("sim-pole-ghz") * 1e9;
            const double noise_sim = options.number("sim-noise-pa") * 1e-12;
            if (!(pole_sim > 0 && noise_sim > 0))
                throw std::runtime_error("the ngspice pole and noise must be positive");
            print("gain_sim_dbohm", dbohm(zt_sim));
            print("pole_sim_ghz", pole_sim * 1e-9);
            print("noise_sim_pa", noise_sim * 1e12);

            // The gain is compared in ohms, not in dB.
            struct Gap {
                std::string name;
                double value;
                std::vector<Effect> effects;
            };
            std::vector<Gap> gaps{{"gain_diff_pct", percent(eq.zt_ohm, zt_sim), {}},
                                  {"pole_diff_pct", percent(eq.p1_hz, pole_sim), {}},
                                  {"bw_diff_pct", percent(eq.bw_hz, pole_sim), {}},
                                  {"noise_diff_pct", percent(eq.noise_a, noise_sim), {}}};

            // EFFECTS LEFT OUT
            const bool off_table = process != "tt" || std::fabs(temp_c - 25.0) > 1.0;
            const std::string corner_text = "the sizing tables hold tt at 25 C and the run is " + process + " at " +
                                            fixed(temp_c, 0) + " C";
            const double at_sim_values[] = {at_sim.zt_ohm, at_sim.p1_hz, at_sim.bw_hz, at_sim.noise_a};
            const double sim_values[] = {zt_sim, pole_sim, pole_sim, noise_sim};
            const char* at_sim_units[] = {" dBOhm", " GHz", " GHz", " pA/rtHz"};
            for (std::size_t n = 0; n < gaps.size(); ++n) {
                if (!bias_given) {
                    gaps[n].effects.push_back({NAN, corner_text, off_table});
                    continue;
                }
                const double shown = n == 0 ? dbohm(at_sim_values[n]) : n == 3 ? at_sim_values[n] * 1e12 : at_sim_values[n] * 1e-9;
                const double left = percent(at_sim_values[n], sim_values[n]);
                std::string text = (off_table ? corner_text + ". At " : "At ") + mismatch_text +
                                   ", and with each device at ngspice's own current the equations give " + fixed(shown, 2) +
                                   at_sim_units[n] + " (" + signed_percent(left) + ")";
                if (n != 1 && std::fabs(left) > 0.5 * std::fabs(gaps[n].value))
                    text += ", so most of the gap lies in gm and gds at a given current, which the tables give for " +
                            std::string(off_table ? "tt at 25 C" : "their own grid");
                gaps[n].effects.push_back({table_mismatch, text, off_table});
            }
            gaps[0].effects.push_back({-100.0 * eq.rs_share, "Eq. (1) sends the whole input current into M1, but RS takes " +
                                                                 fixed(100.0 * eq.rs_share, 1) + "% of it"});
            gaps[0].effects.push_back({percent(eq.zt_ohm, eq.zt_nodal_ohm),
                                       "Eq. (4) leaves out Rf's feedforward and its load on R3 (solved with them it gives " +
                                           fixed(dbohm(eq.zt_nodal_ohm), 2) + " dBOhm)"});
            gaps[1].effects.push_back({percent(eq.p1_hz, eq.bw_hz),
                                       "Eq. (5) keeps node 2 alone (p1 " + fixed(eq.p1_hz * 1e-9, 2) +
                                           " GHz), but the input pole of Eq. (1) lies at " + fixed(eq.input_pole_hz * 1e-9, 2) +
                                           " GHz with C_T of " + fixed(eq.c_t * 1e15, 0) + " fF, and Eq. (3) with both falls 3 dB at " +
                                           fixed(eq.bw_hz * 1e-9, 2) + " GHz"});

            const double noise_with_m1 = std::sqrt(eq.noise_a * eq.noise_a + eq.noise_m1_input);
            gaps[3].effects.push_back({percent(noise_with_m1, eq.noise_a),
                                       "Eq. (6) leaves out M1's channel noise reaching the input through C_T of " +
                                           fixed(eq.c_t * 1e15, 0) + " fF (" + fixed(std::sqrt(eq.noise_m1_input) * 1e12, 2) +
                                           " pA/rtHz), and with it the equations give " + fixed(noise_with_m1 * 1e12, 2) +
                                           " pA/rtHz"});

            for (auto& gap : gaps) {
                print(gap.name, gap.value);
                if (std::fabs(gap.value) <= kGapPercent)
                    continue;
                std::vector<Effect> shown;
                for (const auto& effect : gap.effects)
                    if (effect.always || std::fabs(effect.size_percent) >= kEffectPercent)
                        shown.push_back(effect);
                std::stable_sort(shown.begin(), shown.end(), [](const Effect& a, const Effect& b) {
                    const double x = std::isnan(a.size_percent) ? 0 : std::fabs(a.size_percent);
                    const double y = std::isnan(b.size_percent) ? 0 : std::fabs(b.size_percent);
                    return x > y;
                });
                std::string text;
                for (const auto& effect : shown) {
                    if (!text.empty())
                        text += ". Also, ";
                    text += effect.text;
                }
                if (text.empty()) {
                    ++unexplained;
                    text = "UNEXPLAINED, no effect left out of the equations reaches " + fixed(kEffectPercent, 0) + "%";
                }
                std::printf("reason %s: %s.\n", gap.name.c_str(), text.c_str());
            }
        }
        for (const auto& note : notes)
            std::printf("note: %s\n", note.c_str());
        if (unexplained) {
            std::cerr << "rgc_compare: " << unexplained << " gap(s) over " << kGapPercent << "% without a known cause\n";
            return 3;
        }
    } catch (const std::exception& error) {
        std::cerr << "rgc_compare: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
