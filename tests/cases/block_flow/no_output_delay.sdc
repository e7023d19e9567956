# Column block constraints without the output delay of ANY_N
create_clock -name event -period 10.0
create_clock -name pclk -period 10.0 -waveform {0.0 5.0} [get_ports PCLK]
set_input_delay 0.0 -clock event [get_ports HIT*]
set_input_transition 0.1 [all_inputs]
set_load 0.02 [get_ports ANY_N]
set_case_analysis 0 [get_ports EN_N]
