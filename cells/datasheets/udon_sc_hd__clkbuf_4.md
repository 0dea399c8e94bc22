# udon_sc_hd__clkbuf_4

**Function:** `X = A` (Liberty `(A)`)  
**Size:** 3.68 x 2.72 um = 10.0096 um2 (8 unithd sites)  
**Drive:** 4x; max load 0.5200 pF; FO4 delay 137.9 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__clkbuf_4

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A | input | 2.27 fF |
| X | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> X

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 104.4 | 131.0 | 25.1 | 25.0 | 19.56 | 24.42 |
| tt_025C_1v80 | 0.0051 | 119.1 | 144.6 | 37.9 | 34.4 | 19.92 | 24.91 |
| tt_025C_1v80 | 0.0513 | 220.1 | 225.1 | 166.3 | 116.8 | 21.05 | 26.65 |
| tt_025C_1v80 | 0.5200 | 1163.6 | 887.9 | 1524.7 | 1001.3 | 21.95 | 27.25 |
| ss_100C_1v60 | 0.0005 | 161.0 | 185.8 | 37.7 | 36.7 | 15.89 | 19.36 |
| ss_100C_1v60 | 0.0051 | 182.3 | 205.9 | 55.2 | 51.5 | 16.22 | 19.84 |
| ss_100C_1v60 | 0.0513 | 323.0 | 331.0 | 226.4 | 185.9 | 17.11 | 21.28 |
| ss_100C_1v60 | 0.5200 | 1611.0 | 1405.6 | 2046.7 | 1626.9 | 17.31 | 21.74 |
| ff_n40C_1v95 | 0.0005 | 76.8 | 107.3 | 19.6 | 21.0 | 22.44 | 28.70 |
| ff_n40C_1v95 | 0.0051 | 88.8 | 118.2 | 30.8 | 28.2 | 22.74 | 29.05 |
| ff_n40C_1v95 | 0.0513 | 176.7 | 178.4 | 146.2 | 86.3 | 24.07 | 30.84 |
| ff_n40C_1v95 | 0.5200 | 1017.9 | 647.5 | 1360.7 | 714.1 | 24.92 | 31.70 |

Leakage (tt, mean over input states): 0.0231 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 10.01 | 7.51 | 7.51 |
| input cap fF | 2.27 | 1.71 | 2.22 |
| FO4 delay ps | 137.9 | 100.2 | 141.1 |
| energy/transition fJ | 22.70 | 17.05 | 23.05 |
| leakage nW | 0.0231 | 0.0232 | 0.0231 |
