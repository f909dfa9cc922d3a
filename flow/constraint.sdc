current_design amebrx_seq

# clock
create_clock -name clk -period 16.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# budgets count from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set core_inputs [get_ports {trim_force trim_in[*]}]
set_input_delay {*}$outside -max 8.0 $core_inputs
set_input_delay {*}$outside -min 0.0 $core_inputs

# rst_n is asserted at any time and must be released synchronously to clk by the chip, so its
# release is timed as recovery and removal at every register
set_input_delay {*}$outside -max 8.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]

# en and dout are asynchronous to clk and reach only the first synchroniser stages. They are
# bounded to 2 ns from the port itself, so their delay has no reference pin, and they have no
# hold check, because the synchroniser resolves any arrival.
set async_inputs [get_ports {en dout}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# acquire, ready and trim go to the core
set core_outputs [get_ports {acquire ready trim[*]}]
set_output_delay {*}$outside -max 8.0 $core_outputs
set_output_delay {*}$outside -min 0.0 $core_outputs

# pdn, pk_rst and code drive the analog blocks through kit buffers. They must switch within
# 4 ns of the clock, because the trim search gives the DAC and the chain one cycle to settle.
set analog_outputs [get_ports {pdn pk_rst code[*]}]
set_output_delay {*}$outside -max 12.0 $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs
