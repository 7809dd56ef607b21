current_design mbist

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# chip side: start, reset and the status outputs meet registers on the same clock
set chip_inputs [get_ports {start rst_n}]
set chip_outputs [get_ports {done fail ready_lost fail_addr[*] fail_bit[*]}]
set_input_delay 4.0 -clock clk $chip_inputs
set_output_delay 4.0 -clock clk $chip_outputs

# The macro samples its pins at the rising edge, so its setup (tSU 0.25 ns) and hold
# (tH 0.2 ns) are output delays here, with the macro's clock pin taken as ideal.
set macro_inputs [get_ports {WEN WA[*] DIN[*] REN RA[*]}]
set_output_delay -max 0.25 -clock clk $macro_inputs
set_output_delay -min -0.2 -clock clk $macro_inputs

# DOUT is valid tACC (at most 7 ns) after the edge and holds the old read until tOH,
# 0.27 ns at ff_hot, the shortest of the model's corners. The 0.25 ns minimum holds with
# DOUT loaded by 20 fF and a D pin; a D pin alone gives a shorter tOH.
set_input_delay -max 7.0 -clock clk [get_ports DOUT[*]]
set_input_delay -min 0.25 -clock clk [get_ports DOUT[*]]

# READY is asynchronous and goes to the two-flop synchroniser; keep it within a cycle
set_input_delay 0.0 -clock clk [get_ports READY]
set_max_delay $period -from [get_ports READY] -ignore_clock_latency
set_false_path -hold -from [get_ports READY]
