# udon_sc_hd__buf_1

**Function:** `X = A` (Liberty `(A)`)  
**Size:** 2.30 x 2.72 um = 6.2560 um2 (5 unithd sites)  
**Drive:** 1x; max load 0.1300 pF; FO4 delay 144.2 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__buf_1

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A | input | 1.99 fF |
| X | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> X

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 75.9 | 95.7 | 27.8 | 19.8 | 5.99 | 11.82 |
| tt_025C_1v80 | 0.0032 | 98.6 | 110.2 | 57.0 | 32.0 | 6.18 | 12.04 |
| tt_025C_1v80 | 0.0204 | 234.7 | 175.0 | 249.8 | 106.3 | 6.45 | 12.24 |
| tt_025C_1v80 | 0.1300 | 1094.3 | 551.2 | 1482.9 | 603.7 | 6.45 | 12.20 |
| ss_100C_1v60 | 0.0005 | 112.5 | 135.7 | 40.4 | 29.5 | 5.11 | 9.54 |
| ss_100C_1v60 | 0.0032 | 144.0 | 156.7 | 79.6 | 47.8 | 5.27 | 9.72 |
| ss_100C_1v60 | 0.0204 | 330.6 | 252.5 | 339.3 | 160.3 | 5.47 | 9.88 |
| ss_100C_1v60 | 0.1300 | 1509.8 | 815.6 | 2003.0 | 913.6 | 5.52 | 9.90 |
| ff_n40C_1v95 | 0.0005 | 57.5 | 73.5 | 23.0 | 14.9 | 6.51 | 13.62 |
| ff_n40C_1v95 | 0.0032 | 77.5 | 84.3 | 49.2 | 23.8 | 6.70 | 13.85 |
| ff_n40C_1v95 | 0.0204 | 198.6 | 132.0 | 221.7 | 77.0 | 6.77 | 14.04 |
| ff_n40C_1v95 | 0.1300 | 967.0 | 403.4 | 1324.2 | 434.7 | 7.02 | 14.04 |

Leakage (tt, mean over input states): 0.0093 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 6.26 | 3.75 | 3.75 |
| input cap fF | 1.99 | 1.64 | 2.14 |
| FO4 delay ps | 144.2 | 105.6 | 159.9 |
| energy/transition fJ | 9.16 | 5.19 | 8.10 |
| leakage nW | 0.0093 | 0.0093 | 0.0092 |
