#include "firmware/wakeup.h"

#include <algorithm>
#include <cstdarg>
#include <cstdio>
#include <cstdlib>

#include "firmware/registers.h"

namespace firmware {

namespace {

const char* slicer_names[4] = {"d0", "d1", "e0", "e1"};
const char* fail_names[6] = {"none", "calibration", "balance", "lock time-out", "PRBS time-out", "lock lost in READY"};

const char* fail_text(int fail) { return fail >= 0 && fail < 6 ? fail_names[fail] : "unknown reason"; }

std::uint16_t doubled(std::uint16_t value) { return static_cast<std::uint16_t>(std::min(2 * int(value), 0xffff)); }

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));

std::string format(const char* pattern, ...)
{
    char text[256];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(text, sizeof text, pattern, arguments);
    va_end(arguments);
    return text;
}

}  // namespace

const char* stop_name(Stop stop)
{
    switch (stop) {
    case Stop::none: return "none";
    case Stop::calibration_reach: return "calibration_reach";
    case Stop::retries: return "retries";
    case Stop::lock_losses: return "lock_losses";
    case Stop::no_progress: return "no_progress";
    case Stop::port: return "port";
    }
    return "unknown";
}

Wakeup::Wakeup(RegisterPort& port, const Settings& settings, const Policy& policy)
    : port_(port), settings_(settings), policy_(policy)
{
}

// REGISTERS
// Every setting is written and read back before each start, so that a retry carries exactly
// what the policy changed.
bool Wakeup::program(Report& report)
{
    const std::pair<int, std::uint16_t> writes[] = {
        {preset_words, settings_.preset_words},   {fast_words, settings_.fast_words},
        {mid_words, settings_.mid_words},         {cal_timeout, settings_.cal_timeout},
        {balance_timeout, settings_.balance_timeout}, {lock_timeout, settings_.lock_timeout},
        {prbs_timeout, settings_.prbs_timeout},   {cdr_gain, settings_.cdr_gain},
        {lock_config, settings_.lock_config},     {prbs_words, settings_.prbs_words},
        {cal_settle, settings_.cal_settle},       {probe_config, settings_.probe_config},
        {lock_watch, settings_.lock_watch},
    };
    for (const auto& write : writes)
        port_.write(write.first, write.second);
    for (const auto& write : writes) {
        const std::uint16_t value = port_.read(write.first);
        if (value != write.second) {
            report.stop = Stop::port;
            report.reason = format("register 0x%02x reads 0x%04x after 0x%04x was written", write.first, value,
                                   write.second);
            return false;
        }
    }
    return true;
}

bool Wakeup::start(Report& report)
{
    if (!program(report))
        return false;
    port_.write(control, 0);
    port_.write(control, control_start);
    Start record;
    record.word = port_.words();
    report.starts.push_back(record);
    ++wake_starts_;
    return true;
}

long Wakeup::step_budget() const
{
    return long(settings_.preset_words) + settings_.fast_words + settings_.mid_words + settings_.cal_timeout +
           settings_.balance_timeout + settings_.lock_timeout + settings_.prbs_timeout + policy_.margin_words;
}

// -1 when the firmware's own time-out ends the start
int Wakeup::poll_start(Report& report)
{
    Start& record = report.starts.back();
    for (;;) {
        port_.wait(policy_.poll_words);
        const Status now = decode_status(port_.read(status));
        record.end_word = port_.words();
        record.state = now.state;
        record.fail = now.fail;
        if (now.fail != fail_none)
            return now.fail;
        if (now.state == state_ready && now.prbs_pass)
            return 0;
        if (port_.words() - record.word > step_budget())
            return -1;
    }
}

void Wakeup::read_results(Report& report)
{
    report.code = port_.read(code) & 63;
    const std::uint16_t data = port_.read(trim_d);
    const std::uint16_t edge = port_.read(trim_e);
    report.trims = {signed_trim(data & 63), signed_trim((data >> 8) & 63), signed_trim(edge & 63),
                    signed_trim((edge >> 8) & 63)};
    report.prbs31_errors = port_.read(prbs31_errors);
}

// POLICY
// A trim at the end of its range means an offset that no retry can reach, so the firmware stops
// and names the slicer. Other failures retry, with more time where the step ran short of it.
bool Wakeup::act_on_fail(int fail, Report& report)
{
    Start& record = report.starts.back();
    auto stop = [&](Stop why, const std::string& reason) {
        stopped(report, why, reason);
        return false;
    };

    if (fail == fail_calibration) {
        read_results(report);
        std::string names;
        for (int index = 0; index < 4; ++index)
            if (std::abs(report.trims[static_cast<std::size_t>(index)]) >= trim_end) {
                report.slicers_at_end |= 1 << index;
                names += format("%s%s at %d", names.empty() ? "" : ", ", slicer_names[index],
                                report.trims[static_cast<std::size_t>(index)]);
            }
        if (report.slicers_at_end)
            return stop(Stop::calibration_reach,
                        "calibration failed with a trim at the end of its range (" + names +
                            "): that slicer's offset lies beyond the trim's reach");
    }

    // A loss of lock starts a new wake-up with its own retries.
    if (fail == fail_lock_lost) {
        ++report.lock_losses;
        if (report.lock_losses >= policy_.lock_losses)
            return stop(Stop::lock_losses, format("lock lost in READY %d times", report.lock_losses));
        record.action = "restart after a lock loss";
        wake_starts_ = 0;
        return true;
    }
    if (wake_starts_ >= policy_.starts)
        return stop(Stop::retries, format("%s on each of %d starts", fail_text(fail), wake_starts_));

    switch (fail) {
    case fail_calibration:
        settings_.cal_settle = std::min<std::uint16_t>(doubled(settings_.cal_settle), 255);
        settings_.cal_timeout = doubled(settings_.cal_timeout);
        record.action = format("retry with CAL_SETTLE %d and CAL_TIMEOUT %d", settings_.cal_settle,
                               settings_.cal_timeout);
        return true;
    case fail_balance:
        settings_.fast_words = doubled(settings_.fast_words);
        settings_.mid_words = doubled(settings_.mid_words);
        record.action = format("retry with FAST_WORDS %d and MID_WORDS %d", settings_.fast_words, settings_.mid_words);
        return true;
    case fail_lock:
        record.action = "retry unchanged";
        return true;
    case fail_prbs:
        report.prbs31_errors = port_.read(prbs31_errors);
        record.action = format("retry unchanged after %d PRBS31 errors", report.prbs31_errors);
        return true;
    default:
        return stop(Stop::no_progress, format("fail code %d, which the firmware does not know", fail));
    }
}

Report& Wakeup::stopped(Report& report, Stop why, const std::string& reason)
{
    report.starts.back().action = "stop";
    report.stop = why;
    report.reason = reason;
    return report;
}

// WAKE-UP AND WATCH
Report Wakeup::run(long watch_words)
{
    Report report;
    port_.wait(policy_.power_up_words);
    for (;;) {
        if (!start(report))
            return report;
        const int fail = poll_start(report);
        if (fail < 0)
            return stopped(report, Stop::no_progress,
                           format("no PRBS pass and no fail within %ld words of the start", step_budget()));
        if (fail != fail_none) {
            if (!act_on_fail(fail, report))
                return report;
            continue;
        }

        // READY WITH A PRBS PASS
        read_results(report);
        if (report.first_pass_word < 0) {
            report.first_pass_word = report.starts.back().end_word;
            report.first_pass_start = report.starts.back().word;
            report.first_pass_wake_words = port_.read(wake_words);
        }
        report.last_pass_word = report.starts.back().end_word;
        report.last_pass_start = report.starts.back().word;
        report.starts.back().action = "watch READY";
        bool restart = false;
        const long watch_end = port_.words() + watch_words;
        while (port_.words() < watch_end) {
            port_.wait(policy_.poll_words);
            const Status now = decode_status(port_.read(status));
            if (now.fail == fail_none && now.state == state_ready)
                continue;

            Start& record = report.starts.back();
            record.end_word = port_.words();
            record.state = now.state;
            record.fail = now.fail;
            if (now.fail == fail_none)
                return stopped(report, Stop::no_progress, "READY left with no fail");
            if (!act_on_fail(now.fail, report))
                return report;
            restart = true;
            break;
        }
        if (!restart) {
            report.ready = true;
            return report;
        }
    }
}

}  // namespace firmware
