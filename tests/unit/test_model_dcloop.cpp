#include "model/dcloop.h"
#include "model/frontend.h"
#include "model/link.h"
#include "model/pattern.h"
#include "model/synthetic.h"
#include "model/tables.h"

#include "check.h"

#include <cmath>
#include <complex>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include <unistd.h>

namespace {

using unit::check;
using unit::near;
using unit::throws_with;
namespace fs = std::filesystem;

const double ns = 1e-9;
const double ua = 1e-6;

model::LoopTable constant_loop(double tau)
{
    model::LoopTable table;
    table.fast = {tau, tau};
    table.mid = {10 * tau, 10 * tau};
    table.normal = {50 * tau, 50 * tau};
    return table;
}

// A corner's time constants and settles as the characterisation gives them
model::LoopTable measured_loop(model::LoopTimes fast, model::LoopTimes mid, model::LoopTimes normal, double settle_100ua,
                               double settle_500ua)
{
    model::LoopTable table;
    table.fast = fast;
    table.mid = mid;
    table.normal = normal;
    table.settle_100ua = settle_100ua;
    table.settle_500ua = settle_500ua;
    return table;
}

std::string fresh_tables(const std::string& name)
{
    const fs::path folder = fs::temp_directory_path() / ("girta_test_dcloop_" + std::to_string(::getpid()) + "_" + name);
    fs::remove_all(folder);
    model::write_synthetic_tables(folder.string());
    return folder.string();
}

// Replaces the line that starts with `name` by `line`, or drops it when `line` is empty
void replace_line(const std::string& path, const std::string& name, const std::string& line)
{
    std::ifstream in(path);
    std::stringstream out;
    bool found = false;
    for (std::string text; std::getline(in, text);) {
        if (text.rfind(name, 0) == 0) {
            found = true;
            if (!line.empty())
                out << line << "\n";
            continue;
        }
        out << text << "\n";
    }
    if (!found)
        throw std::runtime_error("test setup: no line " + name + " in " + path);
    std::ofstream(path) << out.str();
}

}  // namespace

int main()
{
    // SETTLE, KNOWN ANSWER
    // tau 20 ns and a 50 uA limit: the 100 uA step slews 50 uA at 2.5 uA/ns (20 ns), then falls
    // from 50 to 5 uA (20 ln 10 ns); the 500 uA step slews 450 uA (180 ns) first.
    {
        const model::DcLoop loop(constant_loop(20 * ns), model::LoopLimit{50 * ua, 10 * ns});
        const double tail = 20 * ns * std::log(10.0);
        std::printf("  settle %.3f and %.3f ns\n", loop.settle(100 * ua) / ns, loop.settle(500 * ua) / ns);
        check("settle_100ua_known", near(loop.settle(100 * ua), 10 * ns + 20 * ns + tail, 0.01 * ns));
        check("settle_500ua_known", near(loop.settle(500 * ua), 10 * ns + 180 * ns + tail, 0.01 * ns));
        check("slew_rate_known", near(loop.advance(0.0, 500 * ua, 40 * ns, model::LoopMode::fast), 100 * ua, 0.01 * ua));
        check("slew_falling", near(loop.advance(500 * ua, 0.0, 40 * ns, model::LoopMode::fast), 400 * ua, 0.01 * ua));
        check("mid_mode_does_not_slew", near(loop.advance(0.0, 500 * ua, 40 * ns, model::LoopMode::mid),
                                             500 * ua * (1.0 - std::exp(-0.2)), 0.01 * ua));
    }

    // FIT
    {
        model::LoopTable table = constant_loop(20 * ns);
        const double tail = 20 * ns * std::log(10.0);
        table.settle_100ua = 10 * ns + 20 * ns + tail;
        table.settle_500ua = 10 * ns + 180 * ns + tail;
        const model::DcLoop loop(table);
        std::printf("  fitted limit %.3f uA, dead time %.3f ns\n", loop.limit().error / ua, loop.limit().dead_time / ns);
        check("fit_limit_known", near(loop.limit().error, 50 * ua, 0.1 * ua));
        check("fit_dead_time_known", near(loop.limit().dead_time, 10 * ns, 0.02 * ns));
    }
    {
        // A peaking fast loop: the settles of a 10 ns loop with a 50 uA limit, no dead time, on a
        // table whose -3 dB time constant reads 20 ns. The fit halves the fast time constants.
        model::LoopTable table = constant_loop(20 * ns);
        const double tail = 10 * ns * std::log(10.0);
        table.settle_100ua = 10 * ns + tail;
        table.settle_500ua = 90 * ns + tail;
        const model::DcLoop loop(table);
        std::printf("  fitted fast scale %.4f, limit %.3f uA, dead time %.3f ns\n", loop.limit().fast_scale,
                    loop.limit().error / ua, loop.limit().dead_time / ns);
        check("fit_fast_scale_known", near(loop.limit().fast_scale, 0.5, 0.002));
        check("fit_scaled_limit_known", near(loop.limit().error, 50 * ua, 0.2 * ua));
        check("fit_scaled_dead_time_zero", loop.limit().dead_time < 0.05 * ns);
        check("fit_scale_fast_only", near(loop.tau(model::LoopMode::mid, 100 * ua), 200 * ns, 1e-3 * ns) &&
                                         near(loop.tau(model::LoopMode::fast, 100 * ua), 10 * ns, 0.05 * ns));
        check("fit_scaled_settles", near(loop.settle(100 * ua), table.settle_100ua, 0.05 * ns) &&
                                        near(loop.settle(500 * ua), table.settle_500ua, 0.05 * ns));
    }
    {
        model::LoopTable table = constant_loop(20 * ns);
        table.settle_100ua = 0.2 * ns;
        table.settle_500ua = 60 * ns;
        check("fit_settle_too_short_fails", throws_with([&] { model::DcLoop loop(table); }, "fit no fast time constant"));
    }
    {
        // The slow corner's settles on a loop twice as fast at 1 mA as at 100 uA
        model::LoopTable table = measured_loop({21.78 * ns, 9.08 * ns}, {600 * ns, 250 * ns}, {1817 * ns, 760 * ns},
                                               78.04 * ns, 111.42 * ns);
        const model::DcLoop loop(table);
        check("fit_reproduces_settles", near(loop.settle(100 * ua), 78.04 * ns, 0.02 * ns) &&
                                            near(loop.settle(500 * ua), 111.42 * ns, 0.02 * ns));
        table.settle_500ua = 45 * ns;
        check("fit_fails_when_settles_too_close", throws_with([&] { model::DcLoop{table}; }, "no slew limit fits"));
        table.settle_100ua = 40 * ns;
        table.settle_500ua = 111.42 * ns;
        const model::DcLoop quicker(table);
        check("fit_scales_when_quicker_than_tau", quicker.limit().fast_scale < 0.9 &&
                                                      near(quicker.settle(100 * ua), 40 * ns, 0.05 * ns) &&
                                                      near(quicker.settle(500 * ua), 111.42 * ns, 0.05 * ns));
    }
    {
        // The fast corner's settles on the folded fast path, 2.0 ns apart where the unlimited
        // first-order loop puts them 3.7 ns apart: the fast time constants shrink, the rest is
        // dead time, and both settles are met. Swapped, they fail.
        model::LoopTable table = measured_loop({2.463811 * ns, 2.367405 * ns}, {271.77 * ns, 113.31 * ns},
                                               {1071.62 * ns, 465.80 * ns}, 17.27321 * ns, 19.26519 * ns);
        const model::DcLoop loop(table);
        std::printf("  fast corner: scale %.4f, dead time %.3f ns\n", loop.limit().fast_scale, loop.limit().dead_time / ns);
        check("fit_closer_than_tau_scales", loop.limit().fast_scale < 0.7 && loop.limit().dead_time > 5 * ns);
        check("fit_closer_than_tau_settles", near(loop.settle(100 * ua), 17.27321 * ns, 0.05 * ns) &&
                                                 near(loop.settle(500 * ua), 19.26519 * ns, 0.05 * ns));
        std::swap(table.settle_100ua, table.settle_500ua);
        check("fit_closer_swapped_fails", throws_with([&] { model::DcLoop{table}; }, "no slew limit fits"));
    }

    // TIME CONSTANT BY SINK CURRENT
    {
        model::LoopTable table = constant_loop(20 * ns);
        table.mid = {400 * ns, 100 * ns};
        const model::DcLoop loop(table, model::LoopLimit{100 * ua, 0.0});
        check("tau_at_ends", near(loop.tau(model::LoopMode::mid, 100 * ua), 400 * ns, 1e-3 * ns) &&
                                 near(loop.tau(model::LoopMode::mid, 1e-3), 100 * ns, 1e-3 * ns));
        check("tau_power_law_midway", near(loop.tau(model::LoopMode::mid, std::sqrt(1e-4 * 1e-3)), 200 * ns, 1e-3 * ns));
        check("tau_held_outside", loop.tau(model::LoopMode::mid, 30 * ua) == loop.tau(model::LoopMode::mid, 100 * ua) &&
                                      loop.tau(model::LoopMode::mid, 3e-3) == loop.tau(model::LoopMode::mid, 1e-3));
        check("tau_mode_chosen", near(loop.tau(model::LoopMode::normal, 500 * ua), 1000 * ns, 1e-3 * ns));
    }

    // SEED STEPS
    {
        model::LoopTable table = constant_loop(20 * ns);
        table.seeds = {model::SeedStep{8 * ua, 2 * ua, 12 * ua, -4 * ua}};
        const model::DcLoop loop(table, model::LoopLimit{100 * ua, 0.0});
        check("step_at_100ua", loop.step(model::LoopMode::fast, 1, 100 * ua) == 8 * ua &&
                                   loop.step(model::LoopMode::mid, 1, 100 * ua) == 2 * ua);
        check("step_linear_in_mean", near(loop.step(model::LoopMode::fast, 1, 550 * ua), 10 * ua, 1e-6 * ua) &&
                                         near(loop.step(model::LoopMode::mid, 1, 1e-3), -4 * ua, 1e-6 * ua));
        check("step_none_in_normal_or_seed_0",
              loop.step(model::LoopMode::normal, 1, 100 * ua) == 0.0 && loop.step(model::LoopMode::fast, 0, 100 * ua) == 0.0);
        check("step_unknown_seed_fails", throws_with([&] { loop.step(model::LoopMode::fast, 2, 100 * ua); }, "no DC-loop seed 2"));
    }

    // STEPS IN THE LINK
    // A flat input leaves the sink at the mean plus each mode's step, so the DC error at the
    // slicer is -zt_mid times the step.
    {
        model::Tables tables;
        for (int k = 0; k <= 5000; ++k) {
            tables.zt.frequency.push_back(k * 20e6);
            tables.zt.value.emplace_back(1000.0, 0.0);
        }
        tables.zt_mid = 1000.0;
        tables.period = 160e-12;
        model::LoopTable table = constant_loop(20 * ns);
        table.seeds = {model::SeedStep{8 * ua, -3 * ua, 8 * ua, -3 * ua}};
        tables.dc_loop = model::DcLoop(table, model::LoopLimit{100 * ua, 0.0});
        const model::Frontend frontend(tables.zt);
        model::TransmitterSettings tx;
        tx.pp = 0.0;
        model::Transmitter transmitter(tx);
        model::ReceiverSettings rx;
        rx.noise = false;
        rx.dc_seed = 1;
        model::Link link(tables, frontend, transmitter, rx);
        link.set_sink(tx.mean);
        model::Controls controls;
        controls.fast = true;
        for (int i = 0; i < 1000; ++i)
            link.step(controls);
        check("fast_step_sign", near(link.sink() - tx.mean, 8 * ua, 0.01 * ua) && near(link.dc_error(), -8e-3, 1e-5));
        controls.fast = false;
        controls.mid = true;
        for (int i = 0; i < 20000; ++i)
            link.step(controls);
        check("mid_step_sign", near(link.sink() - tx.mean, -3 * ua, 0.01 * ua) && near(link.dc_error(), 3e-3, 1e-5));
        controls.fast = true;
        link.step(controls);
        check("fast_overrides_mid", link.sink() - tx.mean > -3 * ua + 0.1 * ua);
    }

    // TABLES
    {
        const std::string folder = fresh_tables("good");
        const model::Tables tables = model::read_tables(folder);
        const model::DcLoop& loop = tables.dc_loop;
        check("synthetic_fit_returns_its_limit", near(loop.limit().error, 100 * ua, 0.5 * ua) &&
                                                     near(loop.limit().dead_time, 5 * ns, 0.05 * ns));
        fs::remove_all(folder);
    }
    for (const std::string name : {"tau_mid_1ma_s", "settle_500ua_ns", "tau_fast_1ma_s"}) {
        const std::string folder = fresh_tables("missing");
        replace_line(folder + "/dcloop.txt", name, "");
        check("missing_" + name + "_fails", throws_with([&] { model::read_tables(folder); }, "dcloop.txt: no value named " + name));
        fs::remove_all(folder);
    }
    {
        const std::string folder = fresh_tables("seeds");
        fs::remove(folder + "/dcseeds.txt");
        check("missing_dcseeds_fails", throws_with([&] { model::read_tables(folder); }, "dcseeds.txt: cannot open"));
        fs::remove_all(folder);
    }
    {
        const std::string folder = fresh_tables("seed_key");
        replace_line(folder + "/dcseeds.txt", "seed_2_mid_1ma_a", "");
        check("missing_seed_step_fails", throws_with([&] { model::read_tables(folder); }, "no value named seed_2_mid_1ma_a"));
        fs::remove_all(folder);
    }
    {
        const std::string folder = fresh_tables("seed_count");
        replace_line(folder + "/dcseeds.txt", "seeds", "seeds = 3");
        check("short_seed_list_fails", throws_with([&] { model::read_tables(folder); }, "no value named seed_3_fast_100ua_a"));
        replace_line(folder + "/dcseeds.txt", "seeds", "seeds = 1");
        check("extra_seed_fails", throws_with([&] { model::read_tables(folder); }, "seed_2_fast_100ua_a is not a step of seeds 1 to 1"));
        replace_line(folder + "/dcseeds.txt", "seeds", "seeds = 1.5");
        check("fractional_seed_count_fails", throws_with([&] { model::read_tables(folder); }, "whole number"));
        fs::remove_all(folder);
    }
    {
        const std::string folder = fresh_tables("garbled");
        replace_line(folder + "/dcseeds.txt", "seed_1_fast_1ma_a", "seed_1_fast_1ma_a = 10 uA");
        check("garbled_seed_step_fails", throws_with([&] { model::read_tables(folder); }, "seed_1_fast_1ma_a is not a number"));
        fs::remove_all(folder);
    }

    // PRBS31 START PHASE
    {
        model::Prbs31 sequence;
        std::string stepped, jumped;
        for (int n = 0; n < 100000; ++n)
            sequence.next();
        for (int n = 0; n < 100; ++n)
            stepped += char('0' + sequence.next());
        model::BitSource source(model::Pattern::prbs31, {}, 100000);
        for (int n = 0; n < 100; ++n)
            jumped += char('0' + source.next());
        check("prbs31_phase_matches_stepping", stepped == jumped);
        check("prbs31_phase_wraps", model::prbs31_window(0x7fffffffull + 12345) == model::prbs31_window(12345) &&
                                        model::prbs31_window(0) == 0x7fffffffu);
        check("prbs31_phase_moves", model::prbs31_window(1) != model::prbs31_window(0));
    }

    return unit::failures ? 1 : 0;
}
