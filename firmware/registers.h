#pragma once

#include <cstdint>

namespace firmware {

// ADDRESSES
constexpr int control = 0x00;
constexpr int preset_words = 0x01;
constexpr int fast_words = 0x02;
constexpr int cal_timeout = 0x03;
constexpr int balance_timeout = 0x04;
constexpr int lock_timeout = 0x05;
constexpr int prbs_timeout = 0x06;
constexpr int cdr_gain = 0x07;
constexpr int lock_config = 0x08;
constexpr int prbs_words = 0x09;
constexpr int cal_settle = 0x0e;
constexpr int mid_words = 0x0f;
constexpr int status = 0x10;
constexpr int code = 0x11;
constexpr int trim_d = 0x12;
constexpr int trim_e = 0x13;
constexpr int prbs31_errors = 0x15;
constexpr int wake_words = 0x16;
constexpr int probe_config = 0x18;
constexpr int lock_watch = 0x19;

// CONTROL BITS
constexpr std::uint16_t control_start = 0x01;

// STEPS AND REASONS
constexpr int state_ready = 8;

enum Fail { fail_none = 0, fail_calibration = 1, fail_balance = 2, fail_lock = 3, fail_prbs = 4, fail_lock_lost = 5 };

struct Status {
    int state = 0;
    int fail = 0;
    bool locked = false;
    bool prbs_pass = false;
    bool prbs7_synced = false;
    bool prbs31_synced = false;
    bool lock_lost = false;
};

inline Status decode_status(std::uint16_t value)
{
    Status status;
    status.state = value & 15;
    status.fail = (value >> 4) & 7;
    status.locked = (value >> 7) & 1;
    status.prbs_pass = (value >> 8) & 1;
    status.prbs7_synced = (value >> 9) & 1;
    status.prbs31_synced = (value >> 10) & 1;
    status.lock_lost = (value >> 11) & 1;
    return status;
}

// Sign and magnitude, bit 5 set for a raised threshold
inline int signed_trim(int field) { return (field & 32) ? (field & 31) : -(field & 31); }

constexpr int trim_end = 31;
constexpr double word_ns = 1.28;

}  // namespace firmware
