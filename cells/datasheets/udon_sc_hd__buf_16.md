# udon_sc_hd__buf_16

**Function:** `X = A` (Liberty `(A)`)  
**Size:** 10.12 x 2.72 um = 27.5264 um2 (22 unithd sites)  
**Drive:** 16x; max load 2.0800 pF; FO4 delay 144.1 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__buf_16

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A | input | 9.56 fF |
| X | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> X

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 99.0 | 140.3 | 28.7 | 30.6 | 86.93 | 115.64 |
| tt_025C_1v80 | 0.0080 | 106.2 | 145.9 | 34.7 | 33.9 | 87.62 | 115.80 |
| tt_025C_1v80 | 0.1293 | 182.0 | 195.9 | 122.2 | 71.8 | 95.07 | 122.50 |
| tt_025C_1v80 | 2.0800 | 1187.3 | 645.3 | 1561.4 | 645.5 | 103.39 | 127.37 |
| ss_100C_1v60 | 0.0005 | 136.0 | 191.7 | 39.3 | 41.4 | 70.32 | 89.92 |
| ss_100C_1v60 | 0.0080 | 145.6 | 199.5 | 47.3 | 45.9 | 71.15 | 90.58 |
| ss_100C_1v60 | 0.1293 | 248.5 | 269.5 | 165.1 | 101.8 | 77.56 | 97.03 |
| ss_100C_1v60 | 2.0800 | 1616.6 | 932.7 | 2090.1 | 964.1 | 81.92 | 100.86 |
| ff_n40C_1v95 | 0.0005 | 78.5 | 117.2 | 23.7 | 26.4 | 101.40 | 142.86 |
| ff_n40C_1v95 | 0.0080 | 84.4 | 121.4 | 29.1 | 28.9 | 101.46 | 141.05 |
| ff_n40C_1v95 | 0.1293 | 150.5 | 160.6 | 106.2 | 57.4 | 108.01 | 143.70 |
| ff_n40C_1v95 | 2.0800 | 1044.4 | 491.7 | 1389.9 | 471.9 | 119.88 | 149.13 |

Leakage (tt, mean over input states): 0.0939 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 27.53 | 27.53 | 27.53 |
| input cap fF | 9.56 | 12.34 | 14.23 |
| FO4 delay ps | 144.1 | 88.8 | 130.8 |
| energy/transition fJ | 104.03 | 87.51 | 111.99 |
| leakage nW | 0.0939 | 0.1037 | 0.1033 |
