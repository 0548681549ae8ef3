source /opt/signoff/sdc.tcl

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

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVE AND LOAD
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# PORT BUDGETS
# Half a period on each side, counted from the mean clock arrival at the registers once the
# tree is built.
set hs_inputs [get_ports {data_in[*] edge_in[*]}]
set word_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write reg_read}]
set word_outputs [get_ports {reg_rdata[*] word[*] word_valid state[*] fail[*] pi_code_data[*]
    pi_code_edge[*] trim_d0[*] trim_d1[*] trim_e0[*] trim_e1[*] dc_preset dc_fast dc_mid mute}]

set_input_delay {*}[at_mean_arrival clk_hs] [expr {0.5 * $hs_period}] $hs_inputs
set_input_delay {*}[at_mean_arrival clk_word] [expr {0.5 * $word_period}] $word_inputs
set_output_delay {*}[at_mean_arrival clk_word] [expr {0.5 * $word_period}] $word_outputs

# DEMUX PAIR TO WORD
# The only clk_hs to clk_word paths run from the demux pair to the word register. The pair
# loads only on the clk_hs edge where clk_word falls, so nothing is launched on an edge where
# clk_word rises, and the hold check moves one clk_hs period later. Setup stays at one clk_hs
# period.
set_multicycle_path -hold 1 -start -from [get_clocks clk_hs] -to [get_clocks clk_word]

# RESET
# rst_n is asynchronous and released through synchronisers on both clocks.
set_false_path -from [get_ports rst_n]
