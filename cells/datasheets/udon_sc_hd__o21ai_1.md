# udon_sc_hd__o21ai_1

**Function:** `Y = !((A1|A2)&B1)` (Liberty `(!((A1|A2)&B1))`)  
**Size:** 1.84 x 2.72 um = 5.0048 um2 (4 unithd sites)  
**Drive:** 1x; max load 0.1300 pF; FO4 delay 250.3 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__o21ai_1

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

6 devices in cells/cdl/udon_sc_hd__o21ai_1.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8 | W 0.65 / L 0.15 | A1 | 1 | XMNA10 |
| nfet_01v8 | W 0.65 / L 0.15 | A2 | 1 | XMNA20 |
| nfet_01v8 | W 0.65 / L 0.15 | B1 | 1 | XMNB10 |
| pfet_01v8_hvt | W 1 / L 0.15 | A1 | 1 | XMPA10 |
| pfet_01v8_hvt | W 1 / L 0.15 | A2 | 1 | XMPA20 |
| pfet_01v8_hvt | W 1 / L 0.15 | B1 | 1 | XMPB10 |
<!-- /devices -->

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A1 | input | 2.46 fF |
| A2 | input | 2.39 fF |
| B1 | input | 2.48 fF |
| Y | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A1 -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 126.7 | 56.8 | 94.4 | 31.1 | 13.87 | 2.83 |
| tt_025C_1v80 | 0.0032 | 173.1 | 73.7 | 155.5 | 51.6 | 13.99 | 2.89 |
| tt_025C_1v80 | 0.0204 | 458.9 | 174.3 | 544.5 | 185.1 | 14.25 | 3.00 |
| tt_025C_1v80 | 0.1300 | 2257.9 | 806.1 | 3021.6 | 1036.7 | 14.52 | 3.11 |
| ss_100C_1v60 | 0.0005 | 177.5 | 85.9 | 133.9 | 50.2 | 11.13 | 2.65 |
| ss_100C_1v60 | 0.0032 | 244.2 | 112.9 | 219.7 | 84.1 | 11.25 | 2.70 |
| ss_100C_1v60 | 0.0204 | 652.2 | 275.6 | 764.9 | 300.0 | 11.45 | 2.79 |
| ss_100C_1v60 | 0.1300 | 3224.3 | 1299.9 | 4234.4 | 1676.5 | 11.69 | 2.89 |
| ff_n40C_1v95 | 0.0005 | 102.6 | 40.3 | 76.6 | 22.8 | 15.95 | 2.75 |
| ff_n40C_1v95 | 0.0032 | 140.4 | 52.3 | 127.5 | 35.7 | 16.08 | 2.84 |
| ff_n40C_1v95 | 0.0204 | 374.1 | 120.6 | 451.3 | 125.3 | 16.39 | 3.00 |
| ff_n40C_1v95 | 0.1300 | 1847.0 | 548.1 | 2513.8 | 703.6 | 16.71 | 3.07 |

Arc A2 -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 109.2 | 50.4 | 94.3 | 26.3 | 11.77 | 1.32 |
| tt_025C_1v80 | 0.0032 | 155.8 | 68.3 | 155.5 | 48.6 | 11.90 | 1.55 |
| tt_025C_1v80 | 0.0204 | 441.0 | 177.0 | 544.5 | 195.0 | 12.17 | 1.78 |
| tt_025C_1v80 | 0.1300 | 2239.1 | 863.6 | 3021.6 | 1128.2 | 12.30 | 1.87 |
| ss_100C_1v60 | 0.0005 | 153.4 | 75.2 | 133.9 | 41.4 | 9.56 | 1.38 |
| ss_100C_1v60 | 0.0032 | 219.9 | 103.2 | 219.7 | 77.5 | 9.67 | 1.52 |
| ss_100C_1v60 | 0.0204 | 627.3 | 274.2 | 764.9 | 307.2 | 9.87 | 1.65 |
| ss_100C_1v60 | 0.1300 | 3198.3 | 1359.7 | 4234.4 | 1771.6 | 10.03 | 1.71 |
| ff_n40C_1v95 | 0.0005 | 88.1 | 35.3 | 76.4 | 20.1 | 13.39 | 1.11 |
| ff_n40C_1v95 | 0.0032 | 125.9 | 48.8 | 127.5 | 34.6 | 13.54 | 1.41 |
| ff_n40C_1v95 | 0.0204 | 359.3 | 124.6 | 451.3 | 136.3 | 13.87 | 1.76 |
| ff_n40C_1v95 | 0.1300 | 1831.2 | 602.0 | 2513.8 | 791.4 | 14.03 | 1.86 |

Arc B1 -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 55.2 | 48.8 | 45.1 | 31.3 | 9.56 | 2.79 |
| tt_025C_1v80 | 0.0032 | 79.4 | 65.8 | 78.9 | 51.2 | 9.85 | 2.95 |
| tt_025C_1v80 | 0.0204 | 226.9 | 166.8 | 288.6 | 185.0 | 10.36 | 3.24 |
| tt_025C_1v80 | 0.1300 | 1152.7 | 798.3 | 1609.7 | 1036.6 | 10.52 | 3.40 |
| ss_100C_1v60 | 0.0005 | 70.4 | 70.9 | 59.1 | 49.6 | 7.72 | 2.62 |
| ss_100C_1v60 | 0.0032 | 103.4 | 98.4 | 105.8 | 84.1 | 7.95 | 2.73 |
| ss_100C_1v60 | 0.0204 | 303.0 | 261.9 | 387.8 | 300.1 | 8.25 | 2.93 |
| ss_100C_1v60 | 0.1300 | 1560.9 | 1285.8 | 2154.3 | 1676.5 | 8.34 | 3.07 |
| ff_n40C_1v95 | 0.0005 | 47.7 | 35.8 | 41.8 | 24.8 | 11.02 | 2.72 |
| ff_n40C_1v95 | 0.0032 | 68.7 | 47.8 | 69.3 | 36.6 | 11.29 | 2.91 |
| ff_n40C_1v95 | 0.0204 | 199.3 | 116.1 | 254.7 | 125.2 | 11.98 | 3.27 |
| ff_n40C_1v95 | 0.1300 | 1018.5 | 543.5 | 1428.9 | 703.6 | 12.30 | 3.45 |

Leakage (tt, mean over input states): 0.0078 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 5.00 | 5.00 | 5.00 |
| input cap fF | 2.46 | 1.98 | 2.34 |
| FO4 delay ps | 250.3 | 168.6 | 228.5 |
| energy/transition fJ | 8.33 | 4.97 | 7.32 |
| leakage nW | 0.0078 | 0.0078 | 0.0078 |
