# udon_sc_hd__clkinv_2

**Function:** `Y = !A` (Liberty `(!A)`)  
**Size:** 1.84 x 2.72 um = 5.0048 um2 (4 unithd sites)  
**Drive:** 2x; max load 0.2600 pF; FO4 delay 111.8 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__clkinv_2

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A | input | 4.36 fF |
| Y | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 39.2 | 28.3 | 20.2 | 16.2 | 11.24 | -3.47 |
| tt_025C_1v80 | 0.0040 | 54.8 | 42.4 | 36.0 | 26.2 | 11.55 | -2.97 |
| tt_025C_1v80 | 0.0323 | 167.6 | 121.6 | 195.7 | 127.6 | 12.16 | -2.13 |
| tt_025C_1v80 | 0.2600 | 1063.0 | 748.0 | 1488.2 | 971.0 | 12.12 | -1.89 |
| ss_100C_1v60 | 0.0005 | 48.3 | 42.2 | 22.6 | 19.0 | 9.08 | -2.42 |
| ss_100C_1v60 | 0.0040 | 68.5 | 59.8 | 47.6 | 37.5 | 9.37 | -1.98 |
| ss_100C_1v60 | 0.0323 | 222.5 | 188.8 | 263.9 | 209.1 | 9.74 | -1.42 |
| ss_100C_1v60 | 0.2600 | 1447.6 | 1211.6 | 2001.9 | 1589.4 | 9.69 | -1.27 |
| ff_n40C_1v95 | 0.0005 | 32.8 | 18.7 | 20.5 | 14.3 | 13.08 | -4.34 |
| ff_n40C_1v95 | 0.0040 | 48.3 | 31.0 | 33.7 | 23.0 | 13.29 | -3.85 |
| ff_n40C_1v95 | 0.0323 | 148.9 | 88.6 | 174.6 | 90.2 | 14.04 | -2.82 |
| ff_n40C_1v95 | 0.2600 | 949.5 | 528.2 | 1331.7 | 687.4 | 14.13 | -2.52 |

Leakage (tt, mean over input states): 0.0092 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 5.00 | 5.00 | 5.00 |
| input cap fF | 4.36 | 4.49 | 6.01 |
| FO4 delay ps | 111.8 | 82.0 | 129.2 |
| energy/transition fJ | 4.59 | 3.56 | 7.18 |
| leakage nW | 0.0092 | 0.0123 | 0.0122 |
