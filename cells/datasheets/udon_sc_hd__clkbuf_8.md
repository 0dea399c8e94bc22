# udon_sc_hd__clkbuf_8

**Function:** `X = A` (Liberty `(A)`)  
**Size:** 5.52 x 2.72 um = 15.0144 um2 (12 unithd sites)  
**Drive:** 8x; max load 1.0400 pF; FO4 delay 135.9 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__clkbuf_8

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A | input | 4.22 fF |
| X | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> X

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 102.1 | 128.6 | 25.6 | 25.8 | 37.91 | 47.22 |
| tt_025C_1v80 | 0.0064 | 112.7 | 138.2 | 34.4 | 32.0 | 38.46 | 47.91 |
| tt_025C_1v80 | 0.0815 | 200.4 | 208.6 | 139.8 | 100.6 | 41.30 | 51.77 |
| tt_025C_1v80 | 1.0400 | 1177.3 | 896.0 | 1542.9 | 1016.0 | 43.58 | 53.39 |
| ss_100C_1v60 | 0.0005 | 155.6 | 180.8 | 38.0 | 37.5 | 30.70 | 37.29 |
| ss_100C_1v60 | 0.0064 | 170.8 | 194.8 | 49.9 | 47.4 | 31.20 | 37.96 |
| ss_100C_1v60 | 0.0815 | 292.5 | 303.0 | 190.3 | 158.3 | 33.36 | 41.19 |
| ss_100C_1v60 | 1.0400 | 1624.2 | 1413.3 | 2068.1 | 1644.8 | 34.05 | 42.41 |
| ff_n40C_1v95 | 0.0005 | 76.0 | 106.0 | 20.1 | 21.7 | 43.75 | 56.00 |
| ff_n40C_1v95 | 0.0064 | 84.7 | 113.7 | 27.7 | 26.6 | 44.16 | 56.29 |
| ff_n40C_1v95 | 0.0815 | 160.6 | 166.8 | 122.0 | 75.1 | 47.38 | 60.13 |
| ff_n40C_1v95 | 1.0400 | 1030.0 | 655.2 | 1375.4 | 727.0 | 50.07 | 62.39 |

Leakage (tt, mean over input states): 0.0462 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 15.01 | 13.76 | 13.76 |
| input cap fF | 4.22 | 3.41 | 4.28 |
| FO4 delay ps | 135.9 | 99.9 | 140.3 |
| energy/transition fJ | 44.11 | 34.08 | 45.46 |
| leakage nW | 0.0462 | 0.0464 | 0.0462 |
