# CLOCK
create_clock -name clk -period 20.833 [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]
set_input_transition 0.2 [get_ports CLK]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# COMPARATOR DECISION
# CMP is launched by CLKG rising, up to 1 ns after CLK through the two gates, and is valid 5 ns
# later. It is sampled on the falling edge and held by the comparator until CLKG rises again.
set_input_delay -clock clk -max 6.0 [get_ports CMP]
set_input_delay -clock clk -min 0.0 [get_ports CMP]
set_input_transition 0.3 [get_ports CMP]

# ENABLE
# EN is asynchronous to CLK. It resets every flop and gates CLK, and the count tolerates the short
# first pulse, so it is held to a plain delay bound with no hold check.
set_input_transition 1.0 [get_ports EN]
set_max_delay 5.0 -from [get_ports EN]
set_false_path -hold -from [get_ports EN]

# OUTPUTS
set_output_delay -clock clk 0.0 [get_ports {FC READY}]
set_load 0.0124 [get_ports READY]
set_load 0.02 [get_ports FC]
set_load 0.04 [get_ports CLKG]
set_load 0.1 [get_ports ENA]
