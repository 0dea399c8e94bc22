# udon_sc_hd__nor3_1

**Function:** `Y = !(A|B|C)` (Liberty `(!(A|B|C))`)  
**Size:** 1.84 x 2.72 um = 5.0048 um2 (4 unithd sites)  
**Drive:** 1x; max load 0.1300 pF; FO4 delay 297.9 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__nor3_1

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

6 devices in cells/cdl/udon_sc_hd__nor3_1.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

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
| A | input | 2.43 fF |
| B | input | 2.47 fF |
| C | input | 2.42 fF |
| Y | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 147.1 | 39.6 | 113.4 | 24.9 | 13.42 | 2.59 |
| tt_025C_1v80 | 0.0032 | 217.3 | 50.6 | 204.5 | 36.2 | 13.59 | 2.64 |
| tt_025C_1v80 | 0.0204 | 652.2 | 114.7 | 783.5 | 117.2 | 13.91 | 2.76 |
| tt_025C_1v80 | 0.1300 | 3389.3 | 503.9 | 4473.7 | 635.0 | 14.38 | 3.08 |
| ss_100C_1v60 | 0.0005 | 211.9 | 51.8 | 165.4 | 32.7 | 10.81 | 2.36 |
| ss_100C_1v60 | 0.0032 | 313.8 | 68.3 | 295.0 | 52.3 | 10.95 | 2.40 |
| ss_100C_1v60 | 0.0204 | 947.5 | 164.0 | 1118.2 | 175.7 | 11.33 | 2.70 |
| ss_100C_1v60 | 0.1300 | 4912.4 | 743.3 | 6365.2 | 952.6 | 11.56 | 2.92 |
| ff_n40C_1v95 | 0.0005 | 115.6 | 29.2 | 89.7 | 22.4 | 15.40 | 2.56 |
| ff_n40C_1v95 | 0.0032 | 171.3 | 39.1 | 163.6 | 29.7 | 15.57 | 2.61 |
| ff_n40C_1v95 | 0.0204 | 517.9 | 85.5 | 634.4 | 85.1 | 16.12 | 2.73 |
| ff_n40C_1v95 | 0.1300 | 2698.6 | 368.0 | 3635.5 | 461.2 | 16.57 | 2.99 |

Arc B -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 134.2 | 39.2 | 113.4 | 22.0 | 11.62 | 1.35 |
| tt_025C_1v80 | 0.0032 | 204.2 | 49.9 | 204.4 | 32.7 | 11.78 | 1.44 |
| tt_025C_1v80 | 0.0204 | 638.4 | 111.8 | 783.5 | 112.4 | 12.07 | 1.58 |
| tt_025C_1v80 | 0.1300 | 3373.0 | 499.3 | 4473.7 | 631.2 | 12.46 | 1.73 |
| ss_100C_1v60 | 0.0005 | 195.6 | 51.9 | 165.4 | 28.7 | 9.50 | 1.34 |
| ss_100C_1v60 | 0.0032 | 297.2 | 67.5 | 295.0 | 47.2 | 9.63 | 1.40 |
| ss_100C_1v60 | 0.0204 | 927.2 | 159.6 | 1118.2 | 169.3 | 9.91 | 1.56 |
| ss_100C_1v60 | 0.1300 | 4890.3 | 736.2 | 6365.2 | 947.0 | 10.05 | 1.66 |
| ff_n40C_1v95 | 0.0005 | 104.6 | 28.8 | 89.7 | 19.8 | 13.19 | 1.22 |
| ff_n40C_1v95 | 0.0032 | 160.3 | 38.4 | 163.6 | 27.1 | 13.35 | 1.34 |
| ff_n40C_1v95 | 0.0204 | 506.4 | 83.7 | 634.4 | 81.6 | 13.76 | 1.52 |
| ff_n40C_1v95 | 0.1300 | 2685.5 | 364.8 | 3635.5 | 458.4 | 14.27 | 1.65 |

Arc C -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 96.4 | 32.5 | 110.2 | 19.3 | 9.45 | -0.39 |
| tt_025C_1v80 | 0.0032 | 166.3 | 44.3 | 204.0 | 28.7 | 9.62 | -0.15 |
| tt_025C_1v80 | 0.0204 | 600.2 | 103.7 | 783.5 | 104.8 | 9.93 | 0.12 |
| tt_025C_1v80 | 0.1300 | 3333.0 | 480.0 | 4473.7 | 608.7 | 10.17 | 0.22 |
| ss_100C_1v60 | 0.0005 | 141.8 | 44.5 | 163.3 | 23.4 | 7.86 | -0.13 |
| ss_100C_1v60 | 0.0032 | 243.5 | 59.1 | 294.8 | 40.2 | 8.01 | 0.04 |
| ss_100C_1v60 | 0.0204 | 870.7 | 148.1 | 1118.2 | 159.2 | 8.24 | 0.21 |
| ss_100C_1v60 | 0.1300 | 4831.6 | 711.3 | 6365.2 | 919.6 | 8.32 | 0.27 |
| ff_n40C_1v95 | 0.0005 | 74.8 | 22.6 | 84.9 | 16.9 | 10.57 | -0.63 |
| ff_n40C_1v95 | 0.0032 | 130.0 | 33.3 | 162.7 | 24.6 | 10.73 | -0.35 |
| ff_n40C_1v95 | 0.0204 | 475.9 | 77.5 | 634.4 | 75.8 | 11.19 | 0.00 |
| ff_n40C_1v95 | 0.1300 | 2653.6 | 348.9 | 3635.5 | 439.1 | 11.51 | 0.12 |

Leakage (tt, mean over input states): 0.0078 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 5.00 | 5.00 | 5.00 |
| input cap fF | 2.43 | 2.02 | 2.59 |
| FO4 delay ps | 297.9 | 212.5 | 306.8 |
| energy/transition fJ | 7.96 | 5.45 | 8.30 |
| leakage nW | 0.0078 | 0.0079 | 0.0078 |
