#pragma once

#include <cstdint>

namespace firmware {

// The lane's register port as the firmware sees it, one access a word cycle
class RegisterPort {
public:
    virtual ~RegisterPort() = default;

    virtual void write(int address, std::uint16_t value) = 0;
    virtual std::uint16_t read(int address) = 0;
    virtual void wait(long words) = 0;  // word cycles with the port idle
    virtual long words() const = 0;     // word cycles since power-up
};

}  // namespace firmware
