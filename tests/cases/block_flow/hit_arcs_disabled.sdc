# Column block constraints with the domino OR's input arcs cut, so no hit reaches ANY_N
create_clock -name event -period 10.0 -waveform {0.0 5.0}
create_clock -name pclk -period 10.0 -waveform {0.0 5.0} [get_ports PCLK]
create_clock -name ck -period 10.0 -waveform {2.5 7.5} [get_ports CK]
set_input_delay 0.0 -clock event [get_ports HIT*]
set_input_delay 1.0 -clock pclk -clock_fall [get_ports HCLR_N]
set_input_delay 0.5 -clock ck -clock_fall [get_ports {SI RD RST_N}]
set_output_delay 0.0 -clock event [get_ports ANY_N]
set_output_delay 0.0 -clock ck [get_ports {SO CO}]
set_input_transition 0.1 [all_inputs]
set_load 0.02 [get_ports ANY_N]
set_load 0.02 [get_ports SO]
set_load 0.02 [get_ports CO]
set_case_analysis 0 [get_ports EN_N]
foreach input {A0 A1 A2 A3 A4 A5 A6 A7} {
  set_disable_timing -from $input -to Y [get_lib_cells opwor_domino_or8_1]
}
