# udon_sc_hd__buf_4

**Function:** `X = A` (Liberty `(A)`)  
**Size:** 3.68 x 2.72 um = 10.0096 um2 (8 unithd sites)  
**Drive:** 4x; max load 0.5200 pF; FO4 delay 133.7 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__buf_4

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A | input | 2.59 fF |
| X | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> X

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 91.5 | 136.9 | 23.6 | 26.5 | 22.44 | 29.64 |
| tt_025C_1v80 | 0.0051 | 104.3 | 148.2 | 36.2 | 33.3 | 22.90 | 30.05 |
| tt_025C_1v80 | 0.0513 | 202.7 | 209.0 | 166.6 | 85.6 | 24.58 | 31.81 |
| tt_025C_1v80 | 0.5200 | 1146.7 | 625.9 | 1525.8 | 622.8 | 25.88 | 32.50 |
| ss_100C_1v60 | 0.0005 | 131.3 | 191.1 | 34.4 | 36.6 | 18.31 | 23.44 |
| ss_100C_1v60 | 0.0051 | 149.3 | 206.8 | 51.3 | 46.2 | 18.72 | 23.85 |
| ss_100C_1v60 | 0.0513 | 284.6 | 294.1 | 225.6 | 124.5 | 20.04 | 25.35 |
| ss_100C_1v60 | 0.5200 | 1572.6 | 913.4 | 2048.0 | 934.8 | 20.65 | 25.90 |
| ff_n40C_1v95 | 0.0005 | 69.5 | 112.7 | 18.7 | 22.7 | 25.57 | 35.18 |
| ff_n40C_1v95 | 0.0051 | 80.1 | 121.7 | 29.7 | 28.2 | 25.96 | 35.27 |
| ff_n40C_1v95 | 0.0513 | 166.6 | 169.2 | 146.9 | 66.2 | 27.81 | 36.95 |
| ff_n40C_1v95 | 0.5200 | 1007.7 | 473.4 | 1361.9 | 452.7 | 28.98 | 37.85 |

Leakage (tt, mean over input states): 0.0235 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 10.01 | 7.51 | 7.51 |
| input cap fF | 2.59 | 2.05 | 2.48 |
| FO4 delay ps | 133.7 | 99.1 | 135.1 |
| energy/transition fJ | 26.88 | 20.52 | 26.32 |
| leakage nW | 0.0235 | 0.0236 | 0.0235 |
