# udon_sc_hd__inv_2

**Function:** `Y = !A` (Liberty `(!A)`)  
**Size:** 1.84 x 2.72 um = 5.0048 um2 (4 unithd sites)  
**Drive:** 2x; max load 0.2600 pF; FO4 delay 109.4 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__inv_2

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A | input | 5.04 fF |
| Y | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 41.8 | 23.5 | 21.2 | 14.1 | 12.58 | -3.51 |
| tt_025C_1v80 | 0.0040 | 56.9 | 34.2 | 37.6 | 21.2 | 12.88 | -3.01 |
| tt_025C_1v80 | 0.0323 | 170.3 | 85.1 | 197.6 | 80.1 | 13.75 | -2.14 |
| tt_025C_1v80 | 0.2600 | 1066.3 | 475.1 | 1490.0 | 602.5 | 14.00 | -1.90 |
| ss_100C_1v60 | 0.0005 | 51.2 | 33.9 | 24.6 | 16.2 | 10.18 | -2.45 |
| ss_100C_1v60 | 0.0040 | 71.5 | 46.0 | 50.4 | 25.3 | 10.49 | -2.01 |
| ss_100C_1v60 | 0.0323 | 226.5 | 119.7 | 266.5 | 121.1 | 11.13 | -1.44 |
| ss_100C_1v60 | 0.2600 | 1452.3 | 703.8 | 2004.7 | 909.8 | 11.25 | -1.28 |
| ff_n40C_1v95 | 0.0005 | 35.4 | 15.1 | 21.5 | 12.6 | 14.57 | -4.38 |
| ff_n40C_1v95 | 0.0040 | 50.1 | 24.6 | 34.8 | 19.0 | 14.77 | -3.89 |
| ff_n40C_1v95 | 0.0323 | 151.0 | 64.5 | 176.2 | 59.0 | 15.71 | -2.84 |
| ff_n40C_1v95 | 0.2600 | 952.3 | 345.6 | 1333.3 | 434.8 | 16.22 | -2.52 |

Leakage (tt, mean over input states): 0.0094 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 5.00 | 3.75 | 3.75 |
| input cap fF | 5.04 | 4.11 | 5.01 |
| FO4 delay ps | 109.4 | 79.3 | 109.4 |
| energy/transition fJ | 5.33 | 3.22 | 5.48 |
| leakage nW | 0.0094 | 0.0094 | 0.0094 |
