# udon_sc_hd__o21ai_1

**Function:** `Y = !((A1|A2)&B1)` (Liberty `(!((A1|A2)&B1))`)  
**Size:** 1.84 x 2.72 um = 5.0048 um2 (4 unithd sites)  
**Drive:** 1x; max load 0.1300 pF; FO4 delay 229.0 ps at tt  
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
| A1 | input | 2.31 fF |
| A2 | input | 2.43 fF |
| B1 | input | 2.48 fF |
| Y | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A1 -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 114.0 | 55.0 | 79.9 | 30.3 | 13.48 | 1.63 |
| tt_025C_1v80 | 0.0032 | 158.5 | 73.4 | 138.7 | 52.7 | 13.57 | 1.69 |
| tt_025C_1v80 | 0.0204 | 431.3 | 182.7 | 511.7 | 198.6 | 13.71 | 1.78 |
| tt_025C_1v80 | 0.1300 | 2153.7 | 869.1 | 2886.2 | 1130.9 | 13.91 | 1.89 |
| ss_100C_1v60 | 0.0005 | 159.1 | 82.2 | 113.7 | 47.0 | 10.77 | 1.61 |
| ss_100C_1v60 | 0.0032 | 223.4 | 111.0 | 196.9 | 83.0 | 10.83 | 1.65 |
| ss_100C_1v60 | 0.0204 | 616.9 | 283.4 | 724.1 | 312.4 | 10.94 | 1.72 |
| ss_100C_1v60 | 0.1300 | 3100.2 | 1369.1 | 4078.0 | 1776.3 | 10.30 | 1.82 |
| ff_n40C_1v95 | 0.0005 | 92.9 | 38.9 | 65.1 | 23.0 | 15.51 | 1.47 |
| ff_n40C_1v95 | 0.0032 | 129.0 | 52.2 | 113.9 | 37.7 | 15.62 | 1.55 |
| ff_n40C_1v95 | 0.0204 | 352.2 | 128.4 | 424.0 | 139.1 | 15.83 | 1.69 |
| ff_n40C_1v95 | 0.1300 | 1761.2 | 605.5 | 2398.4 | 792.9 | 16.06 | 1.77 |

Arc A2 -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 98.9 | 45.9 | 79.9 | 20.9 | 11.45 | 0.07 |
| tt_025C_1v80 | 0.0032 | 143.7 | 62.7 | 138.7 | 40.7 | 11.59 | 0.34 |
| tt_025C_1v80 | 0.0204 | 417.1 | 162.5 | 511.7 | 174.0 | 11.85 | 0.61 |
| tt_025C_1v80 | 0.1300 | 2138.7 | 793.4 | 2886.2 | 1025.4 | 11.94 | 0.69 |
| ss_100C_1v60 | 0.0005 | 138.4 | 67.9 | 113.7 | 32.7 | 9.29 | 0.32 |
| ss_100C_1v60 | 0.0032 | 203.0 | 94.5 | 196.9 | 66.4 | 9.38 | 0.49 |
| ss_100C_1v60 | 0.0204 | 596.8 | 255.7 | 724.2 | 282.2 | 9.52 | 0.64 |
| ss_100C_1v60 | 0.1300 | 3079.3 | 1278.6 | 4078.0 | 1657.7 | 8.82 | 0.70 |
| ff_n40C_1v95 | 0.0005 | 80.2 | 32.1 | 64.8 | 16.7 | 13.02 | -0.24 |
| ff_n40C_1v95 | 0.0032 | 116.6 | 45.1 | 113.9 | 28.9 | 13.18 | 0.12 |
| ff_n40C_1v95 | 0.0204 | 340.3 | 113.0 | 424.0 | 118.0 | 13.54 | 0.50 |
| ff_n40C_1v95 | 0.1300 | 1749.1 | 539.9 | 2398.4 | 696.2 | 13.73 | 0.61 |

Arc B1 -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 52.5 | 48.4 | 41.5 | 30.5 | 9.13 | 1.68 |
| tt_025C_1v80 | 0.0032 | 77.9 | 66.9 | 76.8 | 52.3 | 9.46 | 1.85 |
| tt_025C_1v80 | 0.0204 | 231.8 | 176.8 | 295.4 | 198.6 | 10.00 | 2.15 |
| tt_025C_1v80 | 0.1300 | 1196.9 | 862.9 | 1674.2 | 1130.8 | 10.16 | 2.30 |
| ss_100C_1v60 | 0.0005 | 66.1 | 68.4 | 52.6 | 46.3 | 7.36 | 1.65 |
| ss_100C_1v60 | 0.0032 | 100.5 | 97.8 | 101.5 | 82.9 | 7.63 | 1.78 |
| ss_100C_1v60 | 0.0204 | 307.5 | 271.2 | 393.7 | 312.4 | 7.95 | 1.97 |
| ss_100C_1v60 | 0.1300 | 1611.6 | 1356.4 | 2225.1 | 1776.3 | 8.02 | 2.10 |
| ff_n40C_1v95 | 0.0005 | 45.6 | 36.3 | 39.3 | 25.0 | 10.55 | 1.54 |
| ff_n40C_1v95 | 0.0032 | 67.5 | 49.7 | 67.7 | 38.4 | 10.87 | 1.75 |
| ff_n40C_1v95 | 0.0204 | 203.5 | 126.1 | 260.7 | 139.1 | 11.61 | 2.13 |
| ff_n40C_1v95 | 0.1300 | 1054.8 | 603.0 | 1483.9 | 792.9 | 11.91 | 2.29 |

Leakage (tt, mean over input states): 0.0078 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 5.00 | 5.00 | 5.00 |
| input cap fF | 2.31 | 1.98 | 2.34 |
| FO4 delay ps | 229.0 | 168.6 | 228.5 |
| energy/transition fJ | 7.54 | 4.97 | 7.31 |
| leakage nW | 0.0078 | 0.0078 | 0.0078 |
