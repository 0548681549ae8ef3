#pragma once

#include "firmware/register_port.h"
#include "model/session.h"

namespace firmware {

// The register port of the Verilated girta_logic inside the link model
class ModelPort : public RegisterPort {
public:
    explicit ModelPort(model::Session& session) : session_(session) {}

    // rst_n low for eight clk_hs cycles, then released; words count from the release
    void power_up();

    void write(int address, std::uint16_t value) override;
    std::uint16_t read(int address) override;
    void wait(long words) override;
    long words() const override { return words_; }

    // clk_hs cycles from the first reset cycle to the end of the first start write, -1 before it
    long start_cycles() const { return start_cycles_; }

private:
    void step();

    model::Session& session_;
    long words_ = 0;
    long start_cycles_ = -1;
};

}  // namespace firmware
