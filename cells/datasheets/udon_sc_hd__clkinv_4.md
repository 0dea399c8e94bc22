# udon_sc_hd__clkinv_4

**Function:** `Y = !A` (Liberty `(!A)`)  
**Size:** 2.76 x 2.72 um = 7.5072 um2 (6 unithd sites)  
**Drive:** 4x; max load 0.5200 pF; FO4 delay 113.3 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__clkinv_4

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A | input | 8.52 fF |
| Y | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 39.2 | 28.6 | 19.6 | 15.6 | 22.29 | -6.85 |
| tt_025C_1v80 | 0.0051 | 50.4 | 38.8 | 29.5 | 22.5 | 22.73 | -6.12 |
| tt_025C_1v80 | 0.0513 | 145.1 | 106.3 | 161.6 | 105.9 | 24.18 | -4.17 |
| tt_025C_1v80 | 0.5200 | 1087.5 | 766.3 | 1520.2 | 995.5 | 24.20 | -3.61 |
| ss_100C_1v60 | 0.0005 | 48.1 | 42.1 | 21.6 | 18.2 | 17.97 | -4.81 |
| ss_100C_1v60 | 0.0051 | 61.8 | 54.2 | 37.4 | 30.0 | 18.43 | -4.10 |
| ss_100C_1v60 | 0.0513 | 191.0 | 162.3 | 217.3 | 172.2 | 19.39 | -2.75 |
| ss_100C_1v60 | 0.5200 | 1477.0 | 1234.0 | 2039.2 | 1618.7 | 19.33 | -2.43 |
| ff_n40C_1v95 | 0.0005 | 32.9 | 19.3 | 19.7 | 13.8 | 25.97 | -8.54 |
| ff_n40C_1v95 | 0.0051 | 44.3 | 28.2 | 28.1 | 20.0 | 26.25 | -7.83 |
| ff_n40C_1v95 | 0.0513 | 128.7 | 78.5 | 143.7 | 75.4 | 27.88 | -5.57 |
| ff_n40C_1v95 | 0.5200 | 969.1 | 544.2 | 1358.0 | 709.2 | 28.18 | -4.81 |

Leakage (tt, mean over input states): 0.0185 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 7.51 | 8.76 | 8.76 |
| input cap fF | 8.52 | 8.97 | 12.11 |
| FO4 delay ps | 113.3 | 81.8 | 132.2 |
| energy/transition fJ | 9.18 | 7.10 | 14.49 |
| leakage nW | 0.0185 | 0.0245 | 0.0244 |
