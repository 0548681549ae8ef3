#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <string>

#include "measure/rgc.h"

#include "check.h"

namespace {

using unit::check;
using unit::near;

bool near_relative(double value, double expected, double fraction)
{
    return std::fabs(value - expected) <= fraction * std::fabs(expected);
}

std::string write_file(const std::string& name, const std::string& text)
{
    const std::string path = "/tmp/test_rgc_" + std::to_string(getpid()) + "_" + name;
    std::ofstream(path) << text;
    return path;
}

// One fin: ID = exp(VGS / 100 mV) (1 + VDS) uA, so gm = ID / 100 mV and gds = ID / (1 + VDS).
// Cgg = 20 + 100 VGS aF and Cdd = 30 + 10 VDS aF.
std::string synthetic_table()
{
    std::string text = "# synthetic\nvds_v,vgs_v,id_ua,gm_us,gm_id_per_v,gds_us,gm_gds,cgg_af,cdd_af,ft_ghz,vth_v\n";
    for (double vds : {0.1, 0.5, 0.7}) {
        for (int step = 0; step <= 7; ++step) {
            const double vgs = 0.1 * step;
            const double id = std::exp(vgs / 0.1) * (1 + vds);
            char row[256];
            std::snprintf(row, sizeof row, "%.2f,%.2f,%.10g,%.10g,20,%.10g,1,%.10g,%.10g,1,0.3\n", vds, vgs, id, id / 0.1,
                          id / (1 + vds), 20 + 100 * vgs, 30 + 10 * vds);
            text += row;
        }
    }
    return text;
}

template <typename Body>
std::string error_of(Body body)
{
    try {
        body();
    } catch (const measure::RgcError& error) {
        return error.what();
    }
    return "";
}

// Hand values: gm3 R3 = 1, so R'f = 500 || 6000 / 2 = 428.57 ohm. gmB RB = 2.
measure::RgcCircuit hand_circuit()
{
    measure::RgcCircuit c;
    c.gm_b = 20e-3;
    c.cgs_b = 30e-15;
    c.cgd_b = 5e-15;
    c.cdb_b = 10e-15;
    c.gm_1 = 15e-3;
    c.cgs_1 = 10e-15;
    c.csb_1 = 20e-15;
    c.cdb_1 = 25e-15;
    c.gm_3 = 10e-3;
    c.cgg_3 = 5e-15;
    c.cgd_3 = 2e-15;
    c.rs = 1000;
    c.rb = 100;
    c.r1 = 500;
    c.r3 = 100;
    c.rf = 6000;
    c.c_input = 400e-15;
    c.gamma = 1.0;
    c.temp_k = 300.0;
    return c;
}

}  // namespace

int main()
{
    // EQUATIONS (1) TO (5)
    {
        const auto f = measure::rgc_equations(hand_circuit(), 1e6, 10e9);
        check("rgc_rf_miller", near_relative(f.rf_miller, 428.571, 1e-4));
        check("rgc_gain_eq4", near_relative(f.zt_ohm, 428.571, 1e-4));
        check("rgc_c_t", near_relative(f.c_t, 450e-15, 1e-9));
        check("rgc_c_1_miller", near_relative(f.c_1, 32e-15, 1e-9));
        check("rgc_c_z", near_relative(f.c_z, 15e-15, 1e-9));
        check("rgc_input_pole", near_relative(f.input_pole_hz, 15.9155e9, 1e-4));
        check("rgc_booster_pole", near_relative(f.booster_pole_hz, 63.662e9, 1e-4));
        check("rgc_booster_zero", near_relative(f.booster_zero_hz, 318.31e9, 1e-4));
        check("rgc_p1_eq5", near_relative(f.p1_hz, 11.605e9, 1e-4));
        check("rgc_ratio_10g", near(measure::rgc_gain_ratio(f, 10e9), 0.63399, 1e-4));
        check("rgc_bw_eq3", near_relative(f.bw_hz, 8.4694e9, 1e-3));
        check("rgc_rs_share", near_relative(f.rs_share, 0.0217391, 1e-5));
        check("rgc_gain_nodal", near_relative(f.zt_nodal_ohm, 415.493, 1e-4));
    }
    {
        // gm1 and gm3 swapped: gm3 R3 = 1.5 gives 620.7 ohm, and the input pole drops to 2/3.
        auto c = hand_circuit();
        c.gm_1 = 10e-3;
        c.gm_3 = 15e-3;
        const auto f = measure::rgc_equations(c, 1e6, 10e9);
        check("rgc_swapped_gm_gain", near_relative(f.zt_ohm, 620.69, 1e-4));
        check("rgc_swapped_gm_input_pole", near_relative(f.input_pole_hz, 10.610e9, 1e-4));
    }
    {
        // An output resistance of 100 ohm on MB halves RBB: gmB RBB = 1.
        auto c = hand_circuit();
        c.gds_b = 10e-3;
        const auto f = measure::rgc_equations(c, 1e6, 10e9);
        check("rgc_gds_booster", near_relative(f.rbb, 50.0, 1e-9) && near_relative(f.booster_gain, 1.0, 1e-9));
        check("rgc_gds_input_pole", near_relative(f.input_pole_hz, 10.610e9, 1e-4));
    }

    // EQUATION (6)
    // At 300 K over 1 MHz to 10 GHz: RS, Rf and R1 5.2465e-23, M3 4.4656e-24, M1 3.7431e-25 and
    // MB 1.47733e-22 A^2/Hz, 14.319 pA/rtHz in all.
    {
        const auto f = measure::rgc_equations(hand_circuit(), 1e6, 10e9);
        check("rgc_noise_resistors", near_relative(f.noise_resistors, 5.24647e-23, 1e-4));
        check("rgc_noise_m3", near_relative(f.noise_m3, 4.46556e-24, 1e-4));
        check("rgc_noise_m1", near_relative(f.noise_m1, 3.74311e-25, 1e-4));
        check("rgc_noise_mb", near_relative(f.noise_mb, 1.477327e-22, 1e-4));
        check("rgc_noise_total", near_relative(f.noise_a, 14.3191e-12, 1e-4));

        // M1 through C_T: 450 fF over (1 + 2) 15 mS is 10 ps, so 4kT gm1 w^2 (10 ps)^2.
        check("rgc_noise_m1_input", near_relative(f.noise_m1_input, 3.27068e-23, 1e-4));
        auto hot = hand_circuit();
        hot.temp_k = 600.0;
        check("rgc_noise_temperature", near_relative(measure::rgc_equations(hot, 1e6, 10e9).noise_a, 14.3191e-12 * std::sqrt(2.0), 1e-4));
    }
    {
        auto c = hand_circuit();
        c.gm_1 = 0;
        check("rgc_zero_gm_refused", !error_of([&] { measure::rgc_equations(c, 1e6, 10e9); }).empty());
        check("rgc_band_refused", !error_of([&] { measure::rgc_equations(hand_circuit(), 10e9, 1e6); }).empty());
    }

    // TABLES
    {
        const auto path = write_file("good.csv", synthetic_table());
        const auto table = measure::read_device_table(path);
        check("table_grid", table.vds.size() == 3 && table.vgs.size() == 8);

        // Log interpolation of ID is exact for an exponential. A linear one would read 1.13 times high.
        const auto point = measure::device_at(table, 10, 0.25, 0.3);
        const double id = 10 * std::exp(2.5) * 1.3e-6;
        check("table_id_log_interpolation", near_relative(point.id, id, 1e-6));
        check("table_gm", near_relative(point.gm, id / 0.1, 1e-6));
        check("table_gds", near_relative(point.gds, 10 * std::exp(2.5) * 1e-6, 1e-6));
        check("table_cgg", near_relative(point.cgg, 450e-18, 1e-9));
        check("table_cdd", near_relative(point.cdd, 330e-18, 1e-9));
        check("table_cgd", near_relative(point.cgd, 100e-18, 1e-9));
        check("table_inside", !point.outside && measure::device_at(table, 10, 0.25, 0.8).outside);
        check("table_current_lookup", near(measure::vgs_for_current(table, 10, id, 0.3), 0.25, 1e-9));

        // OPERATING POINT
        measure::RgcSizes sizes;
        sizes.fins_mb = 10;
        sizes.fins_m1 = 10;
        sizes.fins_m3 = 10;
        sizes.rs = 750;
        sizes.rb = 90;
        sizes.r1 = 550;
        sizes.r3 = 140;
        sizes.rf = 6000;
        const double vdd = 0.7, input = 100e-6;
        const auto bias = measure::solve_bias(table, sizes, vdd, input);
        const bool in_grid = !bias.mb.outside && !bias.m1.outside && !bias.m3.outside;
        const double rest_b = (vdd - bias.vb) / sizes.rb - bias.mb.id;
        const double rest_in = bias.m1.id + input - bias.vin / sizes.rs;
        const double rest_2 = (vdd - bias.v2) / sizes.r1 - bias.m1.id - (bias.v2 - bias.vout) / sizes.rf;
        const double rest_out = (vdd - bias.vout) / sizes.r3 + (bias.v2 - bias.vout) / sizes.rf - bias.m3.id;
        check("bias_in_grid", in_grid);
        check("bias_kcl", std::fabs(rest_b) < 1e-9 && std::fabs(rest_in) < 1e-9 && std::fabs(rest_2) < 1e-9 &&
                              std::fabs(rest_out) < 1e-9);

        // The input current splits between RS and the RGC input, 1 / ((1 + gmB RBB) gm1), about 215 ohm here.
        const double booster = bias.mb.gm / (1 / sizes.rb + bias.mb.gds);
        const double r_in = 1 / ((1 + booster) * bias.m1.gm);
        const double moved = measure::solve_bias(table, sizes, vdd, 0).m1.id - bias.m1.id;
        check("bias_input_current_moves_m1", near(moved, input * sizes.rs / (sizes.rs + r_in), 3e-6));

        const auto again = measure::bias_from_nodes(table, sizes, vdd, bias.vin, bias.vb, bias.v2, bias.vout);
        check("bias_from_nodes", near_relative(again.m1.vgs, bias.m1.vgs, 1e-6) && near_relative(again.m3.gm, bias.m3.gm, 1e-6));
        unlink(path.c_str());
    }
    {
        const auto message = error_of([] { measure::read_device_table("/nonexistent/nmos_lvt.csv"); });
        check("table_missing", message.find("cannot open") != std::string::npos);
    }
    {
        std::string text = synthetic_table();
        text.replace(text.find("0.10,0.30,"), 10, "0.10,0.3x,");
        const auto path = write_file("garbled.csv", text);
        const auto message = error_of([&] { measure::read_device_table(path); });
        check("table_garbled", message.find(":6: not a number") != std::string::npos);
        unlink(path.c_str());
    }
    {
        std::string text = synthetic_table();
        text.erase(text.rfind('\n', text.size() - 2) + 1);
        const auto path = write_file("ragged.csv", text);
        const auto message = error_of([&] { measure::read_device_table(path); });
        check("table_ragged_grid", message.find("VGS grid unlike") != std::string::npos);
        unlink(path.c_str());
    }
    {
        std::string text = synthetic_table();
        text.replace(text.find("gds_us"), 6, "gds_xx");
        const auto path = write_file("header.csv", text);
        const auto message = error_of([&] { measure::read_device_table(path); });
        check("table_column_missing", message.find("lacks column gds_us") != std::string::npos);
        unlink(path.c_str());
    }
    {
        std::string text = synthetic_table();
        const auto at = text.find("\n0.50,0.20,");
        text.replace(at + 1, text.find('\n', at + 1) - at - 1, "0.50,0.20,1,2");
        const auto path = write_file("short.csv", text);
        const auto message = error_of([&] { measure::read_device_table(path); });
        check("table_short_row", message.find("4 fields, the header has 11") != std::string::npos);
        unlink(path.c_str());
    }

    return unit::failures ? 1 : 0;
}
