# udon_sc_hd__a21oi_2

**Function:** `Y = !((A1&A2)|B1)` (Liberty `(!((A1&A2)|B1))`)  
**Size:** 3.22 x 2.72 um = 8.7584 um2 (7 unithd sites)  
**Drive:** 2x; max load 0.2600 pF; FO4 delay 224.1 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__a21oi_2

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

12 devices in cells/cdl/udon_sc_hd__a21oi_2.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8 | W 0.65 / L 0.15 | A1 | 2 | XMNA10 XMNA11 |
| nfet_01v8 | W 0.65 / L 0.15 | A2 | 2 | XMNA20 XMNA21 |
| nfet_01v8 | W 0.65 / L 0.15 | B1 | 2 | XMNB10 XMNB11 |
| pfet_01v8_hvt | W 1 / L 0.15 | A1 | 2 | XMPA10 XMPA11 |
| pfet_01v8_hvt | W 1 / L 0.15 | A2 | 2 | XMPA20 XMPA21 |
| pfet_01v8_hvt | W 1 / L 0.15 | B1 | 2 | XMPB10 XMPB11 |
<!-- /devices -->

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A1 | input | 4.64 fF |
| A2 | input | 5.00 fF |
| B1 | input | 4.72 fF |
| Y | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A1 -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 85.4 | 43.0 | 50.4 | 27.5 | 19.47 | 2.78 |
| tt_025C_1v80 | 0.0040 | 119.0 | 54.8 | 92.9 | 40.5 | 19.83 | 2.92 |
| tt_025C_1v80 | 0.0323 | 373.5 | 141.4 | 436.5 | 153.5 | 20.86 | 3.31 |
| tt_025C_1v80 | 0.2600 | 2373.3 | 805.6 | 3194.7 | 1061.4 | 21.45 | 3.73 |
| ss_100C_1v60 | 0.0005 | 116.0 | 60.2 | 70.6 | 40.5 | 15.67 | 2.77 |
| ss_100C_1v60 | 0.0040 | 163.6 | 80.2 | 129.4 | 64.4 | 16.00 | 2.90 |
| ss_100C_1v60 | 0.0323 | 521.8 | 219.7 | 602.9 | 245.8 | 16.74 | 3.32 |
| ss_100C_1v60 | 0.2600 | 3338.4 | 1292.7 | 4404.2 | 1698.9 | 17.10 | 3.74 |
| ff_n40C_1v95 | 0.0005 | 70.2 | 31.0 | 41.5 | 23.1 | 22.43 | 2.50 |
| ff_n40C_1v95 | 0.0040 | 97.6 | 40.7 | 76.8 | 31.1 | 22.78 | 2.67 |
| ff_n40C_1v95 | 0.0323 | 306.9 | 99.4 | 364.7 | 105.3 | 23.99 | 3.08 |
| ff_n40C_1v95 | 0.2600 | 1952.0 | 551.3 | 2677.3 | 729.8 | 24.92 | 3.42 |

Arc A2 -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 107.4 | 47.0 | 66.4 | 27.2 | 25.68 | 2.88 |
| tt_025C_1v80 | 0.0040 | 139.2 | 59.6 | 107.4 | 41.0 | 25.88 | 3.01 |
| tt_025C_1v80 | 0.0323 | 380.6 | 146.6 | 434.7 | 153.5 | 26.45 | 3.36 |
| tt_025C_1v80 | 0.2600 | 2286.2 | 811.2 | 3061.8 | 1061.4 | 26.99 | 3.80 |
| ss_100C_1v60 | 0.0005 | 147.6 | 70.3 | 92.5 | 42.1 | 20.55 | 2.83 |
| ss_100C_1v60 | 0.0040 | 193.2 | 90.4 | 149.7 | 65.2 | 20.75 | 2.97 |
| ss_100C_1v60 | 0.0323 | 537.2 | 230.1 | 606.2 | 245.8 | 21.27 | 3.37 |
| ss_100C_1v60 | 0.2600 | 3249.8 | 1304.0 | 4267.2 | 1698.9 | 21.70 | 3.78 |
| ff_n40C_1v95 | 0.0005 | 88.1 | 33.3 | 54.7 | 21.3 | 29.61 | 2.60 |
| ff_n40C_1v95 | 0.0040 | 113.9 | 42.8 | 88.7 | 29.8 | 29.81 | 2.77 |
| ff_n40C_1v95 | 0.0323 | 311.7 | 102.5 | 361.8 | 105.5 | 30.49 | 3.13 |
| ff_n40C_1v95 | 0.2600 | 1873.9 | 554.8 | 2554.3 | 729.7 | 31.18 | 3.53 |

Arc B1 -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 52.0 | 26.0 | 34.0 | 15.6 | 14.40 | -3.03 |
| tt_025C_1v80 | 0.0040 | 75.5 | 36.5 | 65.5 | 22.6 | 14.71 | -2.46 |
| tt_025C_1v80 | 0.0323 | 260.3 | 89.2 | 321.1 | 86.9 | 15.59 | -1.58 |
| tt_025C_1v80 | 0.2600 | 1717.1 | 497.3 | 2363.3 | 641.8 | 15.94 | -1.34 |
| ss_100C_1v60 | 0.0005 | 67.0 | 36.8 | 47.3 | 18.0 | 11.83 | -2.08 |
| ss_100C_1v60 | 0.0040 | 101.0 | 48.5 | 92.5 | 27.9 | 12.12 | -1.62 |
| ss_100C_1v60 | 0.0323 | 360.2 | 125.1 | 442.5 | 129.6 | 12.74 | -1.05 |
| ss_100C_1v60 | 0.2600 | 2406.4 | 729.8 | 3247.6 | 954.2 | 12.92 | -0.91 |
| ff_n40C_1v95 | 0.0005 | 44.7 | 17.4 | 30.1 | 13.9 | 16.39 | -3.78 |
| ff_n40C_1v95 | 0.0040 | 63.5 | 26.7 | 54.4 | 20.2 | 16.63 | -3.18 |
| ff_n40C_1v95 | 0.0323 | 217.1 | 67.8 | 270.6 | 64.3 | 17.63 | -2.09 |
| ff_n40C_1v95 | 0.2600 | 1430.9 | 365.6 | 2000.2 | 470.9 | 18.23 | -1.78 |

Leakage (tt, mean over input states): 0.0149 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 8.76 | 8.76 | 8.76 |
| input cap fF | 4.64 | 4.05 | 4.65 |
| FO4 delay ps | 224.1 | 162.1 | 224.5 |
| energy/transition fJ | 11.31 | 7.73 | 11.27 |
| leakage nW | 0.0149 | 0.0150 | 0.0149 |
