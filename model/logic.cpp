#include "model/logic.h"

#include "Vgirta_logic.h"
#include "verilated.h"

namespace model {

struct Logic::Model {
    VerilatedContext context;
    Vgirta_logic top{&context};
};

Logic::Logic() : model_(new Model)
{
    auto& top = model_->top;
    top.clk_hs = 0;
    top.rst_n = 0;
    top.data_in = 0;
    top.edge_in = 0;
    top.reg_addr = 0;
    top.reg_wdata = 0;
    top.reg_write = 0;
    top.reg_read = 0;
    top.eval();
    collect();
}

Logic::~Logic() { model_->top.final(); }

void Logic::set_reset(bool asserted) { model_->top.rst_n = asserted ? 0 : 1; }

void Logic::write(int address, int value) { queue_.push_back({true, address, value}); }

void Logic::read(int address)
{
    queue_.push_back({false, address, 0});
    read_done_ = false;
}

void Logic::collect()
{
    const auto& top = model_->top;
    outputs_.code_data = top.pi_code_data;
    outputs_.code_edge = top.pi_code_edge;
    outputs_.trim = {top.trim_d0, top.trim_d1, top.trim_e0, top.trim_e1};
    outputs_.preset = top.dc_preset;
    outputs_.fast = top.dc_fast;
    outputs_.mid = top.dc_mid;
    outputs_.mute = top.mute;
    outputs_.word = top.word;
    outputs_.word_valid = top.word_valid;
    outputs_.state = top.state;
    outputs_.fail = top.fail;
    outputs_.clk_word = top.clk_word;
    outputs_.rdata = top.reg_rdata;
}

const LogicOutputs& Logic::step(const std::array<int, 8>& data, const std::array<int, 8>& edge)
{
    auto& top = model_->top;
    unsigned data_bits = 0, edge_bits = 0;
    for (int k = 0; k < 8; ++k) {
        data_bits |= static_cast<unsigned>(data[static_cast<std::size_t>(k)] & 1) << k;
        edge_bits |= static_cast<unsigned>(edge[static_cast<std::size_t>(k)] & 1) << k;
    }
    top.data_in = static_cast<CData>(data_bits);
    top.edge_in = static_cast<CData>(edge_bits);

    // REGISTER PORT
    // Inputs change only ahead of the clk_hs edge on which clk_word rises, so they hold a whole word cycle.
    const bool word_rises = !top.clk_word;
    if (word_rises) {
        top.reg_write = 0;
        top.reg_read = 0;
        if (!queue_.empty() && top.rst_n) {
            const Access access = queue_.front();
            queue_.pop_front();
            top.reg_addr = static_cast<CData>(access.address & 63);
            top.reg_wdata = static_cast<SData>(access.value & 0xffff);
            top.reg_write = access.write ? 1 : 0;
            top.reg_read = access.write ? 0 : 1;
            if (!access.write)
                reading_ = 1;
        }
    }

    // CLOCK
    top.clk_hs = 1;
    top.eval();
    top.clk_hs = 0;
    top.eval();
    model_->context.timeInc(1);

    const bool before = outputs_.clk_word;
    collect();
    word_edge_ = !before && outputs_.clk_word;

    // reg_rdata is registered on the word edge that samples reg_read, and held.
    if (word_edge_ && reading_ > 0 && --reading_ == 0) {
        last_read_ = outputs_.rdata;
        read_done_ = true;
    }
    return outputs_;
}

}  // namespace model
