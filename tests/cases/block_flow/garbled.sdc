# Column block constraints cut off in the middle of a command
create_clock -name event -period 10.0
create_clock -name pclk -period 10.0 -waveform {0.0 5.0} [get_ports PCLK
