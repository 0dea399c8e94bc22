# udon_sc_hd__buf_1

**Function:** `X = A` (Liberty `(A)`)  
**Size:** 1.84 x 2.72 um = 5.0048 um2 (4 unithd sites)  
**Drive:** 1x; max load 0.1300 pF; FO4 delay 149.6 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__buf_1

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A | input | 2.56 fF |
| X | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> X

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 67.4 | 82.6 | 26.8 | 17.1 | 5.71 | 13.49 |
| tt_025C_1v80 | 0.0032 | 89.7 | 95.6 | 56.3 | 29.0 | 5.89 | 13.69 |
| tt_025C_1v80 | 0.0204 | 225.3 | 157.8 | 248.8 | 103.7 | 6.11 | 13.78 |
| tt_025C_1v80 | 0.1300 | 1081.5 | 531.6 | 1478.1 | 599.2 | 6.04 | 13.68 |
| ss_100C_1v60 | 0.0005 | 95.1 | 113.2 | 38.5 | 25.4 | 4.99 | 10.95 |
| ss_100C_1v60 | 0.0032 | 125.7 | 132.0 | 78.3 | 43.3 | 5.13 | 11.12 |
| ss_100C_1v60 | 0.0204 | 311.4 | 223.9 | 337.9 | 156.7 | 5.29 | 11.21 |
| ss_100C_1v60 | 0.1300 | 1486.6 | 784.0 | 1997.0 | 908.3 | 5.26 | 11.16 |
| ff_n40C_1v95 | 0.0005 | 51.3 | 67.3 | 22.4 | 13.4 | 6.11 | 15.43 |
| ff_n40C_1v95 | 0.0032 | 71.0 | 77.3 | 48.7 | 22.0 | 6.30 | 15.65 |
| ff_n40C_1v95 | 0.0204 | 192.1 | 123.2 | 220.9 | 75.2 | 6.17 | 15.79 |
| ff_n40C_1v95 | 0.1300 | 958.5 | 392.3 | 1320.4 | 431.0 | 6.54 | 15.81 |

Leakage (tt, mean over input states): 0.0094 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 5.00 | 3.75 | 3.75 |
| input cap fF | 2.56 | 1.64 | 2.14 |
| FO4 delay ps | 149.6 | 105.6 | 159.9 |
| energy/transition fJ | 9.77 | 5.19 | 8.10 |
| leakage nW | 0.0094 | 0.0093 | 0.0092 |
