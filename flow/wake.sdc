# Wake-up sequencer at fs = 1.82 MHz
current_design wake

set period 549.45
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# pd_in is asynchronous and only its release is synchronised, so it keeps a
# setup budget and gets no hold or removal check
set_input_delay -clock clk [expr {0.2 * $period}] [get_ports pd_in]
set_false_path -hold -from [get_ports pd_in]

# pd, rst and valid each drive a kit inverter pair in the analog core
set_output_delay -clock clk [expr {0.2 * $period}] [get_ports {pd rst valid}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# 5% derate on cells and nets, early and late, at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05
