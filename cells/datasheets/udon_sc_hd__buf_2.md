# udon_sc_hd__buf_2

**Function:** `X = A` (Liberty `(A)`)  
**Size:** 2.30 x 2.72 um = 6.2560 um2 (5 unithd sites)  
**Drive:** 2x; max load 0.2600 pF; FO4 delay 121.3 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__buf_2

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
| tt_025C_1v80 | 0.0005 | 72.0 | 98.4 | 20.5 | 17.8 | 10.72 | 18.30 |
| tt_025C_1v80 | 0.0040 | 88.2 | 110.4 | 39.5 | 26.5 | 11.07 | 18.71 |
| tt_025C_1v80 | 0.0323 | 201.8 | 168.7 | 198.9 | 88.0 | 11.81 | 19.36 |
| tt_025C_1v80 | 0.2600 | 1096.7 | 559.8 | 1491.3 | 605.3 | 11.92 | 19.44 |
| ss_100C_1v60 | 0.0005 | 101.5 | 135.4 | 29.5 | 25.3 | 8.94 | 14.65 |
| ss_100C_1v60 | 0.0040 | 124.1 | 152.4 | 55.0 | 38.2 | 9.26 | 15.02 |
| ss_100C_1v60 | 0.0323 | 279.6 | 237.6 | 269.2 | 130.9 | 9.79 | 15.55 |
| ss_100C_1v60 | 0.2600 | 1504.9 | 822.7 | 2006.9 | 913.9 | 9.96 | 15.64 |
| ff_n40C_1v95 | 0.0005 | 55.3 | 80.7 | 16.9 | 14.9 | 11.93 | 21.25 |
| ff_n40C_1v95 | 0.0040 | 69.2 | 90.2 | 33.8 | 21.4 | 12.26 | 21.63 |
| ff_n40C_1v95 | 0.0323 | 170.2 | 134.3 | 176.9 | 65.4 | 12.98 | 22.40 |
| ff_n40C_1v95 | 0.2600 | 970.7 | 417.3 | 1334.0 | 437.0 | 13.18 | 22.47 |

Leakage (tt, mean over input states): 0.0141 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 6.26 | 5.00 | 5.00 |
| input cap fF | 2.56 | 1.33 | 1.87 |
| FO4 delay ps | 121.3 | 92.8 | 131.6 |
| energy/transition fJ | 15.19 | 10.70 | 14.08 |
| leakage nW | 0.0141 | 0.0140 | 0.0139 |
