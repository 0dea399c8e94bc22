# The register's clock: 2 us (0.5 MHz), the period of the transistor-level token walk (block/sim.py).
# The letter's 50 MHz is out of reach for minimum SKY130 stages: at ss a stage's CK -> SO arc alone is
# ~52 ns with a ~280 ns slew (our Liberty), and the extracted register stops at q0 with a 20 ns period.
# The phases come from clkgen2ph_1 through clkbuf_16 (propagated, no CTS).
create_clock -name clk -period 2000.0 [get_ports clk]
set_input_delay 100.0 -clock clk [get_ports din]
set_output_delay 100.0 -clock clk [get_ports q*]
set_load 0.02 [get_ports q*]
set_propagated_clock [all_clocks]
