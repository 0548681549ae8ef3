#pragma once

#include <array>
#include <string>
#include <vector>

#include "measure/wave.h"

namespace measure {

// One read of the sixteen streams after a clk_hs rising edge
struct Word {
    double time = 0.0;
    std::array<int, 8> data{};
    std::array<int, 8> edge{};
};

// Streams read at clk_hs rising + delay, with the reads in [from, to] and names in index order
std::vector<Word> read_words(const Wave& wave, const std::string& clock, const std::vector<std::string>& data_names,
                             const std::vector<std::string>& edge_names, double threshold, double delay,
                             double from, double to);

// Bit sequence of the words when the stream order is rotated by rotation, the streams
// below rotation coming from the next word when wrap is set
struct Sequence {
    std::vector<int> data;
    std::vector<int> edge;  // edge[k] lies between data[k] and data[k + 1]
};
Sequence rebuild(const std::vector<Word>& words, int rotation, bool wrap);

struct Alignment {
    int rotation = 0;
    bool wrap = false;
    int offset = 0;  // data[0] was pattern[offset]
    long bits = 0;
    long data_errors = 0;
    long edge_errors = 0;
    long errors() const { return data_errors + edge_errors; }
};

// Errors of one sequence against a periodic pattern at one offset
Alignment count_errors(const Sequence& sequence, const std::vector<int>& period, int offset);

// Best offset of one sequence, by fewest data errors and then fewest edge errors
Alignment align(const Sequence& sequence, const std::vector<int>& period);

// Best over every rotation, both wraps and every offset
Alignment align_words(const std::vector<Word>& words, const std::vector<int>& period);

}  // namespace measure
