# ------------------------------------------------------------------
# constraint.sdc
# Timing constraints of thr_search
# ------------------------------------------------------------------
current_design thr_search

# ------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------
# Ten times the nominal microcontroller clock of 1 MHz.
set clk_period 100
create_clock -name clk -period $clk_period [get_ports clk]

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------
set io_delay [expr {0.2 * $clk_period}]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs -no_clocks]
set_load         0.01                   [all_outputs]
set_input_delay  $io_delay -clock clk   [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk   [all_outputs]

# dout is asynchronous to clk and only reaches the catch flop's asynchronous set
set_false_path -from [get_ports dout]
