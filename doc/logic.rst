Logic interface rules
=====================

The logic (girta_logic) is not built yet. Two rules from the design review bind it, and the
transistor blocks already follow the analog side of each.

Interpolator codes
------------------

The interpolators take c5..c0 as a cyclic binary-reflected Gray code, code k driven as
k xor (k >> 1), c0 the least significant line. pi_code_data and pi_code_edge leave the logic from
registers that hold the Gray form, so that exactly one line changes at a code step, 63 to 0
included, and the lines never pass through a binary carry. The code moves at most one step an
update.

Word clock
----------

girta_logic puts out the word clock that it makes from clk_hs:

======== ========= ====== ====== ==============================================================
Port     Direction Width  Clock  Meaning
======== ========= ====== ====== ==============================================================
clk_word out       1             781.25 MHz word clock, divided from clk_hs inside the logic
======== ========= ====== ====== ==============================================================

word, word_valid and the register port (reg_addr, reg_wdata, reg_write, reg_read, reg_rdata) are
timed against clk_word, the flow constrains them to it, and the logic bench drives and samples
them on clk_word alone.
