# udon_sc_hd__buf_2

**Function:** `X = A` (Liberty `(A)`)  
**Size:** 2.76 x 2.72 um = 7.5072 um2 (6 unithd sites)  
**Drive:** 2x; max load 0.2600 pF; FO4 delay 132.0 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__buf_2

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
| tt_025C_1v80 | 0.0005 | 85.5 | 120.4 | 23.0 | 22.7 | 10.96 | 16.62 |
| tt_025C_1v80 | 0.0040 | 102.8 | 134.5 | 41.8 | 31.9 | 11.28 | 16.98 |
| tt_025C_1v80 | 0.0323 | 217.6 | 198.2 | 200.2 | 93.6 | 12.10 | 17.74 |
| tt_025C_1v80 | 0.2600 | 1115.1 | 592.2 | 1494.8 | 608.6 | 12.44 | 17.96 |
| ss_100C_1v60 | 0.0005 | 129.1 | 172.4 | 34.1 | 32.6 | 9.01 | 13.21 |
| ss_100C_1v60 | 0.0040 | 153.7 | 192.6 | 59.4 | 46.3 | 9.29 | 13.53 |
| ss_100C_1v60 | 0.0323 | 311.6 | 285.9 | 271.2 | 138.9 | 9.86 | 14.16 |
| ss_100C_1v60 | 0.2600 | 1539.2 | 874.8 | 2011.6 | 918.1 | 10.10 | 14.34 |
| ff_n40C_1v95 | 0.0005 | 64.2 | 91.6 | 18.5 | 17.6 | 12.34 | 19.48 |
| ff_n40C_1v95 | 0.0040 | 78.9 | 102.2 | 35.2 | 24.6 | 12.63 | 19.81 |
| ff_n40C_1v95 | 0.0323 | 180.6 | 149.6 | 177.6 | 69.5 | 13.49 | 20.59 |
| ff_n40C_1v95 | 0.2600 | 981.8 | 434.6 | 1336.6 | 439.7 | 13.83 | 20.84 |

Leakage (tt, mean over input states): 0.0140 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 7.51 | 5.00 | 5.00 |
| input cap fF | 1.99 | 1.33 | 1.87 |
| FO4 delay ps | 132.0 | 92.8 | 131.6 |
| energy/transition fJ | 14.34 | 10.70 | 14.08 |
| leakage nW | 0.0140 | 0.0140 | 0.0139 |
