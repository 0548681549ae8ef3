#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "measure/agreement.h"
#include "measure/options.h"

#include "check.h"

namespace {

using unit::check;
using unit::near;

measure::Options parse(std::vector<std::string> words)
{
    std::vector<char*> argv;
    for (auto& word : words)
        argv.push_back(word.data());
    return measure::parse_options(static_cast<int>(argv.size()), argv.data(), 2);
}

bool throws(const std::function<void()>& action)
{
    return unit::throws_with(action, "");
}

}  // namespace

int main()
{
    // OPTIONS
    {
        const auto options = parse({"tool", "mode", "--ui", "80e-12", "--wave", "lane.txt"});
        check("options_number", near(options.number("ui"), 80e-12, 1e-24));
        check("options_text", options.text("wave") == "lane.txt");
        check("options_fallback", near(options.number("t0", 2.5), 2.5, 0) && options.text("pos", "v(a)") == "v(a)");
        check("options_missing_fails", throws([&] { options.number("t0"); }) && throws([&] { options.text("pos"); }));
    }
    check("options_garbled_number_fails",
          throws([] { parse({"tool", "mode", "--ui", "80ps"}).number("ui"); }) &&
              throws([] { parse({"tool", "mode", "--ui", "nan"}).number("ui"); }) &&
              throws([] { parse({"tool", "mode", "--ui", ""}).number("ui"); }));
    check("options_no_value_fails", throws([] { parse({"tool", "mode", "--ui"}); }));
    check("options_bare_word_fails", throws([] { parse({"tool", "mode", "ui", "80e-12"}); }));
    check("options_integer", measure::integer("854", "mid") == 854 && measure::integer("0x0f", "address") == 15 &&
                                 measure::integer("-200", "ppm") == -200);
    check("options_garbled_integer_fails",
          throws([] { measure::integer("12.5", "x"); }) && throws([] { measure::integer("", "x"); }) &&
              throws([] { measure::integer("0x1g", "x"); }));

    // KNOWN NAMES AND FLAGS
    {
        std::vector<std::string> words{"tool", "wake", "--no-noise", "--ppm", "-200"};
        std::vector<char*> argv;
        for (auto& word : words)
            argv.push_back(word.data());
        const auto options = measure::parse_options(5, argv.data(), 2, {"ppm", "no-noise"}, {"no-noise"});
        check("options_flag", options.flag("no-noise") && !options.has("no-noise"));
        check("options_negative_value", near(options.number("ppm"), -200, 0));
        check("options_unknown_fails", throws([&] { measure::parse_options(5, argv.data(), 2, {"ppm"}, {"no-noise"}); }));
    }

    // AGREEMENT
    // 88 mV against 110 mV is 20 %, and the other way round 25 %: the transistor figure is the base.
    check("agreement_low_model", near(measure::error_pct(88, 110), 20.0, 1e-9));
    check("agreement_high_model", near(measure::error_pct(110, 88), 25.0, 1e-9));
    check("agreement_equal", near(measure::error_pct(28.4, 28.4), 0.0, 1e-12));
    check("agreement_closed_eye_fails", throws([] { measure::error_pct(10, 0); }) &&
                                            throws([] { measure::error_pct(10, -3); }));
    check("agreement_nan_fails", throws([] { measure::error_pct(std::nan(""), 10); }));
    return unit::failures == 0 ? 0 : 1;
}
