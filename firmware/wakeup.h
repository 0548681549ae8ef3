#pragma once

#include <array>
#include <cstdint>
#include <string>
#include <vector>

#include "firmware/register_port.h"

namespace firmware {

// Written at every start; the values are the logic's own reset values
struct Settings {
    std::uint16_t preset_words = 32;
    std::uint16_t fast_words = 125;
    std::uint16_t mid_words = 854;
    std::uint16_t cal_timeout = 160;
    std::uint16_t balance_timeout = 120;
    std::uint16_t lock_timeout = 600;
    std::uint16_t prbs_timeout = 400;
    std::uint16_t cdr_gain = 0x81;
    std::uint16_t lock_config = 0x4020;
    std::uint16_t prbs_words = 64;
    std::uint16_t cal_settle = 4;
    std::uint16_t probe_config = 0x08c8;
    std::uint16_t lock_watch = 4;
};

struct Policy {
    int starts = 3;        // starts of one wake-up, the first included
    int lock_losses = 3;   // losses in READY that restart before the firmware stops
    int poll_words = 8;    // STATUS read every so many words
    int margin_words = 64; // beyond the programmed steps before the firmware's own time-out
    int power_up_words = 4; // the port's reset synchroniser
};

enum class Stop { none, calibration_reach, retries, lock_losses, no_progress, port };

struct Start {
    long word = 0;        // of the CONTROL write, from power-up
    long end_word = 0;    // of the poll that saw READY with PRBS pass, a fail or the time-out
    int fail = 0;
    int state = 0;
    std::string action;   // what the firmware did next
};

struct Report {
    bool ready = false;          // READY with a PRBS pass when the firmware returned
    Stop stop = Stop::none;
    std::string reason;          // on a stop
    long first_pass_word = -1;   // power-up to the first poll that saw a PRBS pass
    long first_pass_start = -1;  // the CONTROL write of that start
    int first_pass_wake_words = 0;  // the logic's WAKE_WORDS of that start
    long last_pass_word = -1;    // the same for the last pass
    long last_pass_start = -1;
    int slicers_at_end = 0;      // d0 d1 e0 e1 as bits 0 to 3, trims at the end of their range
    int lock_losses = 0;
    int code = 0;
    std::array<int, 4> trims{};  // d0 d1 e0 e1, signed
    std::uint16_t prbs31_errors = 0;
    std::vector<Start> starts;
};

const char* stop_name(Stop stop);

class Wakeup {
public:
    Wakeup(RegisterPort& port, const Settings& settings, const Policy& policy);

    // Wakes the lane, then watches READY for `watch_words` words after each pass
    Report run(long watch_words);

private:
    bool program(Report& report);
    bool start(Report& report);
    int poll_start(Report& report);  // state entered or fail seen: 0 for READY with PRBS pass
    bool act_on_fail(int fail, Report& report);
    void read_results(Report& report);
    Report& stopped(Report& report, Stop why, const std::string& reason);  // the last start ends the run
    long step_budget() const;

    RegisterPort& port_;
    Settings settings_;
    Policy policy_;
    int wake_starts_ = 0;
};

}  // namespace firmware
