# udon_sc_hd__inv_1

**Function:** `Y = !A` (Liberty `(!A)`)  
**Size:** 1.38 x 2.72 um = 3.7536 um2 (3 unithd sites)  
**Drive:** 1x; max load 0.1300 pF; FO4 delay 116.1 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__inv_1

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A | input | 2.62 fF |
| Y | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 47.7 | 27.9 | 27.0 | 17.2 | 7.28 | -1.00 |
| tt_025C_1v80 | 0.0032 | 69.6 | 41.0 | 54.7 | 26.4 | 7.47 | -0.73 |
| tt_025C_1v80 | 0.0204 | 205.6 | 100.4 | 247.3 | 100.7 | 7.84 | -0.40 |
| tt_025C_1v80 | 0.1300 | 1063.4 | 474.6 | 1476.1 | 598.4 | 7.94 | -0.29 |
| ss_100C_1v60 | 0.0005 | 59.4 | 39.3 | 34.8 | 19.8 | 5.96 | -0.56 |
| ss_100C_1v60 | 0.0032 | 89.8 | 54.6 | 75.4 | 35.2 | 6.14 | -0.36 |
| ss_100C_1v60 | 0.0204 | 276.0 | 143.1 | 335.3 | 152.7 | 6.38 | -0.15 |
| ss_100C_1v60 | 0.1300 | 1452.0 | 704.3 | 1994.2 | 906.6 | 6.42 | -0.07 |
| ff_n40C_1v95 | 0.0005 | 41.1 | 18.6 | 25.8 | 15.3 | 8.31 | -1.41 |
| ff_n40C_1v95 | 0.0032 | 60.8 | 30.4 | 48.7 | 23.4 | 8.47 | -1.12 |
| ff_n40C_1v95 | 0.0204 | 182.1 | 75.1 | 220.0 | 72.7 | 8.91 | -0.70 |
| ff_n40C_1v95 | 0.1300 | 948.0 | 344.4 | 1318.8 | 430.2 | 9.14 | -0.55 |

Leakage (tt, mean over input states): 0.0047 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 3.75 | 3.75 | 3.75 |
| input cap fF | 2.62 | 2.05 | 2.61 |
| FO4 delay ps | 116.1 | 79.3 | 116.6 |
| energy/transition fJ | 3.46 | 1.65 | 3.55 |
| leakage nW | 0.0047 | 0.0047 | 0.0047 |
