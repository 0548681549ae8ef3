#include "model/pattern.h"
#include "model/session.h"

#include "check.h"

#include <stdexcept>
#include <vector>

namespace {

using unit::check;

// Codes in binary, each pushed with its edge code and a word
model::WordWatch watch_codes(const std::vector<int>& codes, std::uint16_t word = 0x5555)
{
    model::WordWatch watch;
    for (int code : codes)
        watch.push(model::gray_of(code), model::gray_of((code + 16) & 63), word);
    return watch;
}

template <typename Call>
bool throws(Call call)
{
    try {
        call();
    } catch (const std::invalid_argument&) {
        return true;
    }
    return false;
}

}  // namespace

int main()
{
    // STEPS AND WRAPS
    {
        const auto up = watch_codes({61, 62, 63, 0, 1, 1});
        check("watch_wrap_up", up.wraps_up == 1 && up.wraps_down == 0 && up.max_step == 1 && up.words == 5);
        const auto down = watch_codes({1, 0, 63, 62, 62});
        check("watch_wrap_down", down.wraps_down == 1 && down.wraps_up == 0 && down.max_step == 1);
        const auto turns = watch_codes({63, 0, 63, 0, 63, 0});
        check("watch_dither_nets_one_turn", turns.wraps_up - turns.wraps_down == 1 && turns.wraps_up == 3);
        check("watch_sees_double_step", watch_codes({10, 12}).max_step == 2 && watch_codes({12, 10}).max_step == 2);
        check("watch_double_step_over_the_wrap", watch_codes({63, 1}).max_step == 2 && watch_codes({63, 1}).wraps_up == 1);
        check("watch_first_word_only_primes", watch_codes({5}).words == 0 && watch_codes({5}).max_step == 0);
    }

    // GRAY LINES AND EDGE CODE
    {
        check("watch_gray_one_line", watch_codes({31, 32, 63, 0}).max_lines == 1);
        model::WordWatch binary;
        binary.push(31, model::gray_of(47), 0x5555);
        binary.push(32, model::gray_of(48), 0x5555);
        check("watch_binary_lines_seen", binary.max_lines == 6);
        model::WordWatch edge;
        edge.push(model::gray_of(10), model::gray_of(26), 0);
        edge.push(model::gray_of(10), model::gray_of(25), 0);
        edge.push(model::gray_of(60), model::gray_of(12), 0);
        check("watch_edge_code", edge.edge_mismatches == 1);
    }

    // LOCK PROBE OFFSETS
    {
        // Data code 20, edge offsets pushed one a word
        auto offsets = [](const std::vector<int>& steps, bool probing, int limit = 8) {
            model::WordWatch watch;
            watch.probe_limit = limit;
            for (int offset : steps)
                watch.push(model::gray_of(20), model::gray_of((36 + offset) & 63), 0x5555, probing);
            return watch;
        };
        const auto walk = offsets({0, 1, 2, 3, 2, 1, 0, -1, -2, -3, -2, -1, 0}, true, 3);
        check("watch_probe_walk_allowed", walk.edge_mismatches == 0 && walk.probes == 1 && walk.edge_max_step == 1);
        check("watch_probe_extremes", walk.edge_offset_high == 3 && walk.edge_offset_low == -3 && walk.probe_words == 10);
        check("watch_probe_beyond_limit", offsets({0, 1, 2, 3, 4, 3}, true, 3).edge_mismatches == 1);
        check("watch_probe_outside_lock", offsets({0, 1, 0}, false).edge_mismatches == 1);
        const auto jump = offsets({0, 1, 3, 2}, true);
        check("watch_probe_jump", jump.edge_mismatches == 1 && jump.edge_max_step == 2);
        check("watch_probe_starts_upwards", offsets({0, -1, 0, 1, 0}, true).probes == 1);
        model::WordWatch kept;
        kept.probe_limit = 5;
        kept.push(model::gray_of(20), model::gray_of(37), 0x5555, true);
        kept.clear();
        check("watch_clear_keeps_probe_limit", kept.probe_limit == 5 && kept.edge_mismatches == 0 && kept.probes == 0);
    }

    // WORDS WITHOUT TRANSITIONS
    {
        model::WordWatch watch;
        const int code = model::gray_of(20), edge = model::gray_of(36);
        watch.push(code, edge, 0x7fff);                     // primes, bit 15 low
        watch.push(code, edge, 0xffff);                     // transition at the boundary
        watch.push(code, edge, 0xffff);                     // quiet
        watch.push(model::gray_of(21), model::gray_of(37), 0xffff);  // moved after a quiet word
        watch.push(model::gray_of(21), model::gray_of(37), 0xfffe);  // busy
        watch.push(model::gray_of(22), model::gray_of(38), 0x0000);  // moved after a busy word
        watch.push(model::gray_of(22), model::gray_of(38), 0x0000);
        check("watch_quiet_words", watch.quiet_words == 3 && watch.busy_words == 3);
        check("watch_quiet_moves", watch.quiet_moves == 1);
        check("watch_last_busy", watch.last_busy == 5);
        const auto silent = watch_codes({7, 7, 8}, 0x0000);
        check("watch_move_after_zeros", silent.quiet_moves == 1 && silent.quiet_words == 2);
    }

    // PERIODIC ERRORS
    {
        const auto bits = model::periodic_bits(100, 48, 4);
        check("periodic_bits", bits == std::set<long>{100, 148, 196, 244});
        check("periodic_bits_none", model::periodic_bits(0, 1, 0).empty());
        check("periodic_bits_bad_period", throws([] { model::periodic_bits(0, 0, 3); }));
        check("periodic_bits_bad_start", throws([] { model::periodic_bits(-1, 5, 3); }));
        check("periodic_bits_bad_count", throws([] { model::periodic_bits(0, 5, -1); }));
    }

    // HELD DATA
    for (int level : {0, 1}) {
        const std::set<long> flipped = {3, 25, 60};
        const auto held = model::held_bits(model::Pattern::prbs7, flipped, 20, 40, level);
        model::BitSource original(model::Pattern::prbs7, flipped), changed(model::Pattern::prbs7, held);
        bool before = true, during = true, after = true;
        for (long k = 0; k < 200; ++k) {
            const int a = original.next(), b = changed.next();
            if (k < 20)
                before = before && a == b;
            else if (k <= 40)
                during = during && b == level;
            else
                after = after && a == b;
        }
        const std::string name = "held_bits_level_" + std::to_string(level);
        check(name + "_before", before);
        check(name + "_during", during);
        check(name + "_after", after);
    }
    return unit::failures == 0 ? 0 : 1;
}
