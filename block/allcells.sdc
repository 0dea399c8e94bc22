# allcells (block/netlist.py): port clk clocks the library's clocked cells (propagated: the routed clock net,
# no CTS); the chain from port a and every output port are timed against it. Port a changes on the falling
# edge, so that the chain reaches the latch before it opens (a latch input that arrives while the latch is
# open borrows time, and OpenSTA gives that path a slack of 0: no margin shown).
create_clock -name clk -period 20.0 [get_ports clk]
set_input_delay 0.5 -clock clk -clock_fall [get_ports a]
set_output_delay 0.5 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_propagated_clock [all_clocks]
