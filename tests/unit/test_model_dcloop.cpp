#include "model/dcloop.h"
#include "model/frontend.h"
#include "model/link.h"
#include "model/loopfit.h"
#include "model/pattern.h"
#include "model/synthetic.h"
#include "model/tables.h"

#include "check.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <complex>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include <unistd.h>

namespace {

using unit::check;
using unit::near;
using unit::throws_with;
namespace fs = std::filesystem;
using Complex = std::complex<double>;

const double ns = 1e-9;
const double ua = 1e-6;
const double pi = 3.14159265358979323846;

// Near the ss corner's fits at 100 uA and 1 mA
const model::FastLoop ss_100ua{1.364e8, 11.1e-9, 3.92e-9, 0.54e-9, 0.54e-9};
const model::FastLoop ss_1ma{3.10e8, 10.5e-9, 3.8e-9, 0.36e-9, 0.83e-9};

model::LoopTable loop_table(const model::FastLoop& low, const model::FastLoop& high)
{
    model::LoopTable table;
    table.fast = {20 * ns, 10 * ns};
    table.mid = {200 * ns, 200 * ns};
    table.normal = {1000 * ns, 1000 * ns};
    table.fast_loop_100ua = low;
    table.fast_loop_1ma = high;
    return table;
}

std::string scratch(const std::string& name)
{
    return (fs::temp_directory_path() / ("girta_test_dcloop_" + std::to_string(::getpid()) + "_" + name)).string();
}

std::string fresh_tables(const std::string& name)
{
    const std::string folder = scratch(name);
    fs::remove_all(folder);
    model::write_synthetic_tables(folder);
    return folder;
}

// H = L / (1 + L) of `loop` times `extra`, 40 points a decade from 100 kHz to 10 GHz
std::string write_response(const std::string& name, const model::FastLoop& loop, double delay = 0.0)
{
    const std::string path = scratch(name);
    std::ofstream out(path);
    out << " frequency re im\n";
    char line[96];
    for (int k = 0; k <= 200; ++k) {
        const double f = 1e5 * std::pow(10.0, k / 40.0);
        const Complex s(0.0, 2.0 * pi * f);
        const Complex open = loop.gain * (1.0 + s * loop.zero) /
                             (s * (1.0 + s * loop.lag) * (1.0 + s * loop.first) * (1.0 + s * loop.second)) *
                             std::exp(-s * delay);
        const Complex value = open / (1.0 + open);
        std::snprintf(line, sizeof line, " %.10e %.10e %.10e\n", f, value.real(), value.imag());
        out << line;
    }
    return path;
}

// STEP RESPONSE, CLOSED FORM
// H(s) = N / Q with N = K (1 + s tz) and Q = s (1 + s tp)(1 + s t1)(1 + s t2) + N, in ns. The step
// response is 1 + sum over the roots p of Q of N(p) e^(p t) / (p Q'(p)).
class ClosedLoopStep {
public:
    explicit ClosedLoopStep(const model::FastLoop& loop)
    {
        const double k = loop.gain * ns, tz = loop.zero / ns, tp = loop.lag / ns, t1 = loop.first / ns, t2 = loop.second / ns;
        // s (1 + a s + b s^2 + c s^3) + k (1 + tz s), highest power first
        const double a = tp + t1 + t2, b = tp * t1 + tp * t2 + t1 * t2, c = tp * t1 * t2;
        q_ = {c, b, a, 1.0 + k * tz, k};
        n_ = {k * tz, k};
        roots();
    }

    double at(double t) const
    {
        Complex sum = 1.0;
        for (const Complex& p : roots_)
            sum += value(n_, p) * std::exp(p * (t / ns)) / (p * slope(p));
        return sum.real();
    }

private:
    static Complex value(const std::vector<double>& coefficients, Complex s)
    {
        Complex sum = 0.0;
        for (double coefficient : coefficients)
            sum = sum * s + coefficient;
        return sum;
    }

    Complex slope(Complex s) const
    {
        Complex sum = 0.0;
        const std::size_t degree = q_.size() - 1;
        for (std::size_t i = 0; i < degree; ++i)
            sum = sum * s + q_[i] * double(degree - i);
        return sum;
    }

    // Durand-Kerner on the monic polynomial
    void roots()
    {
        const std::size_t degree = q_.size() - 1;
        std::vector<double> monic;
        for (double coefficient : q_)
            monic.push_back(coefficient / q_.front());
        roots_.clear();
        for (std::size_t i = 0; i < degree; ++i)
            roots_.push_back(std::pow(Complex(0.4, 0.9), double(i)));
        for (int iteration = 0; iteration < 500; ++iteration)
            for (std::size_t i = 0; i < degree; ++i) {
                Complex denominator = 1.0;
                for (std::size_t j = 0; j < degree; ++j)
                    if (j != i)
                        denominator *= roots_[i] - roots_[j];
                roots_[i] -= value(monic, roots_[i]) / denominator;
            }
    }

    std::vector<double> q_, n_;
    std::vector<Complex> roots_;
};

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

bool parameters_near(const model::FastLoop& fitted, const model::FastLoop& known, double share)
{
    return near(fitted.gain, known.gain, share * known.gain) && near(fitted.zero, known.zero, share * known.zero) &&
           near(fitted.lag, known.lag, share * known.lag) && near(fitted.first, known.first, share * known.first) &&
           near(fitted.second, known.second, share * known.second);
}

void print_loop(const char* name, const model::LoopFit& fit)
{
    std::printf("  %s: K %.5g /s, tz %.4f ns, tp %.4f ns, t1 %.4f ns, t2 %.4f ns, rms %.4f\n", name, fit.loop.gain,
                fit.loop.zero / ns, fit.loop.lag / ns, fit.loop.first / ns, fit.loop.second / ns, fit.rms);
}

}  // namespace

int main()
{
    // FIT OF A KNOWN LOOP
    {
        const model::LoopFit equal = model::fit_loop(model::read_response(write_response("known_equal", ss_100ua)));
        const model::LoopFit unequal = model::fit_loop(model::read_response(write_response("known_unequal", ss_1ma)));
        print_loop("known 100 uA", equal);
        print_loop("known 1 mA", unequal);
        check("fit_recovers_equal_poles", parameters_near(equal.loop, ss_100ua, 0.01) && equal.rms < 1e-4);
        check("fit_recovers_unequal_poles", parameters_near(unequal.loop, ss_1ma, 0.01) && unequal.rms < 1e-4);
        check("fit_lag_is_slowest_pole", unequal.loop.lag > unequal.loop.second && unequal.loop.first < unequal.loop.second);
        fs::remove(scratch("known_equal"));
        fs::remove(scratch("known_unequal"));
    }

    // FIT OF THE SS SAMPLES
    // tests/fixtures/loop_fast_ss_*.txt are the rows from 1 MHz to 1 GHz, header kept, of the ss
    // corner's fast-mode ac run of the DC loop at 100 uA and 1 mA (h_100ua.txt and h_1ma.txt).
    {
        const model::Response low = model::read_response("tests/fixtures/loop_fast_ss_100ua.txt");
        const model::Response high = model::read_response("tests/fixtures/loop_fast_ss_1ma.txt");
        const model::LoopFit low_fit = model::fit_loop(low);
        const model::LoopFit high_fit = model::fit_loop(high);
        print_loop("ss 100 uA", low_fit);
        print_loop("ss 1 mA", high_fit);
        double worst = 0.0, worst_high = 0.0;
        for (std::size_t k = 0; k < low.frequency.size(); ++k)
            if (low.frequency[k] <= 1.001e9)
                worst = std::max(worst, std::abs(model::closed_loop(low_fit.loop, low.frequency[k]) - low.value[k]));
        for (std::size_t k = 0; k < high.frequency.size(); ++k)
            if (high.frequency[k] <= 1.001e9)
                worst_high = std::max(worst_high, std::abs(model::closed_loop(high_fit.loop, high.frequency[k]) - high.value[k]));
        std::printf("  ss fits: H within %.4f at 100 uA and %.4f at 1 mA up to 1 GHz\n", worst, worst_high);
        check("fit_ss_100ua_h_within_0.02", low.frequency.size() == 121 && worst < 0.02);
        check("fit_ss_1ma_h_within_0.06", worst_high < 0.06);
        check("fit_ss_parameters", parameters_near(low_fit.loop, {1.364e8, 11.14e-9, 3.92e-9, 0.5375e-9, 0.5375e-9}, 0.01) &&
                                       parameters_near(high_fit.loop, {3.10e8, 10.49e-9, 3.81e-9, 0.3626e-9, 0.834e-9}, 0.01));
        check("fit_ss_rms", near(low_fit.rms, 0.0163, 0.001) && near(high_fit.rms, 0.0276, 0.001));
    }

    // FIT FAILURES
    {
        const std::string delayed = write_response("delayed", ss_100ua, 2 * ns);
        // A loop with 2 ns of delay is of another shape: the fit is kept and its rms shows it.
        const model::LoopFit off = model::fit_loop(model::read_response(delayed));
        check("fit_beyond_bound_reported", off.rms > model::fit_rms_bound && std::isfinite(off.rms));
        fs::remove(delayed);

        model::Response sparse;
        for (int k = 0; k <= 10; ++k) {
            const double f = 1e6 * std::pow(10.0, k / 4.0);
            sparse.frequency.push_back(f);
            sparse.value.push_back(model::closed_loop(ss_100ua, f));
        }
        check("fit_too_few_points_fails", throws_with([&] { model::fit_loop(sparse); }, "11 points from 1 to 400 MHz"));
        sparse.value[3] = 1.0;
        check("fit_unity_h_fails", throws_with([&] { model::fit_loop(sparse); }, "gives no open loop"));
    }

    // SMALL-SIGNAL STEP
    // A 5 uA step down from rest at 100 uA keeps the sink at or under 100 uA, where the loop
    // holds its 100 uA values. The model runs in 640 ps cycles, as in the link.
    {
        const model::DcLoop loop(loop_table(ss_100ua, ss_1ma), model::LoopLimit{1.0, 0.0});
        const ClosedLoopStep exact(ss_100ua);
        const ClosedLoopStep doubled({2 * ss_100ua.gain, ss_100ua.zero, ss_100ua.lag, ss_100ua.first, ss_100ua.second});
        const double cycle = 0.64 * ns;
        model::FastState state;
        double sink = 100 * ua, worst = 0.0, doubled_worst = 0.0;
        for (int n = 1; n <= 64; ++n) {
            sink = loop.advance_fast(state, sink, 95 * ua, cycle);
            if (n == 3 || n == 8 || n == 16 || n == 32 || n == 64) {
                const double expected = 100 * ua - 5 * ua * exact.at(n * cycle);
                std::printf("  step at %.2f ns: model %.4f uA, closed form %.4f uA\n", n * cycle / ns, sink / ua, expected / ua);
                worst = std::max(worst, std::fabs(sink - expected));
                doubled_worst = std::max(doubled_worst, std::fabs(sink - (100 * ua - 5 * ua * doubled.at(n * cycle))));
            }
        }
        check("closed_form_starts_at_rest", near(exact.at(0.0), 0.0, 1e-9) && near(exact.at(500 * ns), 1.0, 1e-6));
        check("small_step_matches_closed_form", worst < 0.01 * 5 * ua);
        check("small_step_sees_doubled_gain", doubled_worst > 0.01 * 5 * ua);
        check("advance_from_rest_matches", near(loop.advance(100 * ua, 95 * ua, 10.24 * ns, model::LoopMode::fast),
                                                100 * ua - 5 * ua * exact.at(10.24 * ns), 0.01 * 5 * ua));
    }

    // SLEW LIMIT
    // The clamped error drives K (1 + s tz) / (s (1 + s tp)), whose impulse response is positive,
    // so the sink moves at most K E (T + (tz - tp)(1 - exp(-T / tp))) in T.
    {
        const double limit = 50 * ua, span = 20 * ns;
        const model::DcLoop loop(loop_table(ss_100ua, ss_100ua), model::LoopLimit{limit, 0.0});
        const double reach = ss_100ua.gain * limit * (span + (ss_100ua.zero - ss_100ua.lag) * (1.0 - std::exp(-span / ss_100ua.lag)));
        const double rising = loop.advance(100 * ua, 500 * ua, span, model::LoopMode::fast) - 100 * ua;
        const double falling = loop.advance(500 * ua, 100 * ua, span, model::LoopMode::fast) - 500 * ua;
        std::printf("  400 uA error over 20 ns: %.2f and %.2f uA, at most %.2f uA\n", rising / ua, falling / ua, reach / ua);
        check("slew_rise_within_limit", rising <= reach * (1.0 + 1e-9) && rising > 0.95 * reach);
        check("slew_fall_within_limit", -falling <= reach * (1.0 + 1e-9) && -falling > 0.95 * reach);
        model::FastState state;
        const double early = loop.advance_fast(state, 100 * ua, 500 * ua, 25 * ns);
        const double late = loop.advance_fast(state, early, 500 * ua, 5 * ns);
        check("slew_rate_is_k_times_limit", near((late - early) / (5 * ns), ss_100ua.gain * limit, 0.01 * ss_100ua.gain * limit));
        check("mid_mode_does_not_slew", near(loop.advance(0.0, 500 * ua, 40 * ns, model::LoopMode::mid),
                                             500 * ua * (1.0 - std::exp(-0.2)), 0.01 * ua));
    }

    // SETTLE, LAST EXIT FROM THE BAND
    // A loop of high gain rings through the band before it stays inside.
    {
        const model::FastLoop ringing{4e8, 10e-9, 4e-9, 0.5e-9, 0.6e-9};
        const model::DcLoop loop(loop_table(ringing, ringing), model::LoopLimit{1.0, 0.0});
        model::FastState state;
        double sink = 0.0, first_entry = -1.0, last_exit = 0.0;
        const double interval = 5e-12;
        for (int n = 1; n <= 40000; ++n) {
            sink = loop.advance_fast(state, sink, 100 * ua, interval);
            const bool inside = std::fabs(sink - 100 * ua) <= model::settle_band;
            if (inside && first_entry < 0.0)
                first_entry = n * interval;
            if (!inside)
                last_exit = n * interval;
        }
        std::printf("  ringing loop: first entry %.3f ns, last exit %.3f ns, settle %.3f ns\n", first_entry / ns, last_exit / ns,
                    loop.settle(100 * ua) / ns);
        check("settle_is_last_exit", last_exit > first_entry + 1 * ns && near(loop.settle(100 * ua), last_exit, 0.02 * ns));
    }

    // LIMIT FIT
    {
        model::LoopTable table = loop_table(ss_100ua, ss_1ma);
        for (const model::LoopLimit& known : {model::LoopLimit{60 * ua, 6 * ns}, model::LoopLimit{120 * ua, 2 * ns}}) {
            const model::DcLoop source(table, known);
            table.settle_100ua = source.settle(100 * ua);
            table.settle_500ua = source.settle(500 * ua);
            const model::DcLoop loop(table);
            std::printf("  settles %.3f and %.3f ns: limit %.3f uA, dead time %.3f ns\n", table.settle_100ua / ns,
                        table.settle_500ua / ns, loop.limit().error / ua, loop.limit().dead_time / ns);
            const std::string name = std::to_string(int(known.error / ua)) + "ua";
            check("fit_limit_" + name, near(loop.limit().error, known.error, 0.01 * known.error) &&
                                           near(loop.limit().dead_time, known.dead_time, 0.05 * ns));
            check("fit_settles_" + name, near(loop.settle(100 * ua), table.settle_100ua, 0.1 * ns) &&
                                             near(loop.settle(500 * ua), table.settle_500ua, 0.1 * ns));
        }
        table.settle_100ua = 40 * ns;
        table.settle_500ua = 41 * ns;
        // Settles closer than the unlimited loop's: no limit, the dead time from 100 uA, 500 uA late
        {
            const model::DcLoop close(table);
            check("fit_settles_too_close_unlimited", std::isinf(close.limit().error) && close.limit().error > 0.0);
            check("fit_settles_too_close_keeps_100ua", near(close.settle(100 * ua), 40 * ns, 0.1 * ns));
            check("fit_settles_too_close_500ua_late", close.settle(500 * ua) > 41.5 * ns);
        }
        table.settle_100ua = 1 * ns;
        table.settle_500ua = 1.5 * ns;
        check("fit_settles_too_soon_fail", throws_with([&] { model::DcLoop{table}; }, "shorter than the unlimited fast loop"));
        table.settle_100ua = 40 * ns;
        table.settle_500ua = 1000 * ns;
        check("fit_settles_too_far_fail", throws_with([&] { model::DcLoop{table}; }, "more than a slew limit of 10 uA"));
        table.settle_100ua = 20 * ns;
        table.settle_500ua = 40 * ns;
        check("fit_settle_too_short_fails", throws_with([&] { model::DcLoop{table}; }, "is shorter than the fast loop's own"));
        table.fast_loop_1ma.lag = 0.0;
        check("fit_needs_positive_loop", throws_with([&] { model::DcLoop(table, model::LoopLimit{1.0, 0.0}); }, "must be positive"));
    }

    // GAIN AND TIME CONSTANTS BY SINK CURRENT
    {
        model::LoopTable table = loop_table(ss_100ua, ss_1ma);
        table.mid = {400 * ns, 100 * ns};
        const model::DcLoop loop(table, model::LoopLimit{100 * ua, 0.0});
        check("tau_at_ends", near(loop.tau(model::LoopMode::mid, 100 * ua), 400 * ns, 1e-3 * ns) &&
                                 near(loop.tau(model::LoopMode::mid, 1e-3), 100 * ns, 1e-3 * ns));
        check("tau_power_law_midway", near(loop.tau(model::LoopMode::mid, std::sqrt(1e-4 * 1e-3)), 200 * ns, 1e-3 * ns));
        check("tau_held_outside", loop.tau(model::LoopMode::mid, 30 * ua) == loop.tau(model::LoopMode::mid, 100 * ua) &&
                                      loop.tau(model::LoopMode::mid, 3e-3) == loop.tau(model::LoopMode::mid, 1e-3));
        check("tau_mode_chosen", near(loop.tau(model::LoopMode::normal, 500 * ua), 1000 * ns, 1e-3 * ns));
        const model::FastLoop middle = loop.fast_loop(std::sqrt(1e-4 * 1e-3));
        check("fast_loop_log_linear", near(middle.gain, std::sqrt(ss_100ua.gain * ss_1ma.gain), 1e-6 * ss_1ma.gain) &&
                                          near(middle.second, std::sqrt(ss_100ua.second * ss_1ma.second), 1e-15) &&
                                          near(middle.first, std::sqrt(ss_100ua.first * ss_1ma.first), 1e-15));
        check("fast_loop_held_outside", loop.fast_loop(20 * ua).gain == ss_100ua.gain && loop.fast_loop(3e-3).lag == ss_1ma.lag);
        check("fast_substep_small", loop.substep() <= 0.05 * ss_1ma.first * (1.0 + 1e-12));
    }

    // SEED STEPS
    {
        model::LoopTable table = loop_table(ss_100ua, ss_1ma);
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

    // LOOP IN THE LINK
    // A flat input, so each cycle's target is the mean plus the mode's step
    {
        model::Tables tables;
        for (int k = 0; k <= 5000; ++k) {
            tables.zt.frequency.push_back(k * 20e6);
            tables.zt.value.emplace_back(1000.0, 0.0);
        }
        tables.zt_mid = 1000.0;
        tables.period = 160e-12;
        model::LoopTable table = loop_table(ss_100ua, ss_1ma);
        table.preset_sink = 20 * ua;
        table.seeds = {model::SeedStep{8 * ua, -3 * ua, 8 * ua, -3 * ua}};
        tables.dc_loop = model::DcLoop(table, model::LoopLimit{60 * ua, 0.0});
        const model::DcLoop& loop = tables.dc_loop;
        const model::Frontend frontend(tables.zt);
        model::TransmitterSettings tx;
        tx.pp = 0.0;
        model::Transmitter transmitter(tx);
        model::ReceiverSettings rx;
        rx.noise = false;
        rx.dc_seed = 1;
        model::Link link(tables, frontend, transmitter, rx);
        const double cycle = 4 * tables.period;
        const double fast_target = tx.mean + 8 * ua;

        // Fast mode from preset: the inner states start at rest and carry over cycle to cycle.
        model::Controls controls;
        controls.preset = true;
        link.step(controls);
        check("preset_holds_sink", link.sink() == 20 * ua);
        controls.preset = false;
        controls.fast = true;
        for (int i = 0; i < 30; ++i)
            link.step(controls);
        model::FastState state;
        const double carried = loop.advance_fast(state, 20 * ua, fast_target, 30 * cycle);
        double restarted = 20 * ua;
        for (int i = 0; i < 30; ++i)
            restarted = loop.advance(restarted, fast_target, cycle, model::LoopMode::fast);
        std::printf("  30 fast cycles from preset: link %.4f uA, one run %.4f uA, restarted each cycle %.4f uA\n",
                    link.sink() / ua, carried / ua, restarted / ua);
        check("fast_state_carried_across_cycles", near(link.sink(), carried, 1e-4 * ua) &&
                                                      std::fabs(restarted - carried) > 1 * ua);

        // Leaving fast mode mid-step drops the lead's share, which rides on the fast pair's current.
        {
            model::Link early(tables, frontend, transmitter, rx);
            model::Controls lines;
            lines.preset = true;
            early.step(lines);
            lines.preset = false;
            lines.fast = true;
            for (int i = 0; i < 30; ++i)
                early.step(lines);
            lines.fast = false;
            lines.mid = true;
            early.step(lines);
            const double expected = loop.advance(carried - state.lead, tx.mean - 3 * ua, cycle, model::LoopMode::mid);
            std::printf("  fast left after 30 cycles: lead %.4f uA, mid from %.4f uA\n", state.lead / ua,
                        (carried - state.lead) / ua);
            check("fast_end_drops_lead", std::fabs(state.lead) > 1 * ua && near(early.sink(), expected, 1e-4 * ua));
        }

        for (int i = 0; i < 2000; ++i)
            link.step(controls);
        check("fast_step_sign", near(link.sink() - tx.mean, 8 * ua, 0.01 * ua) &&
                                    near(link.dc_error(), -8e-3 + tables.data_shift(tx.mean), 1e-5));

        // Mid mode goes on from the sink value alone.
        controls.fast = false;
        controls.mid = true;
        const double before = link.sink();
        link.step(controls);
        check("mid_continues_from_sink",
              near(link.sink(), loop.advance(before, tx.mean - 3 * ua, cycle, model::LoopMode::mid), 1e-6 * ua));
        for (int i = 0; i < 20000; ++i)
            link.step(controls);
        check("mid_step_sign", near(link.sink() - tx.mean, -3 * ua, 0.01 * ua) && near(link.dc_error(), 3e-3, 1e-5));

        // Back in fast mode the loop starts from rest again, at the sink that mid mode left.
        controls.fast = true;
        const double left = link.sink();
        link.step(controls);
        check("fast_restarts_at_rest", near(link.sink(), loop.advance(left, fast_target, cycle, model::LoopMode::fast), 1e-6 * ua) &&
                                           link.sink() - left > 0.1 * ua);
    }

    // DATA SHIFT
    {
        model::Tables tables;
        tables.data_shift_100ua = -0.6e-3;
        tables.data_shift_1ma = -0.9e-3;
        check("data_shift_ends", near(tables.data_shift(100 * ua), -0.6e-3, 1e-12) && near(tables.data_shift(1e-3), -0.9e-3, 1e-12));
        check("data_shift_linear", near(tables.data_shift(550 * ua), -0.75e-3, 1e-12));
        check("data_shift_held_outside", near(tables.data_shift(30 * ua), -0.6e-3, 1e-12) && near(tables.data_shift(2e-3), -0.9e-3, 1e-12));
        std::swap(tables.data_shift_100ua, tables.data_shift_1ma);
        check("data_shift_other_order", near(tables.data_shift(100 * ua), -0.9e-3, 1e-12) &&
                                            near(tables.data_shift(550 * ua), -0.75e-3, 1e-12) &&
                                            near(tables.data_shift(1e-3), -0.6e-3, 1e-12) &&
                                            near(tables.data_shift(280 * ua), -0.84e-3, 1e-12));
    }
    {
        // In the link the shift adds to the DC error, and the signal stays linear.
        const std::string folder = fresh_tables("shift");
        const model::Tables tables = model::read_tables(folder);
        const model::Frontend frontend(tables.zt);
        model::TransmitterSettings tx;
        tx.mean = 550 * ua;
        model::Transmitter transmitter(tx);
        model::ReceiverSettings rx;
        rx.noise = false;
        model::Link link(tables, frontend, transmitter, rx);
        link.set_sink(540 * ua);
        const double dc = tables.zt_mid * 10 * ua - 0.65e-3;
        check("data_shift_in_dc_error", near(link.data_shift(), -0.65e-3, 1e-12) && near(link.dc_error(), dc, 1e-9));
        check("data_shift_not_in_signal", near(link.signal(50 * ns, 540 * ua) - link.data_signal(50 * ns),
                                                tables.zt_mid * 10 * ua + tables.offset_data, 1e-9));
        fs::remove_all(folder);
    }

    // SYNTHETIC TABLES
    {
        const std::string folder = fresh_tables("good");
        const model::Tables tables = model::read_tables(folder);
        const model::DcLoop& loop = tables.dc_loop;
        std::printf("  synthetic: limit %.3f uA, dead time %.3f ns\n", loop.limit().error / ua, loop.limit().dead_time / ns);
        check("synthetic_fit_returns_its_limit", near(loop.limit().error, 100 * ua, 0.5 * ua) &&
                                                     near(loop.limit().dead_time, 5 * ns, 0.05 * ns));
        check("synthetic_fit_returns_its_loop",
              parameters_near(tables.fast_fit_100ua.loop, {1.4e8, 11e-9, 4e-9, 0.5e-9, 0.6e-9}, 1e-4) &&
                  parameters_near(tables.fast_fit_1ma.loop, {3.1e8, 10.5e-9, 3.8e-9, 0.4e-9, 0.8e-9}, 1e-4));
        check("synthetic_data_shift", near(tables.data_shift_100ua, -0.6e-3, 1e-12) && near(tables.data_shift_1ma, -0.7e-3, 1e-12));
        fs::remove_all(folder);
    }
    for (const std::string name : {"tau_mid_1ma_s", "settle_500ua_ns", "tau_fast_1ma_s", "data_shift_100ua_mv", "data_shift_1ma_mv"}) {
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
