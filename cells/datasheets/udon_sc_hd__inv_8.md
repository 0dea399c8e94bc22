# udon_sc_hd__inv_8

**Function:** `Y = !A` (Liberty `(!A)`)  
**Size:** 4.60 x 2.72 um = 12.5120 um2 (10 unithd sites)  
**Drive:** 8x; max load 1.0400 pF; FO4 delay 116.5 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__inv_8

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A | input | 19.59 fF |
| Y | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 45.4 | 27.8 | 20.7 | 14.1 | 50.16 | -13.88 |
| tt_025C_1v80 | 0.0064 | 52.6 | 33.0 | 27.5 | 17.4 | 50.74 | -12.91 |
| tt_025C_1v80 | 0.0815 | 132.0 | 70.7 | 135.7 | 56.1 | 54.48 | -8.55 |
| tt_025C_1v80 | 1.0400 | 1108.2 | 494.6 | 1540.6 | 624.9 | 56.57 | -6.89 |
| ss_100C_1v60 | 0.0005 | 54.3 | 37.5 | 24.1 | 15.8 | 40.48 | -9.83 |
| ss_100C_1v60 | 0.0064 | 63.7 | 43.5 | 34.9 | 19.7 | 41.14 | -8.84 |
| ss_100C_1v60 | 0.0815 | 171.9 | 95.3 | 182.5 | 83.6 | 44.27 | -5.62 |
| ss_100C_1v60 | 1.0400 | 1501.9 | 726.0 | 2063.5 | 936.1 | 45.41 | -4.63 |
| ff_n40C_1v95 | 0.0005 | 39.3 | 20.1 | 20.4 | 12.9 | 58.32 | -17.03 |
| ff_n40C_1v95 | 0.0064 | 46.6 | 24.7 | 26.0 | 15.8 | 58.63 | -16.21 |
| ff_n40C_1v95 | 0.0815 | 117.0 | 55.7 | 120.1 | 43.1 | 62.10 | -11.46 |
| ff_n40C_1v95 | 1.0400 | 986.5 | 363.2 | 1374.6 | 454.6 | 65.29 | -9.14 |

Leakage (tt, mean over input states): 0.0376 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 12.51 | 11.26 | 11.26 |
| input cap fF | 19.59 | 16.46 | 20.54 |
| FO4 delay ps | 116.5 | 79.2 | 121.9 |
| energy/transition fJ | 21.88 | 12.96 | 23.88 |
| leakage nW | 0.0376 | 0.0377 | 0.0376 |
