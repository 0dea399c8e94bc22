# udon_sc_hd__nand3_1

**Function:** `Y = !(A&B&C)` (Liberty `(!(A&B&C))`)  
**Size:** 1.84 x 2.72 um = 5.0048 um2 (4 unithd sites)  
**Drive:** 1x; max load 0.1300 pF; FO4 delay 168.5 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__nand3_1

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

6 devices in cells/cdl/udon_sc_hd__nand3_1.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8 | W 0.65 / L 0.15 | A | 1 | XMNA |
| nfet_01v8 | W 0.65 / L 0.15 | B | 1 | XMNB |
| nfet_01v8 | W 0.65 / L 0.15 | C | 1 | XMNC |
| pfet_01v8_hvt | W 1 / L 0.15 | A | 1 | XMPA |
| pfet_01v8_hvt | W 1 / L 0.15 | B | 1 | XMPB |
| pfet_01v8_hvt | W 1 / L 0.15 | C | 1 | XMPC |
<!-- /devices -->

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A | input | 2.46 fF |
| B | input | 2.46 fF |
| C | input | 2.38 fF |
| Y | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 56.3 | 48.0 | 36.4 | 36.7 | 7.90 | 1.26 |
| tt_025C_1v80 | 0.0032 | 80.7 | 70.9 | 68.4 | 65.3 | 8.21 | 1.48 |
| tt_025C_1v80 | 0.0204 | 228.3 | 212.2 | 276.5 | 255.6 | 8.68 | 1.79 |
| tt_025C_1v80 | 0.1300 | 1155.0 | 1104.4 | 1604.1 | 1464.4 | 8.77 | 1.88 |
| ss_100C_1v60 | 0.0005 | 72.0 | 72.3 | 50.2 | 60.8 | 6.47 | 1.38 |
| ss_100C_1v60 | 0.0032 | 105.1 | 110.9 | 93.6 | 111.2 | 6.71 | 1.53 |
| ss_100C_1v60 | 0.0204 | 304.5 | 347.4 | 371.2 | 425.9 | 6.96 | 1.72 |
| ss_100C_1v60 | 0.1300 | 1562.6 | 1844.1 | 2142.8 | 2430.8 | 7.00 | 1.78 |
| ff_n40C_1v95 | 0.0005 | 48.5 | 34.2 | 32.8 | 27.6 | 8.99 | 1.00 |
| ff_n40C_1v95 | 0.0032 | 69.7 | 50.1 | 59.2 | 44.3 | 9.31 | 1.27 |
| ff_n40C_1v95 | 0.0204 | 200.8 | 142.6 | 244.3 | 168.6 | 9.99 | 1.68 |
| ff_n40C_1v95 | 0.1300 | 1021.7 | 727.6 | 1425.5 | 969.0 | 10.22 | 1.80 |

Arc B -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 68.1 | 57.7 | 45.3 | 36.8 | 10.92 | 1.37 |
| tt_025C_1v80 | 0.0032 | 92.3 | 81.0 | 77.9 | 66.1 | 11.11 | 1.57 |
| tt_025C_1v80 | 0.0204 | 239.4 | 222.2 | 285.6 | 255.7 | 11.40 | 1.83 |
| tt_025C_1v80 | 0.1300 | 1165.1 | 1114.6 | 1610.7 | 1464.4 | 11.47 | 1.92 |
| ss_100C_1v60 | 0.0005 | 87.9 | 91.2 | 62.4 | 61.9 | 8.86 | 1.47 |
| ss_100C_1v60 | 0.0032 | 120.7 | 129.6 | 105.7 | 111.4 | 8.99 | 1.60 |
| ss_100C_1v60 | 0.0204 | 320.0 | 365.9 | 383.1 | 425.9 | 9.15 | 1.75 |
| ss_100C_1v60 | 0.1300 | 1577.5 | 1863.1 | 2152.8 | 2430.8 | 9.22 | 1.81 |
| ff_n40C_1v95 | 0.0005 | 58.6 | 39.9 | 39.6 | 26.2 | 12.44 | 1.10 |
| ff_n40C_1v95 | 0.0032 | 79.9 | 56.0 | 67.8 | 44.0 | 12.66 | 1.36 |
| ff_n40C_1v95 | 0.0204 | 210.2 | 148.8 | 252.6 | 168.6 | 13.11 | 1.75 |
| ff_n40C_1v95 | 0.1300 | 1029.8 | 734.0 | 1431.2 | 969.0 | 13.26 | 1.84 |

Arc C -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 78.3 | 61.3 | 56.9 | 36.5 | 13.56 | 1.36 |
| tt_025C_1v80 | 0.0032 | 103.9 | 84.5 | 90.7 | 66.0 | 13.66 | 1.56 |
| tt_025C_1v80 | 0.0204 | 257.8 | 225.9 | 306.6 | 255.6 | 13.82 | 1.79 |
| tt_025C_1v80 | 0.1300 | 1223.2 | 1118.2 | 1685.5 | 1464.4 | 13.90 | 1.88 |
| ss_100C_1v60 | 0.0005 | 100.2 | 98.5 | 76.8 | 62.0 | 10.85 | 1.45 |
| ss_100C_1v60 | 0.0032 | 135.0 | 136.8 | 121.5 | 111.4 | 10.92 | 1.57 |
| ss_100C_1v60 | 0.0204 | 343.2 | 373.3 | 408.4 | 425.9 | 11.07 | 1.71 |
| ss_100C_1v60 | 0.1300 | 1648.7 | 1870.4 | 2240.0 | 2430.7 | 11.21 | 1.77 |
| ff_n40C_1v95 | 0.0005 | 68.1 | 41.2 | 49.1 | 25.0 | 15.56 | 1.10 |
| ff_n40C_1v95 | 0.0032 | 90.4 | 56.9 | 79.1 | 43.6 | 15.69 | 1.35 |
| ff_n40C_1v95 | 0.0204 | 225.8 | 149.8 | 270.8 | 168.5 | 15.93 | 1.71 |
| ff_n40C_1v95 | 0.1300 | 1076.5 | 735.0 | 1494.2 | 969.0 | 16.01 | 1.81 |

Leakage (tt, mean over input states): 0.0077 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 5.00 | 5.00 | 5.00 |
| input cap fF | 2.46 | 2.06 | 2.50 |
| FO4 delay ps | 168.5 | 116.3 | 169.7 |
| energy/transition fJ | 4.81 | 2.57 | 5.24 |
| leakage nW | 0.0077 | 0.0077 | 0.0077 |
