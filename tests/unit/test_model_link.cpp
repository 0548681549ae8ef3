#include "measure/eye.h"
#include "measure/prbs.h"
#include "model/frontend.h"
#include "model/link.h"
#include "model/tables.h"

#include "check.h"

#include <cmath>
#include <complex>
#include <vector>

namespace {

using unit::check;
const double pi = 3.14159265358979323846;

// ramp t u(t) through 1 / (1 + s tau)
double ramp_low_pass(double t, double tau) { return t <= 0.0 ? 0.0 : t - tau * (1.0 - std::exp(-t / tau)); }

// Tables of a first-order front end, ideal clock path and no offsets
model::Tables first_order(double resistance, double tau)
{
    model::Tables tables;
    for (int k = 0; k <= 5000; ++k) {
        const double f = k * 20e6;
        tables.zt.frequency.push_back(f);
        tables.zt.value.push_back(resistance / std::complex<double>(1.0, 2.0 * pi * f * tau));
    }
    tables.zt_mid = resistance;
    tables.noise_vrms = 2e-3;
    model::LoopTable loop;
    loop.fast = {20e-9, 20e-9};
    // First order in effect: the zero cancels the lag and the error poles are 20 ps.
    loop.fast_loop_100ua = {1.0 / 20e-9, 1e-9, 1e-9, 20e-12, 20e-12};
    loop.fast_loop_1ma = loop.fast_loop_100ua;
    loop.mid = {150e-9, 150e-9};
    loop.normal = {500e-9, 500e-9};
    loop.preset_sink = 30e-6;
    tables.dc_loop = model::DcLoop(loop, model::LoopLimit{1.0, 0.0});
    for (int code = -31; code <= 31; ++code)
        tables.trim_shift[static_cast<std::size_t>(code + 31)] = 1.5e-3 * code;
    tables.aperture = 5e-12;
    for (int code = 0; code < 64; ++code)
        tables.pi[static_cast<std::size_t>(code)] = 100e-12 + 2.5e-12 * code;
    tables.tin = 62.5e-12;
    tables.period = 160e-12;
    return tables;
}

// Ramp-step response of resistance / (1 + s tau) to a 20 ps edge
double analytic_step(double t, double resistance, double tau)
{
    return resistance * (ramp_low_pass(t, tau) - ramp_low_pass(t - 20e-12, tau)) / 20e-12;
}

}  // namespace

int main()
{
    const double resistance = 1000.0;
    const double tau = 1.0 / (2.0 * pi * 6e9);
    const model::Tables tables = first_order(resistance, tau);
    const model::Frontend frontend(tables.zt);

    // STEP RESPONSE
    check("step_settles_to_zt_mid", unit::near(frontend.settled(), resistance, 1e-9) &&
                                        unit::near(frontend.step_response(frontend.span() - 1e-12), resistance, 0.5));
    {
        double worst = 0.0;
        for (double t = -50e-12; t < 500e-12; t += 1e-12)
            worst = std::max(worst, std::fabs(frontend.step_response(t) - analytic_step(t, resistance, tau)));
        check("step_matches_first_order", worst < 0.002 * resistance);
    }

    // PULSE-RESPONSE EYE WITH ZERO NOISE
    {
        model::TransmitterSettings tx;
        tx.pattern = model::Pattern::prbs7;
        tx.t0 = 0.8e-9;
        model::Transmitter transmitter(tx);
        model::ReceiverSettings rx;
        rx.noise = false;
        model::Link link(tables, frontend, transmitter, rx);

        std::vector<double> samples, expected, doubled;
        const auto bits = measure::prbs7(400);
        const int code = 20;
        for (long n = 20; n < 20 + 127; ++n)
            for (model::Slicer slicer : {model::d0, model::d1}) {
                const double at = link.instant(slicer, n, code);
                samples.push_back(link.signal(at, tx.mean));
                double sum = 0.0, wrong = 0.0;
                int previous = -1;
                for (std::size_t k = 0; k < bits.size(); ++k) {
                    const double level = bits[k] ? 1.0 : -1.0;
                    const double change = 0.5 * tx.pp * (previous < 0 ? level : level - (previous ? 1.0 : -1.0));
                    sum += change * analytic_step(at - tx.t0 - double(k) * tx.ui, resistance, tau);
                    wrong += change * analytic_step(at - tx.t0 - double(k) * tx.ui, resistance, 2.0 * tau);
                    previous = bits[k];
                }
                expected.push_back(sum);
                doubled.push_back(wrong);
            }
        const auto period = measure::prbs7(measure::prbs7_period);
        const double model_eye = measure::eye_height(samples, period).height;
        const double known_eye = measure::eye_height(expected, period).height;
        const double slow_eye = measure::eye_height(doubled, period).height;
        std::printf("  eye %.3f mV, analytic %.3f mV, with tau doubled %.3f mV\n", model_eye * 1e3, known_eye * 1e3,
                    slow_eye * 1e3);
        check("eye_matches_analytic_within_1pct", std::fabs(model_eye / known_eye - 1.0) < 0.01);
        check("eye_check_sees_double_tau", std::fabs(slow_eye / known_eye - 1.0) > 0.05);
        check("eye_open_and_sized", known_eye > 50e-3 && known_eye < 100e-3);
    }

    // SAMPLING INSTANTS
    {
        model::TransmitterSettings tx;
        model::Transmitter transmitter(tx);
        model::Link link(tables, frontend, transmitter, model::ReceiverSettings{});
        const double ps = 1e-12;
        check("instant_d0", unit::near(link.instant(model::d0, 2, 10), 512.5 * ps, 1e-3 * ps));
        check("instant_d1_half_period_later", unit::near(link.instant(model::d1, 2, 10), 592.5 * ps, 1e-3 * ps));
        check("instant_e0_between_d0_and_d1", unit::near(link.instant(model::e0, 2, 10), 552.5 * ps, 1e-3 * ps));
        check("instant_e1_after_d1", unit::near(link.instant(model::e1, 2, 10), 632.5 * ps, 1e-3 * ps));
        check("instant_edge_code_wraps", unit::near(link.instant(model::e0, 2, 50) - link.instant(model::d0, 2, 50), 40 * ps, 1e-3 * ps));
        check("instant_edge_offset", unit::near(link.instant(model::e1, 2, 10, 4), link.instant(model::e1, 2, 14), 1e-3 * ps) &&
                                         unit::near(link.instant(model::d1, 2, 10, 4), link.instant(model::d1, 2, 10), 1e-3 * ps));
        check("instant_higher_code_later", link.instant(model::d0, 0, 11) > link.instant(model::d0, 0, 10));
        check("instant_unwrapped_code", unit::near(link.instant(model::d0, 0, 67) - link.instant(model::d0, 0, 3), 160 * ps, 1e-3 * ps) &&
                                            unit::near(link.instant(model::d0, 0, -1), link.instant(model::d0, 0, 63) - 160 * ps, 1e-3 * ps));
    }

    // STREAM ORDER
    {
        // Offsets pin each slicer's decision, so each one's place in the cycle shows.
        model::TransmitterSettings tx;
        tx.pp = 0.0;
        model::Transmitter transmitter(tx);
        model::ReceiverSettings rx;
        rx.noise = false;
        rx.extra_offset = {1.0, -1.0, -1.0, 1.0};
        model::Link link(tables, frontend, transmitter, rx);
        model::Controls controls;
        controls.preset = true;
        const model::Cycle cycle = link.step(controls);
        bool data = true, edge = true;
        for (int k = 0; k < 8; ++k) {
            data = data && cycle.data[static_cast<std::size_t>(k)] == (k % 2);
            edge = edge && cycle.edge[static_cast<std::size_t>(k)] == 1 - (k % 2);
        }
        check("stream_d0_even_d1_odd", data);
        check("stream_e0_even_e1_odd", edge);
    }

    // DC LOOP
    {
        check("dc_loop_step_one_tau", unit::near(tables.dc_loop.advance(0.0, 100e-6, 20e-9, model::LoopMode::fast),
                                                 100e-6 * (1 - std::exp(-1.0)), 0.2e-6));
        model::TransmitterSettings tx;
        model::Transmitter transmitter(tx);
        model::ReceiverSettings rx;
        rx.noise = false;
        model::Link link(tables, frontend, transmitter, rx);
        model::Controls controls;
        controls.fast = true;
        const long per_tau = std::lround(20e-9 / (4 * tables.period));
        for (long i = 0; i < per_tau; ++i)
            link.step(controls);
        // PRBS31 from its seed starts with ones, so the average is read over one tau of its bits.
        double average = 0.0;
        for (long k = 0; k < per_tau * 8; ++k)
            average += transmitter.level(k);
        average /= double(per_tau * 8);
        check("dc_loop_fast_tau", std::fabs(link.sink() / (average * (1 - std::exp(-1.0))) - 1.0) < 0.02);

        controls.fast = false;
        const double before = link.sink();
        for (long i = 0; i < per_tau; ++i)
            link.step(controls);
        check("dc_loop_normal_is_slower", link.sink() - before < 0.1 * (average - before));

        controls.preset = true;
        link.step(controls);
        check("dc_loop_preset_holds", link.sink() == 30e-6);
        check("dc_error_sign", link.signal(1e-6, 30e-6) - link.data_signal(1e-6) > 0.0 &&
                                   unit::near(link.signal(1e-6, 30e-6) - link.data_signal(1e-6), resistance * 70e-6, 1e-9));
    }

    // MUTE AND NOISE
    {
        model::TransmitterSettings tx;
        model::Transmitter transmitter(tx);
        model::ReceiverSettings rx;
        model::Link link(tables, frontend, transmitter, rx);
        model::Controls controls;
        controls.mute = true;
        long ones = 0, samples = 0;
        for (int i = 0; i < 2000; ++i) {
            const model::Cycle cycle = link.step(controls);
            for (int k = 0; k < 8; ++k)
                ones += cycle.data[static_cast<std::size_t>(k)] + cycle.edge[static_cast<std::size_t>(k)];
            samples += 16;
        }
        check("mute_gives_balanced_noise", std::fabs(double(ones) / double(samples) - 0.5) < 0.02);

        model::Gaussian first(7), second(7);
        double square = 0.0;
        bool same = true;
        for (int i = 0; i < 100000; ++i) {
            const double value = first.next();
            same = same && value == second.next();
            square += value * value;
        }
        check("noise_repeatable", same);
        check("noise_unit_rms", std::fabs(std::sqrt(square / 100000) - 1.0) < 0.01);
    }

    // MOVED RANDOM STREAMS
    {
        std::vector<double> draws;
        model::Gaussian plain(11);
        for (int i = 0; i < 12; ++i)
            draws.push_back(plain.next());
        auto from = [](std::int64_t skip, int count) {
            model::Gaussian moved(11);
            moved.skip(skip);
            std::vector<double> values;
            for (int i = 0; i < count; ++i)
                values.push_back(moved.next());
            return values;
        };
        check("skip_even", from(6, 4) == std::vector<double>(draws.begin() + 6, draws.begin() + 10));
        check("skip_odd", from(5, 4) == std::vector<double>(draws.begin() + 5, draws.begin() + 9));
        const std::vector<double> back = from(-3, 7);
        check("skip_back_odd", std::vector<double>(back.begin() + 3, back.end()) ==
                                   std::vector<double>(draws.begin(), draws.begin() + 4));
        const std::vector<double> back_even = from(-4, 6);
        check("skip_back_even", std::vector<double>(back_even.begin() + 4, back_even.end()) ==
                                    std::vector<double>(draws.begin(), draws.begin() + 2));
        check("skip_not_the_other_way", from(-3, 1)[0] != draws[3] && from(3, 1)[0] != draws[0]);
        model::Gaussian half(11);
        half.next();
        check("skip_mid_pair_fails", unit::throws_with([&] { half.skip(2); }, "middle of a pair"));

        // Bit k of a transmitter moved back by 5 draws carries bit k - 5's jitter
        model::TransmitterSettings tx;
        tx.rj = 1e-12;
        model::Transmitter base(tx);
        tx.jitter_skip = -5;
        model::Transmitter moved(tx);
        check("jitter_skip_back", unit::near(moved.start(9) - moved.nominal(9), base.start(4) - base.nominal(4), 1e-20) &&
                                      unit::near(moved.start(5) - moved.nominal(5), base.start(0) - base.nominal(0), 1e-20) &&
                                      !unit::near(moved.start(4) - moved.nominal(4), base.start(4) - base.nominal(4), 1e-20));

        // Muted decisions depend on the noise alone, so cycle 3 of one stream is cycle 0 of the
        // stream moved on by three cycles, and cycle 0 of one moved back by two is cycle 2 of it
        model::Controls controls;
        controls.mute = true;
        auto decisions = [&](std::int64_t skip, int cycles) {
            model::Transmitter transmitter(model::TransmitterSettings{});
            model::ReceiverSettings rx;
            rx.noise_skip = skip;
            model::Link link(tables, frontend, transmitter, rx);
            std::vector<int> seen;
            for (int i = 0; i < cycles; ++i) {
                const model::Cycle cycle = link.step(controls);
                seen.insert(seen.end(), cycle.data.begin(), cycle.data.end());
                seen.insert(seen.end(), cycle.edge.begin(), cycle.edge.end());
            }
            return seen;
        };
        const std::vector<int> plain_cycles = decisions(0, 8);
        const std::vector<int> ahead = decisions(3 * model::Link::draws_per_cycle, 1);
        const std::vector<int> behind = decisions(-2 * model::Link::draws_per_cycle, 3);
        check("noise_skip_ahead", ahead == std::vector<int>(plain_cycles.begin() + 48, plain_cycles.begin() + 64));
        check("noise_skip_behind", std::vector<int>(behind.begin() + 32, behind.end()) ==
                                       std::vector<int>(plain_cycles.begin(), plain_cycles.begin() + 16));
        check("noise_skip_not_repeating", ahead != std::vector<int>(plain_cycles.begin(), plain_cycles.begin() + 16));
    }

    return unit::failures ? 1 : 0;
}
