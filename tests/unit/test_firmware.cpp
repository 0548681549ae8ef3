#include <map>
#include <vector>

#include "firmware/alignment.h"
#include "firmware/registers.h"
#include "firmware/wakeup.h"
#include "tests/unit/check.h"

using namespace firmware;

namespace {

// SCRIPTED LANE
// Each start plays the next outcome: the step and fail that STATUS shows from `at` words after
// the start, READY with a PRBS pass when fail is 0, and a lock loss `lost` words after that.
struct Outcome {
    int fail = 0;
    int state = state_ready;
    long at = 1500;
    long lost = -1;
    std::uint16_t trim_d = 0;
    std::uint16_t trim_e = 0;
};

class ScriptedPort : public RegisterPort {
public:
    explicit ScriptedPort(std::vector<Outcome> script) : script_(std::move(script)) {}

    void write(int address, std::uint16_t value) override
    {
        ++words_;
        registers[address] = value;
        if (address == control && (value & control_start) && !(last_control_ & control_start)) {
            started_ = words_;
            ++starts;
            current_ = next_ < script_.size() ? script_[next_++] : Outcome{0, 2, 1L << 30};
            written_at_start.push_back(registers);
        }
        if (address == control)
            last_control_ = value;
    }

    std::uint16_t read(int address) override
    {
        words_ += 2;
        if (address == status)
            return status_now();
        if (address == trim_d)
            return current_.trim_d;
        if (address == trim_e)
            return current_.trim_e;
        if (address == wake_words)
            return static_cast<std::uint16_t>(current_.at);
        if (address == corrupt_address)
            return static_cast<std::uint16_t>(registers[address] ^ 1);
        return registers[address];
    }

    void wait(long words) override { words_ += words; }
    long words() const override { return words_; }

    std::map<int, std::uint16_t> registers;
    std::vector<std::map<int, std::uint16_t>> written_at_start;
    int starts = 0;
    int corrupt_address = -1;

private:
    std::uint16_t status_now() const
    {
        if (starts == 0)
            return 0;
        const long since = words_ - started_;
        if (since < current_.at)
            return 2;
        if (current_.fail != fail_none)
            return static_cast<std::uint16_t>(current_.fail << 4 | current_.state);
        if (current_.lost >= 0 && since >= current_.at + current_.lost)
            return static_cast<std::uint16_t>(1 << 11 | fail_lock_lost << 4 | state_ready);
        return static_cast<std::uint16_t>(1 << 10 | 1 << 8 | 1 << 7 | state_ready);
    }

    std::vector<Outcome> script_;
    std::size_t next_ = 0;
    Outcome current_;
    long words_ = 0;
    long started_ = 0;
    std::uint16_t last_control_ = 0;
};

Report run(ScriptedPort& port, long watch = 200)
{
    Wakeup wakeup(port, Settings(), Policy());
    return wakeup.run(watch);
}

}  // namespace

int main()
{
    using unit::check;

    // STATUS FIELDS
    const Status ready = decode_status(0x588);
    check("status_ready_fields", ready.state == 8 && ready.fail == 0 && ready.locked && ready.prbs_pass &&
                                     ready.prbs31_synced && !ready.prbs7_synced && !ready.lock_lost);
    const Status lost = decode_status(0x858);
    check("status_lost_fields", lost.state == 8 && lost.fail == 5 && lost.lock_lost && !lost.locked && !lost.prbs_pass);
    check("trim_sign", signed_trim(32 | 31) == 31 && signed_trim(31) == -31 && signed_trim(32 | 5) == 5);

    // CLEAN WAKE
    {
        ScriptedPort port({Outcome{}});
        const Report report = run(port);
        check("clean_ready", report.ready && report.stop == Stop::none && report.starts.size() == 1);
        const long after = report.first_pass_word - report.first_pass_start;
        check("clean_pass_time", after >= 1500 && after <= 1500 + Policy().poll_words + 2);
        check("clean_programmed", port.registers[mid_words] == 854 && port.registers[fast_words] == 125 &&
                                      port.registers[cdr_gain] == 0x81 && port.registers[cal_timeout] == 160);
        check("clean_wake_words", report.first_pass_wake_words == 1500);
    }

    // CALIBRATION BEYOND THE TRIM'S REACH
    // d1 at +31 in the data register's high byte, e0 at -31 in the edge register's low byte
    {
        ScriptedPort port({Outcome{fail_calibration, 4, 1200, -1, (32 | 31) << 8, 0}});
        const Report report = run(port);
        check("reach_d1_stop", !report.ready && report.stop == Stop::calibration_reach && report.starts.size() == 1);
        check("reach_d1_slicer", report.slicers_at_end == 2 && report.trims[1] == 31);
        check("reach_d1_reason", report.reason.find("d1 at 31") != std::string::npos);
    }
    {
        ScriptedPort port({Outcome{fail_calibration, 4, 1200, -1, 0, 31}});
        const Report report = run(port);
        check("reach_e0_slicer", report.stop == Stop::calibration_reach && report.slicers_at_end == 4 &&
                                     report.trims[2] == -31);
    }

    // CALIBRATION TIME-OUT WITH TRIMS INSIDE THEIR RANGE
    {
        ScriptedPort port({Outcome{fail_calibration, 4, 1200, -1, 20, 0}, Outcome{}});
        const Report report = run(port);
        check("cal_timeout_retry", report.ready && report.starts.size() == 2 && port.written_at_start.size() == 2);
        check("cal_timeout_doubled", port.written_at_start[1][cal_settle] == 8 &&
                                         port.written_at_start[1][cal_timeout] == 320 &&
                                         port.written_at_start[0][cal_settle] == 4);
    }

    // BALANCE: MORE TIME FOR THE DC LOOP
    {
        ScriptedPort port({Outcome{fail_balance, 5}, Outcome{fail_balance, 5}, Outcome{}});
        const Report report = run(port);
        check("balance_third_start", report.ready && report.starts.size() == 3);
        check("balance_doubled", port.written_at_start[2][fast_words] == 500 &&
                                     port.written_at_start[2][mid_words] == 3416 &&
                                     port.written_at_start[1][mid_words] == 1708);
    }

    // LOCK TIME-OUTS UP TO THE LIMIT OF STARTS
    {
        ScriptedPort port({Outcome{fail_lock, 6}, Outcome{fail_lock, 6}, Outcome{fail_lock, 6}, Outcome{}});
        const Report report = run(port);
        check("lock_retries_stop", !report.ready && report.stop == Stop::retries && report.starts.size() == 3 &&
                                       port.starts == 3);
        check("lock_unchanged", port.written_at_start[2][lock_timeout] == 600);
    }

    // LOCK LOST IN READY
    {
        ScriptedPort port({Outcome{0, state_ready, 1500, 100}, Outcome{}});
        const Report report = run(port, 400);
        check("lost_restart", report.ready && report.lock_losses == 1 && report.starts.size() == 2);
        check("lost_pass_times", report.last_pass_start > report.first_pass_word && report.first_pass_word > 1500);
        check("lost_action", report.starts[0].action == "restart after a lock loss" && report.starts[0].fail == 5);
    }
    {
        const Outcome losing{0, state_ready, 1500, 100};
        ScriptedPort port({losing, losing, losing, losing});
        const Report report = run(port, 400);
        check("lost_three_stop", !report.ready && report.stop == Stop::lock_losses && report.lock_losses == 3 &&
                                     report.starts.size() == 3);
    }

    // NO PROGRESS AND A BROKEN PORT
    {
        ScriptedPort port({Outcome{0, 2, 1L << 30}});
        const Report report = run(port);
        check("no_progress_stop", !report.ready && report.stop == Stop::no_progress && report.starts.size() == 1);
        const long budget = 32 + 125 + 854 + 160 + 120 + 600 + 400 + 64;
        const long ran = report.starts[0].end_word - report.starts[0].word;
        check("no_progress_budget", ran > budget && ran <= budget + Policy().poll_words + 2);
    }
    {
        ScriptedPort port({Outcome{}});
        port.corrupt_address = mid_words;
        const Report report = run(port);
        check("port_readback_stop", !report.ready && report.stop == Stop::port && port.starts == 0 &&
                                        report.reason.find("0x0f") != std::string::npos);
    }

    // START ALIGNMENT
    // 24 words (48 cycles of 640 ps) later at 80 ps a bit is 384 bits back in the sequence.
    {
        const double cycle = 640e-12;
        const Alignment plain = align_start(1000000, 25e-12, 48, cycle, 80e-12);
        check("align_words_later", plain.bits == 384 && plain.phase == 1000000 - 384 &&
                                       unit::near(plain.shift, 25e-12, 1e-21));
        check("align_wraps", align_start(100, 0.0, 48, cycle, 80e-12).phase == prbs31_period - 284 &&
                                 align_start(384, 0.0, 48, cycle, 80e-12).phase == 0);
        check("align_phase_reduced", align_start(prbs31_period + 500, 0.0, 0, cycle, 80e-12).phase == 500);
        check("align_none", align_start(7, 1e-12, 0, cycle, 80e-12).phase == 7 &&
                                align_start(7, 1e-12, 0, cycle, 80e-12).shift == 1e-12);

        // At -200 ppm a bit is 79.984 ps, so 48 cycles are 384.0768 bits: 384 bits and 6.144 ps.
        // At +200 ppm they are 383.9232 bits, the same 384 and 6.144 ps early.
        const Alignment slow = align_start(1000000, 0.0, 48, cycle, 80e-12 * (1 - 200e-6));
        const Alignment fast = align_start(1000000, 0.0, 48, cycle, 80e-12 * (1 + 200e-6));
        check("align_minus_200ppm", slow.bits == 384 && unit::near(slow.shift, 6.144e-12, 1e-18));
        check("align_plus_200ppm", fast.bits == 384 && unit::near(fast.shift, -6.144e-12, 1e-18));

        // 400 cycles at -200 ppm are 3200.64 bits, rounded up to 3201 and 28.784 ps early
        const double unit = 80e-12 * (1 - 200e-6);
        const Alignment far = align_start(5000, 3e-12, 400, cycle, unit);
        check("align_rounds_to_nearest", far.bits == 3201 && far.phase == 5000 - 3201 &&
                                             unit::near(far.shift, 3e-12 - 28.784e-12, 1e-18));
        bool same_instants = true;
        for (long k = 0; k < 2000; k += 97)
            same_instants = same_instants &&
                            unit::near(double(k + far.bits) * unit + far.shift, double(k) * unit + 3e-12 + 400 * cycle, 1e-18);
        check("align_same_instants", same_instants);

        check("align_earlier_fails", unit::throws_with([] { align_start(0, 0.0, -2, 640e-12, 80e-12); }, "before"));
        check("align_bad_unit_fails", unit::throws_with([] { align_start(0, 0.0, 2, 640e-12, 0.0); }, "positive") &&
                                          unit::throws_with([] { align_start(0, 0.0, 2, -640e-12, 80e-12); }, "positive") &&
                                          unit::throws_with([] { align_start(0, std::nan(""), 2, 640e-12, 80e-12); }, "finite"));
    }
    return unit::failures == 0 ? 0 : 1;
}
