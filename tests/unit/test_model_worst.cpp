#include "model/worst.h"

#include "check.h"

#include <cmath>
#include <iterator>
#include <limits>
#include <string>
#include <utility>

namespace {

using unit::check;
using unit::throws_with;

}  // namespace

int main()
{
    // LARGEST IN EITHER ORDER
    {
        model::Worst<std::string> rising("wakeup_ns"), falling("wakeup_ns");
        rising.offer(1167.36, "first");
        rising.offer(1249.28, "second");
        falling.offer(1249.28, "second");
        falling.offer(1167.36, "first");
        check("worst_rising", rising.value() == 1249.28 && rising.at() == "second");
        check("worst_falling", falling.value() == 1249.28 && falling.at() == "second");
    }

    // ABS OF SIGNED ERRORS, FIRST ON A TIE
    {
        model::Worst<int> error("cdr_error_mv");
        for (const auto& [value, at] : {std::pair{2.1, 1}, std::pair{-17.2, 2}, std::pair{17.2, 3}, std::pair{-4.0, 4}})
            error.offer(std::fabs(value), at);
        check("worst_abs_negative_kept", error.value() == 17.2 && error.at() == 2);
    }

    // LIMIT OF A WAKE SHORT OF READY
    {
        model::Worst<int> wakeup("wakeup_ns");
        wakeup.offer(1208.32, 1);
        wakeup.offer(10000.0, 2);
        wakeup.offer(1290.24, 3);
        check("worst_not_ready_wins", wakeup.value() == 10000.0 && wakeup.at() == 2);
    }

    // MISSING AND GARBLED
    {
        model::Worst<int> empty("ready_error_mv");
        check("worst_without_case_fails", throws_with([&] { empty.value(); }, "ready_error_mv: no case") &&
                                              throws_with([&] { empty.at(); }, "no case"));
        model::Worst<int> garbled("cdr_error_mv");
        garbled.offer(3.0, 1);
        check("worst_nan_fails", throws_with([&] { garbled.offer(std::nan(""), 2); }, "not a number"));
        check("worst_infinity_fails",
              throws_with([&] { garbled.offer(std::numeric_limits<double>::infinity(), 3); }, "not a number"));
    }

    // SPREAD OF THE BER SEEDS
    {
        const std::pair<double, int> draws[] = {{-9.2, 1}, {-8.7, 2}, {-9.9, 3}, {-9.4, 4}};
        model::Spread<int> forward("ber_log10"), backward("ber_log10");
        for (const auto& [value, seed] : draws)
            forward.offer(value, seed);
        for (auto draw = std::rbegin(draws); draw != std::rend(draws); ++draw)
            backward.offer(draw->first, draw->second);
        check("spread_worst_ber", forward.highest() == -8.7 && forward.highest_at() == 2);
        check("spread_best_ber", forward.lowest() == -9.9 && forward.lowest_at() == 3);
        check("spread_reversed", backward.highest() == -8.7 && backward.highest_at() == 2 && backward.lowest() == -9.9 &&
                                     backward.lowest_at() == 3);
    }

    // LOWEST TOLERANCE OF THE THREE PPM
    {
        model::Spread<double> rising("jtol_uipp"), falling("jtol_uipp");
        rising.offer(0.52, -200.0);
        rising.offer(1.09, 0.0);
        falling.offer(1.09, 0.0);
        falling.offer(0.52, -200.0);
        check("spread_lowest_rising", rising.lowest() == 0.52 && rising.lowest_at() == -200.0);
        check("spread_lowest_falling", falling.lowest() == 0.52 && falling.lowest_at() == -200.0);
        check("spread_highest_kept", rising.highest() == 1.09 && falling.highest_at() == 0.0);
        model::Spread<int> tie("jtol_uipp");
        tie.offer(1.0, 1);
        tie.offer(1.0, 2);
        check("spread_first_on_tie", tie.lowest_at() == 1 && tie.highest_at() == 1);
    }

    // SPREAD MISSING AND GARBLED
    {
        model::Spread<int> empty("ber_log10");
        check("spread_without_case_fails", throws_with([&] { empty.highest(); }, "ber_log10: no case") &&
                                               throws_with([&] { empty.lowest(); }, "ber_log10: no case") &&
                                               throws_with([&] { empty.lowest_at(); }, "no case"));
        model::Spread<int> garbled("jtol_uipp");
        garbled.offer(1.0, 1);
        check("spread_nan_fails", throws_with([&] { garbled.offer(std::nan(""), 2); }, "not a number"));
        check("spread_infinity_fails",
              throws_with([&] { garbled.offer(-std::numeric_limits<double>::infinity(), 3); }, "not a number"));
        check("spread_kept_after_garbled", garbled.lowest() == 1.0 && garbled.highest() == 1.0);
    }

    return unit::failures ? 1 : 0;
}
