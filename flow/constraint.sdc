# sram_ctrl_gated at 125 MHz, as the macro runs it
current_design sram_ctrl_gated

set period 8.0
create_clock -name clk -period $period [get_ports clk]

# once the tree is built (POST_CTS_TCL and flow/report.tcl), times come through it
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# pins as the macro's bench drives them: kit buffers, 0.5 ns after the edge
set pins [get_ports {rst_n tm tcode[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $pins
set_input_delay -clock clk -max 2.0 $pins
set_input_delay -clock clk -min 0.5 $pins

# read data through the macro's and gates: the specification's 4.0 ns access limit and the gate,
# held until the next read's sense enable
set read_data [get_ports {q[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__and2_0 -pin X $read_data
set_input_delay -clock clk -max 4.5 $read_data
set_input_delay -clock clk -min 0.5 $read_data

# port muxes and the core's input latches, which close at the next rising edge
set_load 0.005 [all_outputs]
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# 5% on every delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
