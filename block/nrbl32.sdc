# 50 MHz two-phase register clock (the letter's rate); phases come from clkgen2ph_1 through clkbuf_16.
create_clock -name clk -period 20.0 [get_ports clk]
set_input_delay 2.0 -clock clk [get_ports din]
set_output_delay 2.0 -clock clk [get_ports q*]
set_load 0.02 [get_ports q*]
set_propagated_clock [all_clocks]
