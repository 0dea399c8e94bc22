# udon_sc_hd__a21oi_1

**Function:** `Y = !((A1&A2)|B1)` (Liberty `(!((A1&A2)|B1))`)  
**Size:** 1.84 x 2.72 um = 5.0048 um2 (4 unithd sites)  
**Drive:** 1x; max load 0.1300 pF; FO4 delay 224.6 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__a21oi_1

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

6 devices in cells/cdl/udon_sc_hd__a21oi_1.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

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
| A1 | input | 2.42 fF |
| A2 | input | 2.33 fF |
| B1 | input | 2.47 fF |
| Y | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A1 -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 90.9 | 46.7 | 56.7 | 30.0 | 9.90 | 1.98 |
| tt_025C_1v80 | 0.0032 | 138.0 | 64.4 | 117.6 | 50.3 | 10.15 | 2.08 |
| tt_025C_1v80 | 0.0204 | 425.0 | 167.9 | 506.0 | 185.7 | 10.63 | 2.27 |
| tt_025C_1v80 | 0.1300 | 2224.8 | 809.2 | 2981.7 | 1049.6 | 10.94 | 2.44 |
| ss_100C_1v60 | 0.0005 | 125.2 | 67.2 | 81.0 | 46.4 | 7.98 | 1.90 |
| ss_100C_1v60 | 0.0032 | 192.8 | 96.1 | 166.5 | 81.6 | 8.20 | 1.99 |
| ss_100C_1v60 | 0.0204 | 602.0 | 262.8 | 710.4 | 299.4 | 8.53 | 2.18 |
| ss_100C_1v60 | 0.1300 | 3174.1 | 1298.7 | 4177.0 | 1690.2 | 8.68 | 2.36 |
| ff_n40C_1v95 | 0.0005 | 74.4 | 34.1 | 46.1 | 24.5 | 11.38 | 1.88 |
| ff_n40C_1v95 | 0.0032 | 112.7 | 47.0 | 96.6 | 36.4 | 11.64 | 1.99 |
| ff_n40C_1v95 | 0.0204 | 348.1 | 117.2 | 419.9 | 126.4 | 12.26 | 2.20 |
| ff_n40C_1v95 | 0.1300 | 1822.1 | 552.9 | 2481.6 | 715.7 | 12.75 | 2.34 |

Arc A2 -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 118.0 | 50.4 | 79.7 | 29.9 | 12.82 | 2.00 |
| tt_025C_1v80 | 0.0032 | 167.1 | 68.4 | 145.1 | 50.6 | 12.92 | 2.06 |
| tt_025C_1v80 | 0.0204 | 470.8 | 172.0 | 560.2 | 185.6 | 13.16 | 2.22 |
| tt_025C_1v80 | 0.1300 | 2387.8 | 813.5 | 3203.4 | 1049.6 | 13.40 | 2.39 |
| ss_100C_1v60 | 0.0005 | 161.9 | 75.7 | 110.5 | 47.1 | 10.25 | 1.91 |
| ss_100C_1v60 | 0.0032 | 231.8 | 104.4 | 201.0 | 81.6 | 10.36 | 1.99 |
| ss_100C_1v60 | 0.0204 | 660.1 | 271.2 | 774.4 | 299.4 | 10.56 | 2.15 |
| ss_100C_1v60 | 0.1300 | 3363.8 | 1307.8 | 4422.9 | 1690.1 | 10.75 | 2.32 |
| ff_n40C_1v95 | 0.0005 | 96.5 | 36.0 | 65.8 | 22.6 | 14.79 | 1.90 |
| ff_n40C_1v95 | 0.0032 | 136.7 | 49.0 | 120.4 | 35.7 | 14.91 | 1.98 |
| ff_n40C_1v95 | 0.0204 | 386.2 | 119.6 | 468.0 | 126.6 | 15.18 | 2.15 |
| ff_n40C_1v95 | 0.1300 | 1961.9 | 555.7 | 2682.1 | 715.6 | 15.52 | 2.27 |

Arc B1 -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 57.9 | 29.2 | 41.2 | 17.2 | 7.41 | -0.87 |
| tt_025C_1v80 | 0.0032 | 93.2 | 42.7 | 89.2 | 27.1 | 7.62 | -0.54 |
| tt_025C_1v80 | 0.0204 | 312.3 | 105.0 | 392.0 | 106.0 | 8.07 | -0.21 |
| tt_025C_1v80 | 0.1300 | 1689.7 | 498.7 | 2319.9 | 631.0 | 8.25 | -0.09 |
| ss_100C_1v60 | 0.0005 | 76.6 | 40.7 | 58.8 | 19.9 | 6.09 | -0.47 |
| ss_100C_1v60 | 0.0032 | 127.0 | 56.5 | 125.2 | 36.4 | 6.29 | -0.23 |
| ss_100C_1v60 | 0.0204 | 435.1 | 148.7 | 542.5 | 159.0 | 6.57 | -0.03 |
| ss_100C_1v60 | 0.1300 | 2377.1 | 732.6 | 3202.6 | 944.1 | 6.67 | 0.04 |
| ff_n40C_1v95 | 0.0005 | 48.9 | 19.9 | 35.4 | 15.3 | 8.41 | -1.22 |
| ff_n40C_1v95 | 0.0032 | 77.6 | 32.1 | 73.7 | 23.8 | 8.60 | -0.86 |
| ff_n40C_1v95 | 0.0204 | 260.0 | 79.1 | 329.9 | 77.2 | 9.15 | -0.44 |
| ff_n40C_1v95 | 0.1300 | 1406.5 | 365.5 | 1960.1 | 459.2 | 9.48 | -0.27 |

Leakage (tt, mean over input states): 0.0075 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 5.00 | 5.00 | 5.00 |
| input cap fF | 2.42 | 2.02 | 2.60 |
| FO4 delay ps | 224.6 | 162.4 | 238.5 |
| energy/transition fJ | 6.01 | 3.88 | 6.14 |
| leakage nW | 0.0075 | 0.0075 | 0.0075 |
