#include <cstdio>
#include <cstdlib>
#include <exception>
#include <memory>
#include <set>
#include <string>

#include "firmware/alignment.h"
#include "firmware/model_port.h"
#include "firmware/registers.h"
#include "firmware/wakeup.h"
#include "measure/options.h"
#include "model/frontend.h"
#include "model/session.h"
#include "model/tables.h"

namespace {

using measure::Options;
using measure::integer;

const std::set<std::string> known = {"char", "ppm", "mean", "pp", "shift", "prbs-phase", "dc-seed", "seed",
                                     "offset-d0", "offset-d1", "offset-e0", "offset-e1", "drop-ns", "drop-level", "drop-after-ns",
                                     "watch-ns", "align-start-cycles", "log"};

void print(const char* name, double value) { std::printf("%s = %.6g\n", name, value); }

int run(const Options& options)
{
    // LINK MODEL
    const model::Tables tables = model::read_tables(options.text("char"));
    const model::Frontend frontend(tables.zt);

    model::TransmitterSettings tx;
    tx.pattern = model::Pattern::prbs31;
    tx.mean = options.number("mean", 100e-6);
    tx.pp = options.number("pp", 100e-6);
    tx.ppm = options.number("ppm", 0.0);
    tx.rj = 0.5e-12;
    tx.shift = options.number("shift", 0.0);
    tx.seed = static_cast<std::uint64_t>(integer(options.text("seed", "1"), "--seed"));
    const long phase = integer(options.text("prbs-phase", "0"), "--prbs-phase");
    if (phase < 0)
        throw std::runtime_error("--prbs-phase must not be negative");
    tx.phase = static_cast<std::uint64_t>(phase);

    model::ReceiverSettings rx;
    rx.seed = tx.seed;
    rx.dc_seed = static_cast<int>(integer(options.text("dc-seed", "0"), "--dc-seed"));
    const char* offsets[4] = {"offset-d0", "offset-d1", "offset-e0", "offset-e1"};
    for (std::size_t index = 0; index < 4; ++index)
        rx.extra_offset[index] = options.number(offsets[index], 0.0);

    if (!options.has("drop-ns") && (options.has("drop-level") || options.has("drop-after-ns")))
        throw std::runtime_error("--drop-level and --drop-after-ns need --drop-ns");
    const double watch_ns = options.number("watch-ns", 1000.0);
    if (watch_ns < 0.0)
        throw std::runtime_error("--watch-ns must not be negative");

    // FIRMWARE
    auto wake = [&](const model::TransmitterSettings& transmitter, const model::ReceiverSettings& receiver,
                    long& start_cycles) {
        model::Session session(tables, frontend, transmitter, receiver);

        // The data hold one level for drop-ns, from drop-after-ns after READY is entered, then resume.
        if (options.has("drop-ns")) {
            const double span = options.number("drop-ns") * 1e-9;
            const double after = options.number("drop-after-ns", 0.0) * 1e-9;
            const long level = integer(options.text("drop-level", "0"), "--drop-level");
            session.hold_data(model::Session::ready_state, static_cast<int>(level), span, after);
        }
        firmware::ModelPort port(session);
        port.power_up();
        firmware::Wakeup wakeup(port, firmware::Settings(), firmware::Policy());
        const firmware::Report report = wakeup.run(static_cast<long>(watch_ns / firmware::word_ns));
        start_cycles = port.start_cycles();
        return report;
    };

    // START ALIGNED WITH A MODEL WAKE
    // align-start-cycles is the clk_hs cycle of a model wake's start write. A first run finds the
    // cycle of the firmware's own, and the second moves the data, their jitter draws and the
    // slicers' noise draws by the cycles between the two, so that from its start the sequencer
    // sees exactly what the model's wake saw from its own.
    long start_cycles = -1;
    firmware::Report report = wake(tx, rx, start_cycles);
    if (options.has("align-start-cycles")) {
        const long model_start = integer(options.text("align-start-cycles"), "--align-start-cycles");
        if (model_start < 0)
            throw std::runtime_error("--align-start-cycles must not be negative");
        if (start_cycles < 0)
            throw std::runtime_error("the firmware made no start write to align");
        const long later = start_cycles - model_start;
        const double cycle = model::Link::periods_per_cycle * tables.period;
        model::Transmitter unaligned(tx);
        const firmware::Alignment aligned = firmware::align_start(tx.phase, tx.shift, later, cycle, unaligned.unit());
        model::TransmitterSettings moved = tx;
        moved.phase = aligned.phase;
        moved.shift = aligned.shift;
        moved.jitter_skip = -aligned.bits;
        model::ReceiverSettings delayed = rx;
        delayed.noise_skip = -static_cast<std::int64_t>(later) * model::Link::draws_per_cycle;

        long again = -1;
        report = wake(moved, delayed, again);
        if (again != start_cycles)
            throw std::runtime_error("the start write moved from cycle " + std::to_string(start_cycles) + " to " +
                                     std::to_string(again) + " on the aligned data");
        print("aligned_bits", static_cast<double>(aligned.bits));
        std::printf("aligned_prbs_phase = %llu\n", static_cast<unsigned long long>(aligned.phase));
        print("aligned_shift_ps", aligned.shift * 1e12);
    }
    print("start_cycles", static_cast<double>(start_cycles));

    // LOG
    if (options.has("log")) {
        std::FILE* log = std::fopen(options.text("log").c_str(), "w");
        if (!log)
            throw std::runtime_error(options.text("log") + ": cannot write");
        std::fprintf(log, "# start_ns end_ns state fail action\n");
        for (const firmware::Start& start : report.starts)
            std::fprintf(log, "%.2f %.2f %d %d %s\n", start.word * firmware::word_ns, start.end_word * firmware::word_ns,
                         start.state, start.fail, start.action.c_str());
        if (report.ready)
            std::fprintf(log, "# READY with a PRBS31 pass, code %d, trims %d %d %d %d, %d PRBS31 errors\n", report.code,
                         report.trims[0], report.trims[1], report.trims[2], report.trims[3], report.prbs31_errors);
        else
            std::fprintf(log, "# stopped (%s)\n", firmware::stop_name(report.stop));
        if (!report.reason.empty())
            std::fprintf(log, "# reason: %s\n", report.reason.c_str());
        std::fclose(log);
    }

    // FIGURES
    const bool passed = report.first_pass_word >= 0;
    print("ready", report.ready ? 1 : 0);
    print("stop", static_cast<double>(report.stop));
    print("starts", static_cast<double>(report.starts.size()));
    print("last_fail", report.starts.empty() ? 0 : report.starts.back().fail);
    print("lock_losses", report.lock_losses);
    print("slicers_at_end", report.slicers_at_end);
    print("pass_ns", passed ? report.first_pass_word * firmware::word_ns : -1.0);
    print("pass_start_ns", passed ? report.first_pass_start * firmware::word_ns : -1.0);
    print("sequencer_ns", passed ? report.first_pass_wake_words * firmware::word_ns : -1.0);
    print("sequencer_words", passed ? report.first_pass_wake_words : -1);
    print("last_pass_ns", passed ? report.last_pass_word * firmware::word_ns : -1.0);
    print("last_start_ns", passed ? report.last_pass_start * firmware::word_ns : -1.0);
    print("code", report.code);
    for (std::size_t index = 0; index < 4; ++index) {
        const char* names[4] = {"trim_d0", "trim_d1", "trim_e0", "trim_e1"};
        print(names[index], report.trims[index]);
    }
    print("prbs31_errors", report.prbs31_errors);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        return run(measure::parse_options(argc, argv, 1, known, {}));
    } catch (const std::exception& error) {
        std::fprintf(stderr, "girta_firmware: %s\n", error.what());
        return 2;
    }
}
