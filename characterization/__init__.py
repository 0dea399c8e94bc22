"""Characterization of udon_sc_hd cells: extraction, function check, Liberty, Verilog, PPA, datasheets."""
