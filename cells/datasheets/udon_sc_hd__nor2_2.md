# udon_sc_hd__nor2_2

**Function:** `Y = !(A|B)` (Liberty `(!(A|B))`)  
**Size:** 2.30 x 2.72 um = 6.2560 um2 (5 unithd sites)  
**Drive:** 2x; max load 0.2600 pF; FO4 delay 204.5 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__nor2_2

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

8 devices in cells/cdl/udon_sc_hd__nor2_2.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8 | W 0.65 / L 0.15 | A | 2 | XMNA0 XMNA1 |
| nfet_01v8 | W 0.65 / L 0.15 | B | 2 | XMNB0 XMNB1 |
| pfet_01v8_hvt | W 1 / L 0.15 | A | 2 | XMPA0 XMPA1 |
| pfet_01v8_hvt | W 1 / L 0.15 | B | 2 | XMPB0 XMPB1 |
<!-- /devices -->

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A | input | 4.67 fF |
| B | input | 4.66 fF |
| Y | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 84.5 | 33.0 | 52.1 | 19.8 | 18.71 | 1.74 |
| tt_025C_1v80 | 0.0040 | 118.0 | 41.6 | 96.3 | 26.2 | 18.94 | 1.89 |
| tt_025C_1v80 | 0.0323 | 377.0 | 93.5 | 451.6 | 90.2 | 19.70 | 2.24 |
| tt_025C_1v80 | 0.2600 | 2424.6 | 493.5 | 3303.6 | 631.9 | 20.19 | 2.53 |
| ss_100C_1v60 | 0.0005 | 113.9 | 44.1 | 72.6 | 23.0 | 15.05 | 1.89 |
| ss_100C_1v60 | 0.0040 | 161.2 | 54.7 | 133.1 | 34.3 | 15.28 | 2.02 |
| ss_100C_1v60 | 0.0323 | 524.4 | 132.0 | 619.0 | 134.7 | 15.87 | 2.34 |
| ss_100C_1v60 | 0.2600 | 3395.4 | 727.7 | 4520.3 | 944.6 | 16.15 | 2.62 |
| ff_n40C_1v95 | 0.0005 | 69.7 | 23.5 | 42.9 | 17.9 | 21.53 | 1.35 |
| ff_n40C_1v95 | 0.0040 | 97.2 | 31.3 | 79.8 | 23.4 | 21.76 | 1.55 |
| ff_n40C_1v95 | 0.0323 | 310.3 | 70.6 | 378.6 | 66.2 | 22.59 | 1.93 |
| ff_n40C_1v95 | 0.2600 | 1996.6 | 361.1 | 2778.0 | 461.2 | 23.38 | 2.19 |

Arc B -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 61.2 | 26.4 | 49.4 | 15.4 | 14.18 | -2.34 |
| tt_025C_1v80 | 0.0040 | 94.6 | 36.5 | 95.6 | 22.2 | 14.47 | -1.80 |
| tt_025C_1v80 | 0.0323 | 353.9 | 88.0 | 451.6 | 85.0 | 15.32 | -1.04 |
| tt_025C_1v80 | 0.2600 | 2400.6 | 486.9 | 3303.6 | 627.3 | 15.69 | -0.84 |
| ss_100C_1v60 | 0.0005 | 82.3 | 37.3 | 70.7 | 17.8 | 11.66 | -1.56 |
| ss_100C_1v60 | 0.0040 | 129.7 | 48.5 | 132.8 | 27.7 | 11.94 | -1.14 |
| ss_100C_1v60 | 0.0323 | 492.6 | 123.6 | 619.1 | 127.4 | 12.53 | -0.64 |
| ss_100C_1v60 | 0.2600 | 3362.2 | 717.6 | 4520.2 | 937.6 | 12.70 | -0.52 |
| ff_n40C_1v95 | 0.0005 | 51.1 | 17.7 | 41.9 | 13.6 | 16.10 | -2.93 |
| ff_n40C_1v95 | 0.0040 | 77.8 | 26.7 | 78.4 | 19.9 | 16.34 | -2.36 |
| ff_n40C_1v95 | 0.0323 | 291.1 | 66.8 | 378.6 | 62.6 | 17.33 | -1.45 |
| ff_n40C_1v95 | 0.2600 | 1976.7 | 356.5 | 2778.0 | 457.9 | 17.92 | -1.20 |

Leakage (tt, mean over input states): 0.0134 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 6.26 | 6.26 | 6.26 |
| input cap fF | 4.67 | 4.05 | 4.67 |
| FO4 delay ps | 204.5 | 143.4 | 194.4 |
| energy/transition fJ | 10.35 | 7.12 | 10.46 |
| leakage nW | 0.0134 | 0.0135 | 0.0134 |
