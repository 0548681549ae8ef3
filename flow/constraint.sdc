source /opt/signoff/sdc.tcl

# Least delay in ps from clk_hs to data_in and edge_in. The row demux24_hold_delay holds demux24's
# clock-to-output delay at ff on transistors to at least this.
set demux24_hold_delay 15

current_design girta_logic

# CLOCKS
set hs_period 640
set word_period [expr {2 * $hs_period}]

create_clock -name clk_hs -period $hs_period [get_ports clk_hs]

# clk_word is rooted on the buffer after the divider, because the tree builder crashes on a
# generated clock at the divider's own register output.
create_generated_clock -name clk_word -source [get_ports clk_hs] -divide_by 2 \
    [get_pins clock.word_driver/Y]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# FORWARDED CLOCK
# The word outputs are captured outside on clk_word as it leaves its port. In a session with both
# corners OpenSTA gives a clock generated from clk_word one corner's latency at the other corner
# too, which moved the output checks by more than 200 ps, and the tree builder refuses a second
# clock on the clk_word net (CTS-0114). clk_word_port is therefore defined only in the sessions of
# one corner in timing.tcl, and the flow's own repair times the outputs from the mean clk_word
# arrival at the registers.
set forwarded [expr {[info exists ::clock_tree_built] && $::clock_tree_built
    && ![sta::multi_scene]}]
if {$forwarded} {
    create_generated_clock -name clk_word_port -source [get_pins clock.word_driver/Y] \
        -divide_by 1 [get_ports clk_word]
    set_propagated_clock [get_clocks clk_word_port]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVE AND LOAD
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs]
set_load 2 [all_outputs]

# PORT BUDGETS
# -max is half a period on each side and -min the least delay, both counted from the mean clock
# arrival at the registers once the tree is built. The reference pin is looked up once a clock, so
# that -max and -min count from the same register.
set hs_inputs [get_ports {data_in[*] edge_in[*]}]
set word_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write reg_read}]
set word_outputs [get_ports {reg_rdata[*] word[*] word_valid state[*] fail[*] pi_code_data[*]
    pi_code_edge[*] trim_d0[*] trim_d1[*] trim_e0[*] trim_e1[*] dc_preset dc_fast dc_mid mute}]

set hs_reference [at_mean_arrival clk_hs]
set word_reference [at_mean_arrival clk_word]
set output_reference [expr {$forwarded ? {-clock clk_word_port} : $word_reference}]

set_input_delay {*}$hs_reference -max [expr {0.5 * $hs_period}] $hs_inputs
set_input_delay {*}$hs_reference -min $demux24_hold_delay $hs_inputs
set_input_delay {*}$word_reference -max [expr {0.5 * $word_period}] $word_inputs
set_input_delay {*}$word_reference -min 0 $word_inputs
set_output_delay {*}$output_reference -max [expr {0.5 * $word_period}] $word_outputs
set_output_delay {*}$output_reference -min 0 $word_outputs

# DEMUX PAIR TO WORD
# The only clk_hs to clk_word paths run from the demux pair to the word register. The pair
# loads only on the clk_hs edge where clk_word falls, so nothing is launched on an edge where
# clk_word rises, and the hold check moves one clk_hs period later. Setup stays at one clk_hs
# period.
set_multicycle_path -hold 1 -start -from [get_clocks clk_hs] -to [get_clocks clk_word]

# RESET
# rst_n is asynchronous and released through synchronisers on both clocks.
set_false_path -from [get_ports rst_n]
