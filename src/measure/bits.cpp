#include "measure/bits.h"

#include <stdexcept>

namespace measure {

std::vector<Word> read_words(const Wave& wave, const std::string& clock, const std::vector<std::string>& data_names,
                             const std::vector<std::string>& edge_names, double threshold, double delay,
                             double from, double to)
{
    if (data_names.size() != 8 || edge_names.size() != 8)
        throw std::invalid_argument("read_words: eight data and eight edge streams are needed");

    const auto& clk = wave.column(clock);
    std::vector<const std::vector<double>*> data, edge;
    for (const auto& name : data_names)
        data.push_back(&wave.column(name));
    for (const auto& name : edge_names)
        edge.push_back(&wave.column(name));

    std::vector<Word> words;
    for (double rise : crossings(wave.time, clk, threshold, Slope::rising)) {
        const double at = rise + delay;
        if (at < from || at > to || at > wave.time.back())
            continue;
        Word word;
        word.time = at;
        for (int index = 0; index < 8; ++index) {
            word.data[index] = value_at(wave.time, *data[index], at) > threshold ? 1 : 0;
            word.edge[index] = value_at(wave.time, *edge[index], at) > threshold ? 1 : 0;
        }
        words.push_back(word);
    }
    return words;
}

Sequence rebuild(const std::vector<Word>& words, int rotation, bool wrap)
{
    if (rotation < 0 || rotation > 7)
        throw std::invalid_argument("rebuild: rotation out of 0 to 7");
    Sequence sequence;
    const std::size_t last = words.size() - ((wrap && rotation > 0 && !words.empty()) ? 1 : 0);
    for (std::size_t word = 0; word < last; ++word) {
        for (int step = 0; step < 8; ++step) {
            const int stream = (rotation + step) % 8;
            const std::size_t from = word + ((wrap && rotation + step >= 8) ? 1 : 0);
            sequence.data.push_back(words[from].data[stream]);
            sequence.edge.push_back(words[from].edge[stream]);
        }
    }
    return sequence;
}

Alignment count_errors(const Sequence& sequence, const std::vector<int>& period, int offset)
{
    if (period.empty())
        throw std::invalid_argument("count_errors: empty pattern");
    const std::size_t length = period.size();
    Alignment result;
    result.offset = offset;
    result.bits = static_cast<long>(sequence.data.size());

    // Edge bits are judged against the bits sent, so a data error is not counted twice.
    for (std::size_t k = 0; k < sequence.data.size(); ++k) {
        const int sent = period[(offset + k) % length];
        const int next = period[(offset + k + 1) % length];
        if (sequence.data[k] != sent)
            ++result.data_errors;
        if (sent == next && sequence.edge[k] != sent)
            ++result.edge_errors;
    }
    return result;
}

Alignment align(const Sequence& sequence, const std::vector<int>& period)
{
    Alignment best;
    bool found = false;
    for (int offset = 0; offset < static_cast<int>(period.size()); ++offset) {
        const Alignment trial = count_errors(sequence, period, offset);
        if (!found || trial.data_errors < best.data_errors ||
            (trial.data_errors == best.data_errors && trial.edge_errors < best.edge_errors)) {
            best = trial;
            found = true;
        }
    }
    return best;
}

Alignment align_words(const std::vector<Word>& words, const std::vector<int>& period)
{
    if (words.size() < 2)
        throw std::invalid_argument("align_words: fewer than two words");
    Alignment best;
    bool found = false;
    for (int rotation = 0; rotation < 8; ++rotation) {
        for (int wrap = 0; wrap < 2; ++wrap) {
            if (rotation == 0 && wrap)
                continue;
            Alignment trial = align(rebuild(words, rotation, wrap != 0), period);
            trial.rotation = rotation;
            trial.wrap = wrap != 0;
            // Prefer more bits on a tie, so the wrapped reading only wins on its own merit.
            if (!found || trial.data_errors < best.data_errors ||
                (trial.data_errors == best.data_errors && trial.edge_errors < best.edge_errors) ||
                (trial.errors() == best.errors() && trial.data_errors == best.data_errors && trial.bits > best.bits)) {
                best = trial;
                found = true;
            }
        }
    }
    return best;
}

}  // namespace measure
