# Column block constraints with PCLK held high instead of clocked
create_clock -name event -period 10.0
set_input_delay 0.0 -clock event [get_ports HIT*]
set_output_delay 0.0 -clock event [get_ports ANY_N]
set_input_transition 0.1 [all_inputs]
set_load 0.02 [get_ports ANY_N]
set_case_analysis 1 [get_ports PCLK]
set_case_analysis 0 [get_ports EN_N]
