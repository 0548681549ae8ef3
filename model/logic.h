#pragma once

#include <array>
#include <cstdint>
#include <deque>
#include <memory>

namespace model {

struct LogicOutputs {
    int code_data = 0;  // Gray, as on the pins
    int code_edge = 0;
    std::array<int, 4> trim{};  // sign and magnitude, d0 d1 e0 e1
    bool preset = false;
    bool fast = false;
    bool mid = false;
    bool mute = false;
    std::uint16_t word = 0;
    bool word_valid = false;
    int state = 0;
    int fail = 0;
    bool clk_word = false;
    std::uint16_t rdata = 0;
};

// The Verilated girta_logic, stepped once a clk_hs cycle
class Logic {
public:
    Logic();
    ~Logic();

    void set_reset(bool asserted);
    void write(int address, int value);  // queued, one a word cycle
    void read(int address);              // queued, the value lands in last_read()
    bool idle() const { return queue_.empty() && !reading_; }
    bool read_ready() const { return read_done_; }
    std::uint16_t last_read() const { return last_read_; }

    const LogicOutputs& step(const std::array<int, 8>& data, const std::array<int, 8>& edge);
    const LogicOutputs& outputs() const { return outputs_; }
    bool word_edge() const { return word_edge_; }  // clk_word rose in the last step

private:
    struct Access {
        bool write;
        int address;
        int value;
    };
    struct Model;
    std::unique_ptr<Model> model_;
    std::deque<Access> queue_;
    LogicOutputs outputs_;
    bool word_edge_ = false;
    int reading_ = 0;  // word edges until the read data is taken
    bool read_done_ = false;
    std::uint16_t last_read_ = 0;
    void collect();
};

}  // namespace model
