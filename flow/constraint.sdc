# Lane logic constraints

source /opt/signoff/sdc.tcl

# Clocks from one divider chain, rising edges aligned

# The chain lies outside the block, so no path joins the two ports and the timer warns that clk_ser
# has none from its master (STA-1062). Each clock then starts at its own port at time 0, as the chain
# delivers them, and the gearbox's crossing is timed on aligned edges.
create_clock -name clk_word -period 8.0 [get_ports clk_word]
create_generated_clock -name clk_ser -source [get_ports clk_word] -multiply_by 2 [get_ports clk_ser]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# Port groups
set word_inputs [get_ports {word[*] reg_write reg_read reg_address[*] reg_write_data[*]}]
set word_outputs [get_ports {reg_read_data[*] mpre_t[*] mmain_t[*] mpost_t[*] mdump_t[*] mpre_f[*] mmain_f[*]
    mpost_f[*] lpre_t[*] lmain_t[*] lpost_t[*] ldump_t[*] lpre_f[*] lmain_f[*] lpost_f[*] term_code[*] cal_en
    cal_isink[*] cal_coarse[*] cal_fine[*] cal_side cmp_clk}]
set serial_outputs [get_ports {msb[*] lsb[*]}]
set async_inputs [get_ports {reset_n cmp_out}]

# Port budgets from the mean clock arrival
set word_clock [at_mean_arrival clk_word]
set serial_clock [at_mean_arrival clk_ser]
set_input_delay {*}$word_clock -max 2.0 $word_inputs
set_input_delay {*}$word_clock -min 0.0 $word_inputs
set_output_delay {*}$word_clock -max 2.0 $word_outputs
set_output_delay {*}$word_clock -min 0.0 $word_outputs
set_output_delay {*}$serial_clock -max 1.0 $serial_outputs
set_output_delay {*}$serial_clock -min 0.0 $serial_outputs

# Asynchronous inputs
set_input_delay {*}$word_clock 0.0 $async_inputs

# reset_n is asserted at once and released through each clock's own two-stage synchroniser, and
# cmp_out is the comparator's decision, which enters only the first stage of its synchroniser.
set_false_path -from $async_inputs
