#include "model/session.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace model {

namespace {

constexpr int reset_cycles = 8;
constexpr int settle_cycles = 16;
constexpr int probe_config = 0x18;  // offset in [3:0]

}  // namespace

const char* fail_name(int fail)
{
    switch (fail) {
    case 0: return "none";
    case 1: return "calibration";
    case 2: return "balance";
    case 3: return "lock time-out";
    case 4: return "prbs time-out";
    case 5: return "lock lost in READY";
    default: return "unknown";
    }
}

Session::Session(const Tables& tables, const Frontend& frontend, const TransmitterSettings& transmitter,
                 const ReceiverSettings& receiver)
    : tables_(tables), frontend_(frontend), transmitter_(transmitter), link_(tables, frontend, transmitter_, receiver)
{
    last_binary_ = binary_of(logic_.outputs().code_data);
    code_ = last_binary_;
}

Controls Session::controls() const
{
    const LogicOutputs& out = logic_.outputs();
    Controls controls;
    controls.code = code_;
    controls.edge_offset = code_change((binary_of(out.code_data) + 16) & 63, binary_of(out.code_edge));
    for (std::size_t index = 0; index < 4; ++index)
        controls.trim[index] = signed_trim(out.trim[index]);
    controls.preset = out.preset;
    controls.fast = out.fast;
    controls.mid = out.mid;
    controls.mute = out.mute;
    return controls;
}

void Session::step()
{
    const Cycle cycle = link_.step(controls());
    const LogicOutputs& out = logic_.step(cycle.data, cycle.edge);

    // UNWRAP THE CODE
    const int binary = binary_of(out.code_data);
    code_ += code_change(last_binary_, binary);
    last_binary_ = binary;

    if (logic_.word_edge()) {
        const bool probing = out.state == lock_state;
        const long probes = watch_.probes;
        watch_.push(out.code_data, out.code_edge, out.word, probing);
        if (watch_.probes != probes)
            last_probe_ = time();
        if (hold_start_ >= 0.0)
            hold_watch_.push(out.code_data, out.code_edge, out.word, probing);
    }
    if (hold_state_ >= 0 && hold_entered_ < 0.0 && out.state == hold_state_)
        hold_entered_ = time();
    if (hold_start_ < 0.0 && hold_entered_ >= 0.0 && time() >= hold_entered_ + hold_delay_)
        begin_hold();
}

void Session::hold_data(int state, int level, double span, double delay)
{
    if (state < 0 || state > 8 || (level != 0 && level != 1) || span <= 0.0 || delay < 0.0)
        throw std::invalid_argument("data hold: state 0 to 8, level 0 or 1, a positive span and no negative delay");
    hold_state_ = state;
    hold_level_ = level;
    hold_span_ = span;
    hold_delay_ = delay;
}

// The transmitter is built again with more flipped bits. Its jitter draws do not depend on
// the bits, so every bit before the hold keeps its value and its edge time.
void Session::begin_hold()
{
    const TransmitterSettings& tx = transmitter_.settings();
    const long last_period = link_.cycles() * Link::periods_per_cycle - 1;
    double latest = 0.0;
    for (Slicer slicer : {d0, d1, e0, e1})
        latest = std::max(latest, link_.instant(slicer, last_period, code_ + 1));
    const double reach = frontend_.lead() + (0.5 * tx.sj_uipp + 1.0) * tx.ui + 10.0 * tx.rj;
    const long first = std::max(0L, static_cast<long>(std::ceil((latest + reach - tx.t0 - tx.shift) / transmitter_.unit())));
    const long last = first + static_cast<long>(std::ceil(hold_span_ / transmitter_.unit()));

    TransmitterSettings held = tx;
    held.flipped = held_bits(tx.pattern, tx.flipped, first, last, hold_level_, tx.phase);
    transmitter_ = Transmitter(held);
    hold_start_ = transmitter_.nominal(first);
}

WakeResult Session::wake(int control, const std::vector<std::pair<int, int>>& writes, double limit, std::FILE* trace)
{
    WakeResult result;
    result.entry.fill(-1.0);
    result.entry_error.fill(0.0);

    // RESET
    logic_.set_reset(true);
    for (int i = 0; i < reset_cycles; ++i)
        step();
    logic_.set_reset(false);
    for (int i = 0; i < settle_cycles; ++i)
        step();

    // REGISTERS, THEN START
    for (const auto& write : writes)
        logic_.write(write.first, write.second);
    logic_.write(0x00, control);
    while (!logic_.idle())
        step();
    result.start = time();
    result.start_cycles = link_.cycles();
    watch_.probe_limit = 0;
    hold_watch_.probe_limit = 0;
    watch_.clear();
    last_probe_ = -1.0;

    // The watches allow the probe the offset held in PROBE_CONFIG. It is read after the start, so
    // that the read does not move the start, and lands long before LOCK.
    logic_.read(probe_config);
    bool limit_read = false;

    // RUN
    // Controls from step k apply over the link's cycle k, so a change is timed at the cycle
    // that first uses it.
    auto lines_of = [this](double at) {
        const Controls now = controls();
        return ControlChange{at, now.preset, now.fast, now.mid, now.mute};
    };
    result.changes.push_back(lines_of(0.0));
    int state = logic_.outputs().state;
    result.entry.at(static_cast<std::size_t>(state)) = 0.0;
    while (time() - result.start < limit) {
        step();
        if (!limit_read && logic_.read_ready()) {
            watch_.probe_limit = logic_.last_read() & 15;
            hold_watch_.probe_limit = watch_.probe_limit;
            limit_read = true;
        }
        const ControlChange lines = lines_of(time() - result.start);
        const ControlChange& last = result.changes.back();
        if (lines.preset != last.preset || lines.fast != last.fast || lines.mid != last.mid || lines.mute != last.mute)
            result.changes.push_back(lines);
        const LogicOutputs& out = logic_.outputs();
        if (out.state != state) {
            state = out.state;
            auto& entry = result.entry.at(static_cast<std::size_t>(state));
            if (entry < 0.0) {
                entry = time() - result.start;
                result.entry_error.at(static_cast<std::size_t>(state)) = link_.dc_error();
            }
        }
        if (trace && logic_.word_edge()) {
            const Controls now = controls();
            std::fprintf(trace, "%.4f %d %ld %d %d %d %d %d %d %d %d %d %d %.4f %.4f\n", (time() - result.start) * 1e9,
                         binary_of(out.code_data), code_, now.trim[0], now.trim[1], now.trim[2], now.trim[3], out.state,
                         out.fail, now.preset ? 1 : 0, now.fast ? 1 : 0, now.mid ? 1 : 0, now.mute ? 1 : 0,
                         link_.sink() * 1e6, link_.dc_error() * 1e3);
        }
        if (out.state == ready_state || out.fail != 0)
            break;
    }

    result.stop_error = link_.dc_error();

    // The logic's own count, read back through the register port once the PROBE_CONFIG read is
    // done, which only a wake of a few words can leave pending
    while (!logic_.idle())
        step();
    logic_.read(0x16);
    while (!logic_.read_ready())
        step();
    result.wake_words = logic_.last_read();

    const LogicOutputs& out = logic_.outputs();
    result.ready = out.state == ready_state && out.fail == 0;
    result.fail = out.fail;
    result.state = out.state;
    result.code = binary_of(out.code_data);
    for (std::size_t index = 0; index < 4; ++index)
        result.trim[index] = signed_trim(out.trim[index]);
    result.wakeup = result.ready ? result.entry[8] : limit;
    result.probe = last_probe_ < 0.0 ? -1.0 : last_probe_ - result.start;
    result.probes = watch_.probes;
    return result;
}

}  // namespace model
