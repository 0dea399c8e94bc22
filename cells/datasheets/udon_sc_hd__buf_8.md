# udon_sc_hd__buf_8

**Function:** `X = A` (Liberty `(A)`)  
**Size:** 5.52 x 2.72 um = 15.0144 um2 (12 unithd sites)  
**Drive:** 8x; max load 1.0400 pF; FO4 delay 133.1 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__buf_8

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A | input | 4.89 fF |
| X | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> X

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 90.9 | 134.4 | 24.4 | 27.5 | 43.69 | 57.48 |
| tt_025C_1v80 | 0.0064 | 100.2 | 142.3 | 32.9 | 32.1 | 44.37 | 57.98 |
| tt_025C_1v80 | 0.0815 | 184.6 | 196.4 | 139.7 | 76.2 | 48.19 | 61.80 |
| tt_025C_1v80 | 1.0400 | 1161.8 | 630.0 | 1544.3 | 632.7 | 50.99 | 63.66 |
| ss_100C_1v60 | 0.0005 | 128.8 | 186.0 | 35.1 | 37.7 | 35.54 | 45.17 |
| ss_100C_1v60 | 0.0064 | 141.6 | 196.9 | 46.6 | 44.1 | 36.17 | 45.75 |
| ss_100C_1v60 | 0.0815 | 257.4 | 273.8 | 189.2 | 109.9 | 39.20 | 49.03 |
| ss_100C_1v60 | 1.0400 | 1588.9 | 915.7 | 2069.5 | 946.7 | 40.88 | 50.50 |
| ff_n40C_1v95 | 0.0005 | 69.9 | 111.5 | 19.4 | 23.6 | 50.04 | 69.10 |
| ff_n40C_1v95 | 0.0064 | 77.6 | 117.6 | 27.0 | 27.3 | 50.59 | 68.84 |
| ff_n40C_1v95 | 0.0815 | 151.3 | 160.1 | 122.4 | 59.8 | 54.76 | 72.15 |
| ff_n40C_1v95 | 1.0400 | 1020.9 | 477.8 | 1376.8 | 461.4 | 58.65 | 74.50 |

Leakage (tt, mean over input states): 0.0470 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 15.01 | 15.01 | 15.01 |
| input cap fF | 4.89 | 6.17 | 7.18 |
| FO4 delay ps | 133.1 | 89.3 | 128.5 |
| energy/transition fJ | 52.39 | 44.04 | 55.86 |
| leakage nW | 0.0470 | 0.0518 | 0.0517 |
