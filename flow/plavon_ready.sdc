# plavon_ready: CLK from plavon_ctrl, EN from the pin, BIASOK from plavon_bias
current_design plavon_ready

set clk_period 30500
set clk_io_pct 0.2

create_clock -name CLK -period $clk_period [get_ports CLK]

# ports
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.03 [get_ports READY]

# READY is read in CLK's domain, so the count's edge must reach it within 80 % of a period. The
# clear also reaches READY through one gate, and that path is held to the 1 us below. The budget
# sits in a max delay rather than the output delay, which would also cut the clear's 1 us.
set_output_delay 0 -clock CLK [get_ports READY]
set_max_delay [expr {$clk_period * (1 - $clk_io_pct)}] -from [get_clocks CLK] -to [get_ports READY]

# EN and BIASOK are asynchronous to CLK and only clear the count, through the registers' reset pins,
# and READY.
# plavon_ctrl holds CLK while either is low, so the first edge after their release comes a full ramp
# later. They are timed from the pin with a 1 us bound on the release and no removal check.
set_input_delay 0 -clock CLK [get_ports {EN BIASOK}]
set_max_delay 1000 -ignore_clock_latency -from [get_ports {EN BIASOK}]
set_false_path -hold -from [get_ports {EN BIASOK}]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
