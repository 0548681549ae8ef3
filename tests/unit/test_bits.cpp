#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "measure/bits.h"
#include "measure/prbs.h"
#include "measure/wave.h"

#include "check.h"

namespace {

using unit::check;

// Bit k of the stream goes to stream (rotation + k) mod 8; with wrap, the part past
// stream 7 lands in the next word.
std::vector<measure::Word> pack(const std::vector<int>& data, const std::vector<int>& edge, int rotation, bool wrap)
{
    const std::size_t count = data.size() / 8 + (wrap ? 1 : 0);
    std::vector<measure::Word> words(count);
    for (std::size_t k = 0; k < data.size(); ++k) {
        const std::size_t place = (k % 8) + rotation;
        const std::size_t word = k / 8 + ((wrap && place >= 8) ? 1 : 0);
        words[word].data[place % 8] = data[k];
        words[word].edge[place % 8] = edge[k];
    }
    return words;
}

struct Sent {
    std::vector<int> data;
    std::vector<int> edge;
};

// Edge bits equal their neighbours where those agree, and alternate at transitions.
Sent sent(int offset, std::size_t count)
{
    const auto long_run = measure::prbs7(offset + count + 1);
    Sent result;
    for (std::size_t k = 0; k < count; ++k) {
        const int now = long_run[offset + k], next = long_run[offset + k + 1];
        result.data.push_back(now);
        result.edge.push_back(now == next ? now : static_cast<int>(k % 2));
    }
    return result;
}

std::string tool(const char* self)
{
    std::string path = self;
    const auto slash = path.rfind('/');
    return (slash == std::string::npos ? std::string(".") : path.substr(0, slash)) + "/../bin/lane_eval";
}

}  // namespace

int main(int, char** argv)
{
    const auto period = measure::prbs7(measure::prbs7_period);

    // CLEAN PATTERN
    {
        const Sent s = sent(37, 256);
        const auto found = measure::align_words(pack(s.data, s.edge, 0, false), period);
        check("clean_no_errors", found.errors() == 0);
        check("clean_offset_found", found.offset == 37 && found.rotation == 0);
        check("clean_bit_count", found.bits == 256);
    }

    // PLANTED ERRORS
    {
        Sent s = sent(5, 256);
        std::size_t flat = 0;  // an edge with equal neighbours
        while (s.data[flat] != s.data[flat + 1] || flat < 100)
            ++flat;
        std::size_t step = 0;  // an edge at a transition
        while (s.data[step] == s.data[step + 1] || step < 150)
            ++step;
        s.data[60] ^= 1;
        s.edge[flat] ^= 1;
        s.edge[step] ^= 1;
        const auto found = measure::align_words(pack(s.data, s.edge, 0, false), period);
        check("planted_data_error_counted", found.data_errors == 1);
        check("planted_edge_error_counted", found.edge_errors == 1);
        check("planted_total", found.errors() == 2);
        check("planted_offset_kept", found.offset == 5);
    }

    // ROTATIONS
    {
        const Sent s = sent(90, 264);
        const auto plain = measure::align_words(pack(s.data, s.edge, 2, false), period);
        check("rotation_2_found", plain.rotation == 2 && !plain.wrap && plain.errors() == 0 && plain.offset == 90);
        // The streams below 6 of the first word hold the bits sent just before, so a smaller
        // rotation reading one word earlier fits as well.
        auto words = pack(s.data, s.edge, 6, true);
        const Sent before = sent(84, 6);
        for (int stream = 0; stream < 6; ++stream) {
            words[0].data[stream] = before.data[stream];
            words[0].edge[stream] = before.edge[stream];
        }
        const auto wrapped = measure::align_words(words, period);
        check("rotation_6_wrapped_found", wrapped.wrap && wrapped.errors() == 0 && wrapped.bits == 264 &&
                                              wrapped.offset + 6 - wrapped.rotation == 90);
        const auto wrong = measure::count_errors(measure::rebuild(pack(s.data, s.edge, 6, true), 6, false), period, 90);
        check("rotation_wrong_wrap_errs", wrong.data_errors > 20);
    }

    // STREAMS READ FROM A WAVEFORM
    {
        // clk_hs rises at 100 ps and 740 ps, and the streams change 10 ps ahead of the second read.
        measure::Wave wave;
        wave.names = {"time", "v(clk_hs)"};
        for (int s = 0; s < 8; ++s)
            wave.names.push_back("v(din" + std::to_string(s) + ")");
        for (int s = 0; s < 8; ++s)
            wave.names.push_back("v(ein" + std::to_string(s) + ")");
        wave.columns.assign(17, {});
        for (int step = 0; step <= 1400; ++step) {
            const double t = step * 1e-12;
            wave.time.push_back(t);
            const double phase = std::fmod(t - 100e-12 + 640e-12, 640e-12);
            wave.columns[0].push_back(phase < 320e-12 ? 0.7 : 0.0);
            const bool late = t > 880e-12;
            for (int s = 0; s < 16; ++s)
                wave.columns[1 + s].push_back(((s % 3 == 0) != late) ? 0.7 : 0.0);
        }
        std::vector<std::string> din, ein;
        for (int s = 0; s < 8; ++s) {
            din.push_back("v(din" + std::to_string(s) + ")");
            ein.push_back("v(ein" + std::to_string(s) + ")");
        }
        const auto words = measure::read_words(wave, "v(clk_hs)", din, ein, 0.35, 150e-12, 0.0, 1.0);
        check("read_two_words", words.size() == 2);
        check("read_at_the_instant", words.size() == 2 && words[0].data[0] == 1 && words[0].data[1] == 0 &&
                                         words[0].edge[1] == 1 && words[0].edge[2] == 0 && words[1].data[0] == 0 &&
                                         words[1].data[1] == 1 && words[1].edge[1] == 0 && words[1].edge[2] == 1);
    }

    // MISSING AND GARBLED INPUT
    const std::string folder = "/tmp/test_bits." + std::to_string(getpid());
    std::system(("mkdir -p " + folder).c_str());
    {
        bool clear = false;
        try {
            measure::read_wrdata(folder + "/absent.txt");
        } catch (const std::runtime_error& error) {
            clear = std::string(error.what()).find("cannot open") != std::string::npos;
        }
        check("missing_file_fails_clearly", clear);

        std::ofstream(folder + "/garbled.txt") << " time v(clk_hs)\n 0 0.1\n 1e-12 0.x5\n";
        clear = false;
        try {
            measure::read_wrdata(folder + "/garbled.txt");
        } catch (const std::runtime_error& error) {
            clear = std::string(error.what()).find("line 3") != std::string::npos;
        }
        check("garbled_file_fails_with_line", clear);

        const std::string command = tool(argv[0]) + " lane --wave " + folder +
                                    "/absent.txt --vdd 0.7 --from 1e-9 --read-delay 1e-10 --aperture 0 2>" + folder +
                                    "/message.txt";
        const int status = std::system(command.c_str());
        std::ifstream message(folder + "/message.txt");
        std::string text((std::istreambuf_iterator<char>(message)), std::istreambuf_iterator<char>());
        check("tool_missing_file_exits_nonzero",
              WIFEXITED(status) && WEXITSTATUS(status) == 1 && text.find("cannot open") != std::string::npos);
    }
    std::system(("rm -rf " + folder).c_str());

    return unit::failures ? 1 : 0;
}
