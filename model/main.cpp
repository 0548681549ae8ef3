#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <iterator>
#include <map>
#include <memory>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "measure/eye.h"
#include "measure/options.h"
#include "measure/prbs.h"
#include "measure/wave.h"
#include "model/frontend.h"
#include "model/session.h"
#include "model/synthetic.h"
#include "model/tables.h"
#include "model/worst.h"

namespace {

using namespace model;

constexpr int control_start = 0x01;
constexpr int control_prbs7 = 0x20;
constexpr double default_rj = 0.5e-12;
constexpr double fine_step = 0.25e-12;

// COMMAND LINE
using measure::Options;
using measure::integer;

const std::set<std::string> flag_names = {"no-noise"};

Options parse(int argc, char** argv, const std::set<std::string>& known)
{
    return measure::parse_options(argc, argv, 2, known, flag_names);
}

// "ADDR=VALUE,ADDR=VALUE", C notation
std::vector<std::pair<int, int>> register_writes(const Options& options, const std::string& key = "write")
{
    std::vector<std::pair<int, int>> writes;
    std::stringstream list(options.text(key, ""));
    for (std::string item; std::getline(list, item, ',');) {
        const auto equals = item.find('=');
        if (equals == std::string::npos)
            throw std::runtime_error("--" + key + " takes ADDR=VALUE items, not '" + item + "'");
        writes.emplace_back(integer(item.substr(0, equals), "--" + key + " address"),
                            integer(item.substr(equals + 1), "--" + key + " value"));
    }
    return writes;
}

std::vector<int> register_reads(const Options& options)
{
    std::vector<int> addresses;
    std::stringstream list(options.text("read", ""));
    for (std::string item; std::getline(list, item, ',');) {
        const long address = integer(item, "--read address");
        if (address < 0 || address > 63)
            throw std::runtime_error("--read address " + item + " lies outside 0x00 to 0x3f");
        addresses.push_back(static_cast<int>(address));
    }
    return addresses;
}

std::set<long> bit_list(const std::string& text)
{
    std::set<long> bits;
    std::stringstream list(text);
    for (std::string item; std::getline(list, item, ',');)
        bits.insert(integer(item, "--errors"));
    return bits;
}

std::FILE* figures = stdout;  // where print() writes

void print(const char* name, double value) { std::fprintf(figures, "%s = %.6g\n", name, value); }

struct Setup {
    Tables tables;
    std::unique_ptr<Frontend> frontend;
};

Setup load(const Options& options)
{
    Setup setup{read_tables(options.text("char")), nullptr};
    setup.frontend = std::make_unique<Frontend>(setup.tables.zt, 80e-12, 20e-12, fine_step);
    return setup;
}

ReceiverSettings receiver(const Options& options)
{
    ReceiverSettings settings;
    settings.noise = !options.flag("no-noise");
    settings.seed = static_cast<std::uint64_t>(options.number("seed", 1));
    const char* names[4] = {"offset-d0", "offset-d1", "offset-e0", "offset-e1"};
    for (int index = 0; index < 4; ++index)
        settings.extra_offset[static_cast<std::size_t>(index)] = options.number(names[index], 0.0);
    settings.extra_data_offset = options.number("offset-data", 0.0);
    settings.dc_seed = static_cast<int>(integer(options.text("dc-seed", "0"), "--dc-seed"));
    return settings;
}

struct StepErrors {
    double cdr = 0.0;  // V
    double prbs = 0.0;
    double ready = 0.0;
};

// The code and the four signed trims, d0 d1 e0 e1
void print_code_and_trims(int code, const std::array<int, 4>& trim)
{
    print("code", code);
    print("trim_d0", trim[0]);
    print("trim_d1", trim[1]);
    print("trim_e0", trim[2]);
    print("trim_e1", trim[3]);
}

// Prints a wake's figures and returns its DC errors at the CDR, PRBS and READY steps
StepErrors print_wake(const WakeResult& result, double noise, double rj)
{
    const char* steps[9] = {nullptr, "step_preset_ns", "step_fast_ns", "step_mid_ns", "step_calibrate_ns",
                            "step_balance_ns", "step_lock_ns", "step_prbs_ns", "step_ready_ns"};
    for (int state = 1; state < 9; ++state)
        print(steps[state], result.entry[static_cast<std::size_t>(state)] < 0 ? -1.0 : result.entry[static_cast<std::size_t>(state)] * 1e9);

    // A step never entered takes the error at the end of the run, so a failed wake still
    // counts toward the worst.
    auto error_at = [&](const char* step) {
        for (std::size_t state = 0; state < std::size(steps); ++state)
            if (steps[state] && std::strcmp(steps[state], step) == 0)
                return result.entry.at(state) < 0.0 ? result.stop_error : result.entry_error.at(state);
        throw std::logic_error(std::string("no wake-up step named ") + step);
    };
    // The last probe alone, so a failed probe counts only in the step times
    print("step_probe_ns", result.probe < 0.0 ? -1.0 : result.probe * 1e9);
    print("probe_ns", result.probe_time() < 0.0 ? -1.0 : result.probe_time() * 1e9);
    print("probes", double(result.probes));

    const StepErrors errors{error_at("step_lock_ns"), error_at("step_prbs_ns"), error_at("step_ready_ns")};
    print("dc_error_cdr_mv", errors.cdr * 1e3);
    print("dc_error_prbs_mv", errors.prbs * 1e3);
    print("dc_error_ready_mv", errors.ready * 1e3);

    print_code_and_trims(result.code, result.trim);
    print("fail", result.fail);
    print("noise_mv", noise * 1e3);
    print("rj_ps", rj * 1e12);
    print("wakeup_ns", result.wakeup * 1e9);
    print("wake_words", result.wake_words);
    print("state", result.state);
    if (!result.ready)
        std::fprintf(figures, "# never reached READY: state %d, fail %d (%s)\n", result.state, result.fail,
                     fail_name(result.fail));
    return errors;
}

// ngspice PWL of the photocurrent "Ipd 0 pd PWL(...)" from `start` for `span` seconds, with the
// start at 0 s: the level of the bit in progress, then each bit's ramp from its own edge time.
// With `bits_path`, rows "start_s bit" of every bit that starts in the span as well.
void write_stimulus(const std::string& path, const std::string& bits_path, Transmitter& tx, double start, double span)
{
    if (!(span > 0.0))
        throw std::runtime_error("--stimulus-ns must be positive");
    const double edge = 20e-12;  // as the model's front end takes it
    const double unit = tx.unit();
    // A ramp under way at the start is taken as ended: at most 20 ps of one bit.
    long k = std::max(-1L, static_cast<long>(std::floor((start - tx.settings().t0 - tx.settings().shift) / unit)) - 2);
    while (tx.start(k + 1) <= start)
        ++k;
    std::FILE* out = std::fopen(path.c_str(), "w");
    if (!out)
        throw std::runtime_error(path + ": cannot write");
    std::FILE* bits = nullptr;
    if (!bits_path.empty()) {
        bits = std::fopen(bits_path.c_str(), "w");
        if (!bits)
            throw std::runtime_error(bits_path + ": cannot write");
        std::fprintf(bits, "# start_s bit, from the start write\n");
    }
    double level = tx.level(k);
    std::fprintf(out, "Ipd 0 pd PWL(0 %.9g", level);
    int column = 0;
    for (++k; tx.start(k) - start < span; ++k) {
        if (bits)
            std::fprintf(bits, "%.10e %d\n", tx.start(k) - start, tx.bit(k));
        const double next = tx.level(k);
        if (next == level)
            continue;
        const double at = tx.start(k) - start;
        std::fprintf(out, "%s%.10e %.9g %.10e %.9g", column++ % 4 == 0 ? "\n+ " : " ", at, level, at + edge, next);
        level = next;
    }
    std::fprintf(out, "\n+ %.10e %.9g)\n", span, level);
    if (std::fclose(out) != 0)
        throw std::runtime_error(path + ": write failed");
    if (bits && std::fclose(bits) != 0)
        throw std::runtime_error(bits_path + ": write failed");
}

// Rows "time_ns preset fast mid mute", the lines from that time on
void write_controls(const std::string& path, const std::vector<ControlChange>& changes)
{
    std::FILE* out = std::fopen(path.c_str(), "w");
    if (!out)
        throw std::runtime_error(path + ": cannot write");
    std::fprintf(out, "# time_ns preset fast mid mute, from the start write\n");
    for (const ControlChange& change : changes)
        std::fprintf(out, "%.4f %d %d %d %d\n", change.time * 1e9, change.preset ? 1 : 0, change.fast ? 1 : 0,
                     change.mid ? 1 : 0, change.mute ? 1 : 0);
    if (std::fclose(out) != 0)
        throw std::runtime_error(path + ": write failed");
}

// WAKE
int wake(const Options& options)
{
    const Setup setup = load(options);
    TransmitterSettings tx;
    tx.pattern = pattern_named(options.text("pattern", "prbs31"));
    tx.mean = options.number("mean", 100e-6);
    tx.pp = options.number("pp", 100e-6);
    tx.ppm = options.number("ppm", 0.0);
    tx.rj = options.flag("no-noise") ? 0.0 : options.number("rj-ps", default_rj * 1e12) * 1e-12;
    tx.sj_uipp = options.number("sj-uipp", 0.0);
    tx.sj_hz = options.number("sj-hz", 5e6);
    tx.seed = static_cast<std::uint64_t>(options.number("seed", 1));
    tx.shift = options.number("shift", 0.0);
    const long phase = integer(options.text("prbs-phase", "0"), "--prbs-phase");
    if (phase < 0)
        throw std::runtime_error("--prbs-phase must not be negative");
    tx.phase = static_cast<std::uint64_t>(phase);
    tx.flipped = bit_list(options.text("errors", ""));
    const ReceiverSettings rx = receiver(options);
    const double limit = options.number("limit-ns", 10000.0) * 1e-9;
    const double after = options.number("after-ns", 0.0) * 1e-9;

    // PERIODIC ERRORS
    if (options.has("error-every")) {
        const long every = integer(options.text("error-every"), "--error-every");
        const long from = integer(options.text("error-from", "0"), "--error-from");
        // Without a count the errors run to the end of the longest run
        const long count = options.has("error-count")
                               ? integer(options.text("error-count"), "--error-count")
                               : static_cast<long>((limit + after + 1e-6) / tx.ui) / std::max(every, 1L) + 1;
        const std::set<long> bits = periodic_bits(from, every, count);
        tx.flipped.insert(bits.begin(), bits.end());
    } else if (options.has("error-from") || options.has("error-count")) {
        throw std::runtime_error("--error-from and --error-count need --error-every");
    }

    std::FILE* trace = nullptr;
    if (options.has("trace")) {
        trace = std::fopen(options.text("trace").c_str(), "w");
        if (!trace)
            throw std::runtime_error(options.text("trace") + ": cannot write");
        std::fprintf(trace, "# time_ns code code_unwrapped trim_d0 trim_d1 trim_e0 trim_e1 state fail preset fast mid mute "
                            "sink_ua dc_error_mv\n");
    }

    Session session(setup.tables, *setup.frontend, tx, rx);
    if (options.has("quiet-from-state"))
        session.hold_data(static_cast<int>(integer(options.text("quiet-from-state"), "--quiet-from-state")),
                          static_cast<int>(integer(options.text("quiet-level", "1"), "--quiet-level")), limit + after);
    else if (options.has("quiet-level"))
        throw std::runtime_error("--quiet-level needs --quiet-from-state");
    const long extra = integer(options.text("control", "0"), "--control");
    if (extra < 0 || extra > 0x3f)
        throw std::runtime_error("--control takes CONTROL bits 0x00 to 0x3f");
    const int control = control_start | static_cast<int>(extra) | (tx.pattern == Pattern::prbs7 ? control_prbs7 : 0);
    const WakeResult result = session.wake(control, register_writes(options), limit, trace);
    print_wake(result, session.link().noise_rms(), tx.rj);
    print("start_cycles", double(result.start_cycles));

    // CODE OVER THE WAKE
    const WordWatch& watch = session.watch();
    print("code_max_step", watch.max_step);
    print("code_gray_lines", watch.max_lines);
    print("code_edge_mismatches", double(watch.edge_mismatches));
    print("code_edge_max_step", watch.edge_max_step);
    print("code_edge_offset_max", watch.edge_offset_high);
    print("code_edge_offset_min", watch.edge_offset_low);
    print("code_probe_words", double(watch.probe_words));

    // DATA HELD
    if (options.has("quiet-from-state")) {
        const WordWatch& held = session.hold_watch();
        const bool begun = session.hold_start() >= 0.0;
        const double word = 2.0 * Link::periods_per_cycle * setup.tables.period;
        print("quiet_start_ns", begun ? (session.hold_start() - result.start) * 1e9 : -1.0);
        print("quiet_words", double(held.quiet_words));
        print("quiet_busy_words", double(held.busy_words));
        print("quiet_last_busy_ns", held.last_busy < 0 ? -1.0 : double(held.last_busy) * word * 1e9);
        print("quiet_code_moves", double(held.quiet_moves));
    }

    // WRITES AT READY
    const auto ready_writes = register_writes(options, "ready-write");
    if (result.ready && !ready_writes.empty()) {
        for (const auto& write : ready_writes)
            session.logic().write(write.first, write.second);
        while (!session.logic().idle())
            session.step();
    }

    // HOLD AFTER READY
    if (after > 0.0 && result.ready) {
        session.clear_watch();
        Prbs31Check check;
        const long first = session.code();
        long lowest = first, highest = first;
        const double begin = session.time();
        const double stop = begin + after;
        double failed = -1.0;
        while (session.time() < stop) {
            session.step();
            lowest = std::min(lowest, session.code());
            highest = std::max(highest, session.code());
            const LogicOutputs& out = session.logic().outputs();
            if (failed < 0.0 && out.fail != 0)
                failed = session.time() - begin;
            if (session.logic().word_edge() && out.word_valid)
                for (int k = 0; k < 16; ++k)
                    check.push((out.word >> k) & 1);
        }
        print("after_ns", after * 1e9);
        print("after_state", session.logic().outputs().state);
        print("after_fail", session.logic().outputs().fail);
        print("after_fail_ns", failed < 0.0 ? -1.0 : failed * 1e9);
        print("code_travel", double(std::max(highest - first, first - lowest)));
        print("code_turns", double(session.code() - first) / 64.0);
        if (tx.pattern == Pattern::prbs31) {
            print("after_bits", double(check.checked()));
            print("after_errors", double(check.errors()));
        }
        const WordWatch& held = session.watch();
        print("after_max_step", held.max_step);
        print("after_gray_lines", held.max_lines);
        print("after_wraps_up", double(held.wraps_up));
        print("after_wraps_down", double(held.wraps_down));
        print("after_wraps", double(held.wraps_up - held.wraps_down));
        print("after_edge_mismatches", double(held.edge_mismatches));
        print("after_edge_max_step", held.edge_max_step);
        print("after_probe_words", double(held.probe_words));
    }

    // TRANSISTOR BENCH INPUTS
    // The photocurrent and the loop's control lines of this wake, timed from the start write,
    // for a transistor run of the same case (benches/wakedata.sh)
    if (options.has("stimulus"))
        write_stimulus(options.text("stimulus"), options.text("bits", ""), session.transmitter(), result.start,
                       options.number("stimulus-ns", 0.0) * 1e-9);
    else if (options.has("stimulus-ns") || options.has("bits"))
        throw std::runtime_error("--stimulus-ns and --bits need --stimulus");
    if (options.has("controls"))
        write_controls(options.text("controls"), result.changes);

    // READ-BACK
    for (int address : register_reads(options)) {
        session.logic().read(address);
        while (!session.logic().read_ready())
            session.step();
        char name[16];
        std::snprintf(name, sizeof name, "reg_0x%02x", address);
        print(name, session.logic().last_read());
    }
    if (trace)
        std::fclose(trace);
    return 0;
}

// COLD STARTS
std::vector<double> number_list(const Options& options, const std::string& key, const std::string& fallback)
{
    std::vector<double> values;
    std::stringstream list(options.text(key, fallback));
    for (std::string item; std::getline(list, item, ',');) {
        char* end = nullptr;
        const double value = std::strtod(item.c_str(), &end);
        if (item.empty() || !end || *end != '\0' || !std::isfinite(value))
            throw std::runtime_error("--" + key + " takes numbers separated by commas, not '" + item + "'");
        values.push_back(value);
    }
    if (values.empty())
        throw std::runtime_error("--" + key + " is empty");
    return values;
}

struct ColdStart {
    double ppm = 0.0;
    double mean = 0.0;
    std::uint64_t phase = 0;
    double shift = 0.0;
    int dc_seed = 0;
};

std::string describe(const ColdStart& start)
{
    char text[160];
    std::snprintf(text, sizeof text, "--ppm %g --mean %g --prbs-phase %llu --shift %g --dc-seed %d", start.ppm, start.mean,
                  static_cast<unsigned long long>(start.phase), start.shift, start.dc_seed);
    return text;
}

// Every case's figures go to --cases, the worst of each figure to stdout
int cold_starts(const Options& options)
{
    const Setup setup = load(options);
    const std::vector<double> ppms = number_list(options, "ppm", "200,-200");
    const std::vector<double> means = number_list(options, "mean", "100e-6,1e-3");
    const long phases = integer(options.text("phases", "16"), "--phases");
    const long shifts = integer(options.text("shifts", "8"), "--shifts");
    if (phases < 1 || shifts < 1)
        throw std::runtime_error("--phases and --shifts must be at least 1");
    std::vector<int> seeds;
    if (options.text("dc-seeds", "all") == "all") {
        for (std::size_t seed = 1; seed <= setup.tables.dc_loop.table().seeds.size(); ++seed)
            seeds.push_back(static_cast<int>(seed));
    } else {
        std::stringstream list(options.text("dc-seeds"));
        for (std::string item; std::getline(list, item, ',');)
            seeds.push_back(static_cast<int>(integer(item, "--dc-seeds")));
    }
    if (options.has("dc-seed"))
        throw std::runtime_error("coldstart takes --dc-seeds, a list");
    const double limit = options.number("limit-ns", 10000.0) * 1e-9;
    const double rj = options.flag("no-noise") ? 0.0 : options.number("rj-ps", default_rj * 1e12) * 1e-12;
    const auto writes = register_writes(options);

    std::FILE* cases = std::fopen(options.text("cases").c_str(), "w");
    if (!cases)
        throw std::runtime_error(options.text("cases") + ": cannot write");

    // PRBS31 phases spread evenly over the sequence, the first at its seed; the data phase
    // steps across the clock period with them.
    const std::uint64_t spacing = 0x7fffffffull / static_cast<std::uint64_t>(phases);
    long count = 0, not_ready = 0;
    double noise = 0.0;
    Worst<std::pair<ColdStart, WakeResult>> wakeup("wakeup_ns");
    Worst<ColdStart> cdr("cdr_error_mv"), prbs("prbs_error_mv"), ready("ready_error_mv"), probe("probe_ns");
    std::vector<Worst<std::pair<ColdStart, double>>> cdr_by_mean(means.size(), Worst<std::pair<ColdStart, double>>("cdr_error_mv"));
    for (double ppm : ppms)
        for (std::size_t mean_index = 0; mean_index < means.size(); ++mean_index)
            for (int seed : seeds)
                for (long index = 0; index < phases; ++index) {
                    const double mean = means[mean_index];
                    ColdStart start{ppm, mean, static_cast<std::uint64_t>(index) * spacing,
                                    double(index % shifts) * setup.tables.period / double(shifts), seed};
                    TransmitterSettings tx;
                    tx.mean = mean;
                    tx.pp = options.number("pp", 100e-6);
                    tx.ppm = ppm;
                    tx.rj = rj;
                    tx.seed = static_cast<std::uint64_t>(options.number("seed", 1));
                    tx.shift = start.shift;
                    tx.phase = start.phase;
                    ReceiverSettings rx = receiver(options);
                    rx.dc_seed = seed;

                    Session session(setup.tables, *setup.frontend, tx, rx);
                    const WakeResult result = session.wake(control_start, writes, limit, nullptr);
                    noise = session.link().noise_rms();
                    figures = cases;
                    std::fprintf(cases, "# case %ld: %s\n", count, describe(start).c_str());
                    const StepErrors errors = print_wake(result, noise, rj);
                    figures = stdout;

                    wakeup.offer(result.wakeup, {start, result});
                    cdr.offer(std::fabs(errors.cdr), start);
                    cdr_by_mean[mean_index].offer(std::fabs(errors.cdr), {start, errors.cdr});
                    prbs.offer(std::fabs(errors.prbs), start);
                    ready.offer(std::fabs(errors.ready), start);
                    if (result.ready && result.probe < 0.0)
                        throw std::runtime_error("case " + std::to_string(count) + " reached READY without a lock probe");
                    if (result.ready)
                        probe.offer(result.probe_time(), start);
                    not_ready += result.ready ? 0 : 1;
                    ++count;
                }
    std::fclose(cases);

    // A loop without a slew limit prints -1 for it
    const double slew = setup.tables.dc_loop.limit().error;
    print("dc_slew_limit_ua", std::isfinite(slew) ? slew * 1e6 : -1.0);
    print("dc_dead_time_ns", setup.tables.dc_loop.limit().dead_time * 1e9);
    print("dc_settle_500ua_ns", setup.tables.dc_loop.settle(500e-6) * 1e9);
    const double fit = std::max(setup.tables.fast_fit_100ua.rms, setup.tables.fast_fit_1ma.rms);
    print("dc_fast_fit_rms", fit);
    if (!(fit <= fit_rms_bound))
        std::printf("# the fast loop's fit misses its %g bound, so fast mode here is not the circuit's\n", fit_rms_bound);
    print("cold_starts", double(count));
    print("not_ready", double(not_ready));
    print("cdr_error_mv", cdr.value() * 1e3);
    print("prbs_error_mv", prbs.value() * 1e3);
    print("ready_error_mv", ready.value() * 1e3);
    print("ready_error_dc_seed", ready.at().dc_seed);
    print("probe_max_ns", not_ready < count ? probe.value() * 1e9 : -1.0);
    std::printf("# worst cdr_error_mv at %s\n", describe(cdr.at()).c_str());

    // The worst CDR-step error at each average current, in full for a transistor run of it
    for (std::size_t mean_index = 0; mean_index < means.size(); ++mean_index) {
        const ColdStart& at = cdr_by_mean[mean_index].at().first;
        char name[48];
        std::snprintf(name, sizeof name, "cdr_worst_%.0fua", means[mean_index] * 1e6);
        std::printf("%s_error_mv = %.6g\n", name, cdr_by_mean[mean_index].at().second * 1e3);
        std::printf("%s_ppm = %.17g\n%s_prbs_phase = %llu\n%s_shift_s = %.17g\n", name, at.ppm, name,
                    static_cast<unsigned long long>(at.phase), name, at.shift);
        std::printf("%s_dc_seed = %d\n", name, at.dc_seed);
    }
    std::printf("# worst ready_error_mv at %s\n", describe(ready.at()).c_str());
    if (not_ready < count)
        std::printf("# worst probe_ns at %s\n", describe(probe.at()).c_str());
    std::printf("# worst wakeup_ns at %s\n", describe(wakeup.at().first).c_str());

    // In full, so that a single wake repeats the worst case exactly
    const ColdStart& worst = wakeup.at().first;
    std::printf("worst_ppm = %.17g\nworst_mean_a = %.17g\nworst_prbs_phase = %llu\nworst_shift_s = %.17g\n", worst.ppm,
                worst.mean, static_cast<unsigned long long>(worst.phase), worst.shift);
    print("worst_dc_seed", worst.dc_seed);
    print_wake(wakeup.at().second, noise, rj);
    return 0;
}

// LANE COMPARISON
int lane(const Options& options)
{
    const Setup setup = load(options);
    TransmitterSettings tx;
    tx.pattern = Pattern::prbs7;
    tx.t0 = options.number("t0");
    tx.ui = options.number("ui");
    tx.pp = options.number("pp");
    tx.mean = options.number("mean");
    tx.shift = options.number("shift", 0.0);
    const double from = options.number("from");
    const double to = options.number("to");
    if (to <= from)
        throw std::runtime_error("--to must lie after --from");
    ReceiverSettings rx = receiver(options);
    rx.noise = false;

    // WAKE AT 0 PPM
    Session session(setup.tables, *setup.frontend, tx, rx);
    const WakeResult result =
        session.wake(control_start | control_prbs7, register_writes(options), options.number("limit-ns", 10000.0) * 1e-9, nullptr);
    if (!result.ready) {
        print_wake(result, 0.0, 0.0);
        throw std::runtime_error(std::string("the logic never reached READY (fail ") + fail_name(result.fail) +
                                 "), so there is no code to compare");
    }

    // THE DECK'S SPAN, LOOP SETTLED
    Transmitter deck(tx);
    Link link(setup.tables, *setup.frontend, deck, rx);
    const double sink = tx.mean;
    std::vector<double> instants;
    const double period = setup.tables.period;
    const long first = static_cast<long>(std::floor((from - setup.tables.tin) / period)) - 2;
    const long last = static_cast<long>(std::ceil((to - setup.tables.tin) / period)) + 2;
    for (long n = first; n <= last; ++n)
        for (Slicer slicer : {d0, d1}) {
            const double at = link.instant(slicer, n, result.code);
            if (at >= from && at <= to)
                instants.push_back(at);
        }
    std::sort(instants.begin(), instants.end());
    if (instants.size() < 16)
        throw std::runtime_error("fewer than sixteen data instants in [from, to]");
    std::vector<double> samples;
    for (double at : instants)
        samples.push_back(link.signal(at, sink));
    const measure::EyeHeight eye = measure::eye_height(samples, measure::prbs7(measure::prbs7_period));

    std::vector<double> time, value;
    for (double t = instants.front(); t <= instants.back(); t += fine_step) {
        time.push_back(t);
        value.push_back(link.signal(t, sink));
    }
    const measure::TimingMargin margin = measure::timing_margin(
        measure::crossings(time, value, 0.0, measure::Slope::either, instants.front(), instants.back()), instants);

    print_code_and_trims(result.code, result.trim);
    print("eye_mv", std::max(0.0, eye.height) * 1e3);
    print("margin_ps", margin.margin * 1e12);
    print("wakeup_ns", result.wakeup * 1e9);
    std::fprintf(stderr, "girta_model lane: %zu instants, worst one %.2f mV, worst zero %.2f mV, left %.2f ps, right %.2f ps\n",
                 instants.size(), eye.worst_one * 1e3, eye.worst_zero * 1e3, margin.left * 1e12, margin.right * 1e12);
    return 0;
}

// JITTER TOLERANCE
struct Trial {
    bool ready = false;
    bool held = true;  // words kept coming
    long bits = 0;
    long errors = 0;
};

// The check stops at the first error, since one error already fails the amplitude.
Trial tolerance_trial(const Setup& setup, const Options& options, double ppm, double amplitude, long bits)
{
    TransmitterSettings tx;
    tx.pattern = Pattern::prbs31;
    tx.pp = options.number("pp", 100e-6);
    tx.mean = options.number("mean", 100e-6);
    tx.rj = options.number("rj-ps", default_rj * 1e12) * 1e-12;
    tx.sj_hz = options.number("sj-hz", 5e6);
    tx.ppm = ppm;
    tx.seed = static_cast<std::uint64_t>(options.number("seed", 1));
    Session session(setup.tables, *setup.frontend, tx, receiver(options));
    const WakeResult result = session.wake(control_start, register_writes(options), 10e-6, nullptr);
    Trial trial;
    trial.ready = result.ready;
    if (!result.ready)
        return trial;

    // SJ from the next bit on, starting at zero phase
    session.transmitter().settings().sj_uipp = amplitude;
    session.transmitter().settings().sj_start = session.time() + 2e-9;
    Prbs31Check check;
    const long words = bits / 16 + 8;
    const long most_steps = 4 * words + 1000;  // twice what the words take, a word every two steps
    long seen = 0;
    for (long steps = 0; seen < words && check.errors() == 0; ++steps) {
        if (steps == most_steps) {
            trial.held = false;
            break;
        }
        session.step();
        const LogicOutputs& out = session.logic().outputs();
        if (!session.logic().word_edge() || !out.word_valid)
            continue;
        ++seen;
        for (int k = 0; k < 16; ++k)
            check.push((out.word >> k) & 1);
    }
    trial.bits = check.checked();
    trial.errors = check.errors();
    return trial;
}

std::string number_text(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g", value);
    return text;
}

// "uipp_0ppm", "uipp_plus200ppm", "uipp_minus200ppm"
std::string ppm_figure(const std::string& stem, double ppm)
{
    if (ppm != std::round(ppm) || std::fabs(ppm) > 1e6)
        throw std::runtime_error("--ppm takes whole numbers up to 10^6 here, not " + number_text(ppm));
    const long whole = std::lround(std::fabs(ppm));
    return stem + "_" + (ppm > 0 ? "plus" : ppm < 0 ? "minus" : "") + std::to_string(whole) + "ppm";
}

int jtol(const Options& options)
{
    const Setup setup = load(options);
    const double count = options.number("bits", 1e6);
    if (count < 1000 || count > 1e10 || count != std::round(count))
        throw std::runtime_error("--bits takes a whole number from 1000 to 10^10");
    const long bits = static_cast<long>(count);
    const std::vector<double> ppms = number_list(options, "ppm", "0");
    const long halvings = integer(options.text("halvings", "7"), "--halvings");
    if (halvings < 1 || halvings > 20)
        throw std::runtime_error("--halvings must lie within 1 and 20");
    constexpr int doublings = 6;
    const int dc_seed = receiver(options).dc_seed;

    std::vector<std::string> names;
    for (double ppm : ppms) {
        names.push_back(ppm_figure("uipp", ppm));
        if (std::count(names.begin(), names.end(), names.back()) > 1)
            throw std::runtime_error("--ppm lists " + number_text(ppm) + " twice");
    }

    Spread<double> spread("jtol_uipp");
    double resolution = 0.0;
    long trials = 0;
    std::vector<double> unbounded, not_ready;
    for (std::size_t index = 0; index < ppms.size(); ++index) {
        const double ppm = ppms[index];

        // The wake before SJ is the same at every amplitude, so a lane that never reaches READY
        // carries no data at this ppm and tolerates no SJ.
        bool ready = true;
        auto passes = [&](double amplitude) {
            const Trial trial = tolerance_trial(setup, options, ppm, amplitude, bits);
            ++trials;
            if (!trial.ready) {
                ready = false;
                std::fprintf(stderr, "girta_model jtol: %+g ppm, the logic never reached READY before SJ\n", ppm);
                return false;
            }
            std::fprintf(stderr, "girta_model jtol: %+g ppm, %.4f UIpp, %ld bits checked, %ld check errors%s\n", ppm,
                         amplitude, trial.bits, trial.errors, trial.held ? "" : ", words stopped");
            return trial.held && trial.errors == 0;
        };

        // DOUBLE, THEN BISECT
        double good = 0.0, bad = 0.25;
        int step = 0;
        while (step < doublings && passes(bad)) {
            good = bad;
            bad *= 2;
            ++step;
        }
        const bool bounded = step < doublings;
        for (long i = 0; ready && bounded && i < halvings; ++i) {
            const double middle = 0.5 * (good + bad);
            if (passes(middle))
                good = middle;
            else
                bad = middle;
        }
        if (!ready)
            not_ready.push_back(ppm);
        else if (bounded)
            resolution = std::max(resolution, bad - good);
        else
            unbounded.push_back(ppm);
        print(names[index].c_str(), good);
        spread.offer(good, ppm);
    }

    print("jtol_uipp", spread.lowest());
    print("worst_ppm", spread.lowest_at());
    print("best_uipp", spread.highest());
    print("sj_hz", options.number("sj-hz", 5e6));
    print("bits", double(bits));
    print("resolution_uipp", resolution);
    print("trials", double(trials));
    print("pp_ua", options.number("pp", 100e-6) * 1e6);
    print("mean_ua", options.number("mean", 100e-6) * 1e6);
    print("noise_mv", options.flag("no-noise") ? 0.0 : setup.tables.noise_vrms * 1e3);
    print("rj_ps", options.number("rj-ps", default_rj * 1e12));
    print("dc_seed", dc_seed);
    std::printf("# model estimate: largest SJ with no error in the stated bits at each ppm, the worst ppm's figure, "
                "with the noise and RJ above\n");
    std::printf("# receiver clock ideal: the reference period with no clock jitter and no supply noise, SJ and RJ on the "
                "data alone\n");
    for (double ppm : unbounded)
        std::printf("# errors never appeared at %+g ppm, so its figure is the largest amplitude tried\n", ppm);
    for (double ppm : not_ready)
        std::printf("# the logic never reached READY before SJ at %+g ppm, so its figure is 0\n", ppm);
    return 0;
}

// BER ESTIMATE
// log10 of the Gaussian tail Q(x), asymptotic where erfc underflows
double log10_tail(double x)
{
    if (x < 20.0)
        return std::log10(0.5 * std::erfc(x / std::sqrt(2.0)));
    return (-0.5 * x * x - std::log(x * std::sqrt(2.0 * 3.14159265358979323846))) / std::log(10.0);
}

struct Estimate {
    double log10 = 0.0;
    double eye = 0.0;  // V
    int code = 0;
    std::array<int, 4> trim{};
    bool ready = true;
    std::string fail;
};

// One noise draw: the wake with that seed sets the code and trims, then Gaussian tails
Estimate ber_estimate(const Setup& setup, const Options& options, std::uint64_t seed)
{
    const double rj = options.number("rj-ps", default_rj * 1e12) * 1e-12;
    TransmitterSettings tx;
    tx.pattern = Pattern::prbs31;
    tx.pp = options.number("pp", 50e-6);
    tx.mean = options.number("mean", 100e-6);
    tx.rj = rj;
    tx.seed = seed;
    ReceiverSettings rx = receiver(options);
    rx.seed = seed;

    // LOCKED CODE AND TRIMS
    Session session(setup.tables, *setup.frontend, tx, rx);
    const WakeResult result = session.wake(control_start, register_writes(options), 10e-6, nullptr);
    if (!result.ready) {
        // No locked code: the words carry no data, a coin toss a bit.
        Estimate estimate;
        estimate.log10 = std::log10(0.5);
        estimate.code = result.code;
        estimate.trim = result.trim;
        estimate.ready = false;
        estimate.fail = fail_name(result.fail);
        return estimate;
    }

    // PRBS7 ISI PATTERNS, NOISE-FREE
    TransmitterSettings clean = tx;
    clean.pattern = Pattern::prbs7;
    clean.rj = 0.0;
    clean.t0 = 0.0;
    Transmitter source(clean);
    ReceiverSettings quiet = rx;
    quiet.noise = false;
    Link link(setup.tables, *setup.frontend, source, quiet);
    const long start = 64;  // periods of lead-in, longer than the step response
    std::vector<double> samples, thresholds, slopes;
    for (long n = start; n < start + measure::prbs7_period; ++n)
        for (Slicer slicer : {d0, d1}) {
            const double at = link.instant(slicer, n, result.code);
            samples.push_back(link.signal(at, tx.mean));
            slopes.push_back((link.signal(at + 0.5e-12, tx.mean) - link.signal(at - 0.5e-12, tx.mean)) / 1e-12);
            thresholds.push_back(link.threshold(slicer, result.trim[slicer]));
        }
    const auto period = measure::prbs7(measure::prbs7_period);
    const measure::EyeHeight eye = measure::eye_height(samples, period);
    const double noise = setup.tables.noise_vrms * (rx.noise ? 1.0 : 0.0);

    double largest = -1e300;
    std::vector<double> logs;
    for (std::size_t k = 0; k < samples.size(); ++k) {
        const int bit = period[(static_cast<std::size_t>(eye.offset) + k) % period.size()];
        const double distance = bit ? samples[k] - thresholds[k] : thresholds[k] - samples[k];
        const double sigma = std::hypot(noise, slopes[k] * rj);
        double value;
        if (sigma <= 0.0)
            value = distance > 0.0 ? -300.0 : 0.0;
        else
            value = log10_tail(distance / sigma);
        logs.push_back(value);
        largest = std::max(largest, value);
    }
    double sum = 0.0;
    for (double value : logs)
        sum += std::pow(10.0, value - largest);

    Estimate estimate;
    estimate.log10 = std::max(largest + std::log10(sum / double(logs.size())), -300.0);
    estimate.eye = eye.height;
    estimate.code = result.code;
    estimate.trim = result.trim;
    return estimate;
}

std::vector<std::uint64_t> seed_list(const Options& options)
{
    if (options.has("seed"))
        throw std::runtime_error("ber takes --seeds, a list");
    std::vector<std::uint64_t> seeds;
    std::set<long> seen;
    std::stringstream list(options.text("seeds", "1,2,3,4,5,6,7,8,9,10"));
    for (std::string item; std::getline(list, item, ',');) {
        const long seed = integer(item, "--seeds");
        if (seed < 1)
            throw std::runtime_error("--seeds takes seeds from 1 on, not " + item);
        if (!seen.insert(seed).second)
            throw std::runtime_error("--seeds lists " + item + " twice");
        seeds.push_back(static_cast<std::uint64_t>(seed));
    }
    if (seeds.empty())
        throw std::runtime_error("--seeds is empty");
    return seeds;
}

int ber(const Options& options)
{
    const Setup setup = load(options);
    const std::vector<std::uint64_t> seeds = seed_list(options);
    const ReceiverSettings rx = receiver(options);

    Spread<std::pair<std::uint64_t, Estimate>> spread("ber_log10");
    std::vector<std::pair<std::uint64_t, std::string>> not_ready;
    for (std::uint64_t seed : seeds) {
        const Estimate estimate = ber_estimate(setup, options, seed);
        if (!estimate.ready) {
            std::fprintf(stderr, "girta_model ber: seed %llu, the logic never reached READY (fail %s), log10 %.3f\n",
                         static_cast<unsigned long long>(seed), estimate.fail.c_str(), estimate.log10);
            not_ready.emplace_back(seed, estimate.fail);
        } else {
            std::fprintf(stderr, "girta_model ber: seed %llu, code %d, trims %d %d %d %d, eye %.2f mV, log10 %.3f\n",
                         static_cast<unsigned long long>(seed), estimate.code, estimate.trim[0], estimate.trim[1],
                         estimate.trim[2], estimate.trim[3], estimate.eye * 1e3, estimate.log10);
        }
        spread.offer(estimate.log10, {seed, estimate});
    }
    const Estimate& worst = spread.highest_at().second;

    print("ber_log10", spread.highest());
    print("worst_seed", double(spread.highest_at().first));
    print("best_log10", spread.lowest());
    print("best_seed", double(spread.lowest_at().first));
    print("seeds", double(seeds.size()));
    print("pp_ua", options.number("pp", 50e-6) * 1e6);
    print("mean_ua", options.number("mean", 100e-6) * 1e6);
    print("eye_mv", worst.eye * 1e3);
    print_code_and_trims(worst.code, worst.trim);
    print("noise_mv", setup.tables.noise_vrms * (rx.noise ? 1.0 : 0.0) * 1e3);
    print("rj_ps", options.number("rj-ps", default_rj * 1e12));
    print("dc_seed", rx.dc_seed);
    std::printf("# model estimate: Gaussian tails of the noise and RJ at each PRBS7 sample, with the locked code, "
                "trims, offsets and ISI, the worst of the seeds' wakes\n");
    std::printf("# left out: code dither after lock, the DC error at READY (the sink is taken at the mean), the postamp's "
                "data shift, the receiver clock's jitter and the slicers' own noise\n");
    for (const auto& [seed, fail] : not_ready)
        std::printf("# the logic never reached READY with seed %llu (fail %s), so its estimate is a bit error in two\n",
                    static_cast<unsigned long long>(seed), fail.c_str());
    return 0;
}

int synthetic(const Options& options)
{
    write_synthetic_tables(options.text("out"));
    return 0;
}

void usage()
{
    std::fprintf(stderr,
                 "usage: girta_model wake --char DIR [--ppm P] [--pattern prbs31|prbs7|ones|zeros] [--pp A] [--mean A]\n"
                 "                        [--seed N] [--rj-ps X] [--sj-uipp A --sj-hz F] [--offset-d0 V] [--offset-d1 V]\n"
                 "                        [--offset-e0 V] [--offset-e1 V] [--offset-data V] [--errors K,K]\n"
                 "                        [--error-every N [--error-from K] [--error-count C]]\n"
                 "                        [--quiet-from-state S [--quiet-level 0|1]] [--write ADDR=VALUE,...]\n"
                 "                        [--ready-write ADDR=VALUE,...] [--read ADDR,...] [--no-noise] [--limit-ns N]\n"
                 "                        [--after-ns N] [--trace FILE] [--prbs-phase N] [--dc-seed K] [--control BITS]\n"
                 "       girta_model coldstart --char DIR --cases FILE [--ppm P,P] [--mean A,A] [--pp A] [--phases N]\n"
                 "                        [--shifts N] [--dc-seeds all|K,K] [--limit-ns N] [--seed N] [--rj-ps X]\n"
                 "       girta_model lane --char DIR --t0 S --ui S --pp A --mean A --from S --to S [--shift S]\n"
                 "       girta_model jtol --char DIR [--sj-hz F] [--bits N] [--halvings N] [--rj-ps X] [--ppm P,P]\n"
                 "                        [--pp A] [--mean A] [--dc-seed K]\n"
                 "       girta_model ber --char DIR [--pp A] [--mean A] [--rj-ps X] [--seeds K,K] [--dc-seed K]\n"
                 "       girta_model synthetic --out DIR\n");
}

}  // namespace

int main(int argc, char** argv)
{
    const std::string mode = argc > 1 ? argv[1] : "";
    const std::set<std::string> receiver_options = {"char", "seed", "no-noise", "offset-d0", "offset-d1", "offset-e0",
                                                    "offset-e1", "offset-data", "write", "dc-seed"};
    auto with = [&](std::set<std::string> extra) {
        extra.insert(receiver_options.begin(), receiver_options.end());
        return extra;
    };
    try {
        if (mode == "wake")
            return wake(parse(argc, argv, with({"ppm", "shift", "pattern", "pp", "mean", "rj-ps", "sj-uipp", "sj-hz", "errors",
                                                "limit-ns", "after-ns", "trace", "error-every", "error-from", "error-count",
                                                "quiet-from-state", "quiet-level", "ready-write", "read", "prbs-phase",
                                                "control", "stimulus", "stimulus-ns", "bits", "controls"})));
        if (mode == "coldstart")
            return cold_starts(parse(argc, argv, with({"cases", "ppm", "mean", "pp", "phases", "shifts", "dc-seeds",
                                                       "limit-ns", "rj-ps"})));
        if (mode == "lane")
            return lane(parse(argc, argv, with({"t0", "ui", "pp", "mean", "from", "to", "shift", "limit-ns"})));
        if (mode == "jtol")
            return jtol(parse(argc, argv, with({"sj-hz", "bits", "halvings", "rj-ps", "ppm", "pp", "mean"})));
        if (mode == "ber")
            return ber(parse(argc, argv, with({"pp", "mean", "rj-ps", "seeds"})));
        if (mode == "synthetic")
            return synthetic(parse(argc, argv, {"out"}));
        usage();
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "girta_model %s: %s\n", mode.c_str(), error.what());
        return 1;
    }
}
