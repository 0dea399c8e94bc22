# A virtual clock so that the chain a -> y is a timed path.
create_clock -name vclk -period 5.0
set_input_delay 0.5 -clock vclk [get_ports a]
set_output_delay 0.5 -clock vclk [get_ports {y hi lo}]
set_load 0.01 [get_ports {y hi lo}]
