#include "check.h"
#include "measure/mismatch.h"

#include <cmath>

using unit::check;

namespace {

const char* cell = ".subckt amp in out vdd vss\n"
                   "N1 out in vss vss nmos_lvt nfin=4 $ pair\n"
                   "N2 out in vdd vdd pmos_lvt nfin=1\n"
                   "R1 out vdd 1k\n"
                   ".ends amp\n"
                   ".subckt other a b\nN9 a b b b nmos_lvt nfin=2\n.ends\n";

double shift_of(const std::vector<measure::MismatchDevice>& devices, const std::string& subckt, const std::string& device)
{
    for (const auto& d : devices)
        if (d.subckt == subckt && d.device == device)
            return d.delvtrand;
    return NAN;
}

}  // namespace

int main()
{
    // DRAWS
    double sum = 0, squares = 0;
    const int draws = 20000;
    for (int k = 0; k < draws; ++k) {
        const double g = measure::fixed_gaussian(7, "x" + std::to_string(k));
        sum += g;
        squares += g * g;
    }
    check("gaussian_mean", std::fabs(sum / draws) < 0.03);
    check("gaussian_sigma", std::fabs(std::sqrt(squares / draws) - 1) < 0.03);
    check("gaussian_fixed", measure::fixed_gaussian(3, "a.n1") == measure::fixed_gaussian(3, "a.n1"));
    check("gaussian_seed", measure::fixed_gaussian(3, "a.n1") != measure::fixed_gaussian(4, "a.n1"));

    // IN PLACE AND COPIES
    std::vector<measure::MismatchDevice> devices;
    const auto out = measure::apply_mismatch(cell, 5, 0.015, measure::parse_mismatch_cells("amp=amp_a,amp_b other"), devices);
    check("device_count", devices.size() == 5);
    check("original_kept", out.find(".subckt amp in out vdd vss\nN1 out in vss vss nmos_lvt nfin=4 $ pair\n") != std::string::npos);
    check("copy_written", out.find(".subckt amp_b in out vdd vss\n") != std::string::npos && out.find(".ends amp_b") != std::string::npos);
    check("in_place", out.find(".subckt other a b\nN9 a b b b nmos_lvt nfin=2 delvtrand=") != std::string::npos);
    check("comment_after_value", out.find("nfin=4 delvtrand=") != std::string::npos && out.find(" $ pair") != std::string::npos);
    const double a1 = shift_of(devices, "amp_a", "n1"), b1 = shift_of(devices, "amp_b", "n1");
    check("copies_differ", a1 != b1);
    check("scaled_by_fins", unit::near(a1, 0.015 / 2 * measure::fixed_gaussian(5, "amp_a.n1"), 1e-15));
    check("one_fin_full_sigma", unit::near(shift_of(devices, "amp_a", "n2"), 0.015 * measure::fixed_gaussian(5, "amp_a.n2"), 1e-15));
    check("resistor_untouched", out.find("R1 out vdd 1k delvtrand") == std::string::npos);

    // SPREAD OVER MANY COPIES
    std::string many = "amp=";
    for (int k = 0; k < 2000; ++k)
        many += (k ? ",c" : "c") + std::to_string(k);
    std::vector<measure::MismatchDevice> spread;
    measure::apply_mismatch(cell, 1, 0.015, measure::parse_mismatch_cells(many), spread);
    double four = 0, one = 0;
    int n4 = 0, n1 = 0;
    for (const auto& d : spread) {
        if (d.fins == 4) { four += d.delvtrand * d.delvtrand; ++n4; }
        if (d.fins == 1) { one += d.delvtrand * d.delvtrand; ++n1; }
    }
    check("sigma_four_fins", std::fabs(std::sqrt(four / n4) / 0.0075 - 1) < 0.06);
    check("sigma_one_fin", std::fabs(std::sqrt(one / n1) / 0.015 - 1) < 0.06);

    std::vector<measure::MismatchDevice> none;

    // NESTED SUBCIRCUITS
    // Two instances of one stack inside a mismatched cell, one of them nesting a pair
    const char* stacked = ".subckt pair d g s\n"
                          "N1 d g m s nmos_lvt nfin=4\n"
                          "N2 m g s s nmos_lvt nfin=1\n"
                          ".ends pair\n"
                          ".subckt stack d g s\n"
                          "Xp d g m pair\n"
                          "N3 m g s s nmos_lvt nfin=9\n"
                          ".ends stack\n"
                          ".subckt loop a b vss\n"
                          "Xla a a vss stack $ diode\n"
                          "Xlb b a vss stack m=1\n"
                          "N4 a b vss vss nmos_lvt nfin=16\n"
                          ".ends loop\n";
    std::vector<measure::MismatchDevice> tree;
    const auto nest = measure::apply_mismatch(stacked, 11, 0.015, measure::parse_mismatch_cells("loop"), tree);
    check("nested_count", tree.size() == 7);
    check("nested_top_key", unit::near(shift_of(tree, "loop", "n4"), 0.015 / 4 * measure::fixed_gaussian(11, "loop.n4"), 1e-15));
    check("nested_path_key", unit::near(shift_of(tree, "loop__xla", "n3"), 0.015 / 3 * measure::fixed_gaussian(11, "loop.xla.n3"), 1e-15));
    check("nested_two_deep", unit::near(shift_of(tree, "loop__xlb__xp", "n1"), 0.015 / 2 * measure::fixed_gaussian(11, "loop.xlb.xp.n1"), 1e-15));
    check("nested_instances_differ", shift_of(tree, "loop__xla", "n3") != shift_of(tree, "loop__xlb", "n3"));
    check("nested_line_renamed", nest.find("Xla a a vss loop__xla $ diode\n") != std::string::npos);
    check("nested_params_kept", nest.find("Xlb b a vss loop__xlb m=1\n") != std::string::npos);
    check("nested_copy_written", nest.find(".subckt loop__xlb__xp d g s\n") != std::string::npos && nest.find(".ends loop__xla\n") != std::string::npos);
    check("nested_inner_renamed", nest.find("Xp d g m loop__xla__xp\n") != std::string::npos);
    check("nested_original_kept", nest.find(".subckt stack d g s\nXp d g m pair\nN3 m g s s nmos_lvt nfin=9\n.ends stack\n") != std::string::npos);
    check("nested_undefined", unit::throws_with([&] { measure::apply_mismatch(".subckt x a\nX1 a a nokit\n.ends\n", 1, 0.015, measure::parse_mismatch_cells("x"), none); }, "not in the netlist"));
    check("nested_no_name", unit::throws_with([&] { measure::apply_mismatch(".subckt x a\nX1 a\n.ends\n", 1, 0.015, measure::parse_mismatch_cells("x"), none); }, "names no subcircuit"));
    check("nested_loop", unit::throws_with([&] { measure::apply_mismatch(".subckt x a\nX1 a x\n.ends\n", 1, 0.015, measure::parse_mismatch_cells("x"), none); }, "nest more than"));

    // BAD INPUTS
    check("missing_cell", unit::throws_with([&] { measure::apply_mismatch(cell, 1, 0.015, measure::parse_mismatch_cells("nokit"), none); }, "not in the netlist"));
    check("no_nfin", unit::throws_with([&] { measure::apply_mismatch(".subckt x a\nN1 a a a a nmos_lvt\n.ends\n", 1, 0.015, measure::parse_mismatch_cells("x"), none); }, "no nfin"));
    check("garbled_nfin", unit::throws_with([&] { measure::apply_mismatch(".subckt x a\nN1 a a a a nmos_lvt nfin=4x\n.ends\n", 1, 0.015, measure::parse_mismatch_cells("x"), none); }, "whole nfin"));
    check("twice", unit::throws_with([&] { measure::apply_mismatch(".subckt x a\nN1 a a a a nmos_lvt nfin=4 delvtrand=0.01\n.ends\n", 1, 0.015, measure::parse_mismatch_cells("x"), none); }, "already"));
    check("unclosed", unit::throws_with([&] { measure::apply_mismatch(".subckt x a\n.subckt y b\n.ends\n", 1, 0.015, measure::parse_mismatch_cells("x"), none); }, "opens inside"));
    check("negative_sigma", unit::throws_with([&] { measure::apply_mismatch(cell, 1, -1, measure::parse_mismatch_cells("amp"), none); }, "sigma"));
    check("empty_copies", unit::throws_with([] { measure::parse_mismatch_cells("amp="); }, "no copies"));
    return unit::failures ? 1 : 0;
}
