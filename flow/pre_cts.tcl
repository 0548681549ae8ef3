# The tree builder skips a clock net that already drives a buffer (CTS-0105), and port buffering
# put one on clk_word. Remove it, so that the tree also drives the port.
set port_driver [get_cells -of_objects [get_pins -of_objects [get_nets clk_word] -filter "direction == output"]]
if {[get_full_name $port_driver] ne "clock.word_driver"} {
    remove_buffers $port_driver
}
