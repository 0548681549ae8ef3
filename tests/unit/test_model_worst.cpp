#include "model/worst.h"

#include "check.h"

#include <cmath>
#include <limits>
#include <string>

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

    return unit::failures ? 1 : 0;
}
