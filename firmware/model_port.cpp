#include "firmware/model_port.h"

#include "firmware/registers.h"

namespace firmware {

void ModelPort::step()
{
    session_.step();
    if (session_.logic().word_edge())
        ++words_;
}

void ModelPort::power_up()
{
    session_.logic().set_reset(true);
    for (int cycle = 0; cycle < 8; ++cycle)
        session_.step();
    session_.logic().set_reset(false);
    words_ = 0;
}

void ModelPort::write(int address, std::uint16_t value)
{
    session_.logic().write(address, value);
    while (!session_.logic().idle())
        step();
    if (address == control && (value & control_start) && start_cycles_ < 0)
        start_cycles_ = session_.link().cycles();
}

std::uint16_t ModelPort::read(int address)
{
    session_.logic().read(address);
    while (!session_.logic().read_ready())
        step();
    return session_.logic().last_read();
}

void ModelPort::wait(long words)
{
    const long until = words_ + words;
    while (words_ < until)
        step();
}

}  // namespace firmware
