# udon_sc_hd__inv_4

**Function:** `Y = !A` (Liberty `(!A)`)  
**Size:** 2.76 x 2.72 um = 7.5072 um2 (6 unithd sites)  
**Drive:** 4x; max load 0.5200 pF; FO4 delay 111.4 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__inv_4

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A | input | 9.87 fF |
| Y | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 42.2 | 24.2 | 20.7 | 13.9 | 25.03 | -6.96 |
| tt_025C_1v80 | 0.0051 | 52.7 | 32.0 | 31.0 | 18.9 | 25.47 | -6.20 |
| tt_025C_1v80 | 0.0513 | 148.0 | 76.1 | 163.6 | 66.7 | 27.34 | -4.22 |
| tt_025C_1v80 | 0.5200 | 1091.2 | 485.7 | 1522.2 | 616.0 | 28.03 | -3.61 |
| ss_100C_1v60 | 0.0005 | 51.3 | 34.4 | 23.8 | 15.8 | 20.23 | -4.87 |
| ss_100C_1v60 | 0.0051 | 65.0 | 43.2 | 40.3 | 21.6 | 20.70 | -4.18 |
| ss_100C_1v60 | 0.0513 | 195.2 | 105.2 | 220.3 | 100.3 | 22.17 | -2.79 |
| ss_100C_1v60 | 0.5200 | 1482.1 | 716.1 | 2042.1 | 925.5 | 22.51 | -2.43 |
| ff_n40C_1v95 | 0.0005 | 35.8 | 16.2 | 20.8 | 12.6 | 29.05 | -8.65 |
| ff_n40C_1v95 | 0.0051 | 46.5 | 23.0 | 29.2 | 16.9 | 29.31 | -7.94 |
| ff_n40C_1v95 | 0.0513 | 131.0 | 58.5 | 145.5 | 50.2 | 31.18 | -5.62 |
| ff_n40C_1v95 | 0.5200 | 972.2 | 355.0 | 1359.7 | 446.7 | 32.45 | -4.81 |

Leakage (tt, mean over input states): 0.0188 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 7.51 | 6.26 | 6.26 |
| input cap fF | 9.87 | 8.23 | 10.31 |
| FO4 delay ps | 111.4 | 79.2 | 121.1 |
| energy/transition fJ | 10.75 | 6.40 | 11.47 |
| leakage nW | 0.0188 | 0.0189 | 0.0188 |
