# udon_sc_hd__o21ai_2

**Function:** `Y = !((A1|A2)&B1)` (Liberty `(!((A1|A2)&B1))`)  
**Size:** 3.22 x 2.72 um = 8.7584 um2 (7 unithd sites)  
**Drive:** 2x; max load 0.2600 pF; FO4 delay 241.5 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__o21ai_2

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

12 devices in cells/cdl/udon_sc_hd__o21ai_2.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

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
| A1 | input | 4.96 fF |
| A2 | input | 4.58 fF |
| B1 | input | 4.72 fF |
| Y | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A1 -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 108.7 | 51.5 | 74.4 | 25.3 | 25.94 | 3.09 |
| tt_025C_1v80 | 0.0040 | 140.1 | 63.9 | 113.9 | 39.4 | 26.12 | 3.22 |
| tt_025C_1v80 | 0.0323 | 374.4 | 151.7 | 430.9 | 155.3 | 26.67 | 3.50 |
| tt_025C_1v80 | 0.2600 | 2215.9 | 834.1 | 2978.9 | 1090.9 | 27.28 | 3.73 |
| ss_100C_1v60 | 0.0005 | 150.5 | 77.2 | 103.8 | 39.1 | 20.63 | 3.11 |
| ss_100C_1v60 | 0.0040 | 195.7 | 96.6 | 159.4 | 62.1 | 20.84 | 3.21 |
| ss_100C_1v60 | 0.0323 | 531.7 | 236.2 | 604.3 | 246.5 | 21.39 | 3.45 |
| ss_100C_1v60 | 0.2600 | 3170.5 | 1328.9 | 4176.0 | 1729.5 | 21.93 | 3.65 |
| ff_n40C_1v95 | 0.0005 | 89.1 | 36.4 | 61.0 | 19.8 | 30.01 | 2.71 |
| ff_n40C_1v95 | 0.0040 | 114.5 | 45.6 | 94.0 | 28.7 | 30.20 | 2.88 |
| ff_n40C_1v95 | 0.0323 | 306.1 | 106.3 | 358.3 | 107.9 | 30.78 | 3.19 |
| ff_n40C_1v95 | 0.2600 | 1814.8 | 574.6 | 2482.9 | 757.8 | 31.48 | 3.49 |

Arc A2 -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 91.0 | 43.7 | 73.9 | 18.3 | 21.35 | -0.02 |
| tt_025C_1v80 | 0.0040 | 122.4 | 56.6 | 113.8 | 32.7 | 21.56 | 0.49 |
| tt_025C_1v80 | 0.0323 | 356.5 | 146.5 | 430.9 | 153.6 | 22.13 | 1.18 |
| tt_025C_1v80 | 0.2600 | 2196.8 | 853.5 | 2978.9 | 1126.8 | 22.50 | 1.36 |
| ss_100C_1v60 | 0.0005 | 125.6 | 64.5 | 103.8 | 27.7 | 17.19 | 0.52 |
| ss_100C_1v60 | 0.0040 | 170.7 | 84.1 | 159.3 | 51.4 | 17.40 | 0.86 |
| ss_100C_1v60 | 0.0323 | 506.0 | 225.7 | 604.3 | 240.9 | 17.88 | 1.27 |
| ss_100C_1v60 | 0.2600 | 3143.7 | 1345.0 | 4176.0 | 1763.6 | 18.30 | 1.38 |
| ff_n40C_1v95 | 0.0005 | 74.6 | 30.4 | 59.9 | 15.0 | 24.47 | -0.66 |
| ff_n40C_1v95 | 0.0040 | 99.9 | 40.6 | 93.7 | 24.3 | 24.68 | -0.03 |
| ff_n40C_1v95 | 0.0323 | 291.4 | 103.8 | 358.2 | 108.0 | 25.36 | 0.89 |
| ff_n40C_1v95 | 0.2600 | 1799.2 | 594.7 | 2482.9 | 794.1 | 25.75 | 1.21 |

Arc B1 -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 45.1 | 42.3 | 31.9 | 25.3 | 16.12 | 2.75 |
| tt_025C_1v80 | 0.0040 | 60.6 | 53.9 | 51.9 | 38.4 | 16.58 | 3.03 |
| tt_025C_1v80 | 0.0323 | 178.9 | 141.6 | 222.4 | 155.2 | 17.77 | 3.70 |
| tt_025C_1v80 | 0.2600 | 1107.0 | 823.8 | 1557.5 | 1090.8 | 18.09 | 4.05 |
| ss_100C_1v60 | 0.0005 | 55.3 | 58.1 | 38.5 | 36.1 | 12.86 | 2.85 |
| ss_100C_1v60 | 0.0040 | 77.0 | 77.5 | 68.6 | 60.3 | 13.30 | 3.06 |
| ss_100C_1v60 | 0.0323 | 237.8 | 218.0 | 298.9 | 246.5 | 14.14 | 3.52 |
| ss_100C_1v60 | 0.2600 | 1502.8 | 1310.6 | 2088.2 | 1729.5 | 14.28 | 3.84 |
| ff_n40C_1v95 | 0.0005 | 38.4 | 30.9 | 31.5 | 21.7 | 18.84 | 2.39 |
| ff_n40C_1v95 | 0.0040 | 52.9 | 40.6 | 47.9 | 29.9 | 19.21 | 2.69 |
| ff_n40C_1v95 | 0.0323 | 158.0 | 100.6 | 197.2 | 107.5 | 20.64 | 3.52 |
| ff_n40C_1v95 | 0.2600 | 984.3 | 568.8 | 1388.8 | 757.8 | 21.25 | 3.89 |

Leakage (tt, mean over input states): 0.0156 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 8.76 | 8.76 | 8.76 |
| input cap fF | 4.96 | 3.95 | 5.14 |
| FO4 delay ps | 241.5 | 169.3 | 249.3 |
| energy/transition fJ | 14.55 | 10.17 | 14.52 |
| leakage nW | 0.0156 | 0.0157 | 0.0156 |
