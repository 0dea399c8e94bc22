# udon_sc_hd__nor3_1

**Function:** `Y = !(A|B|C)` (Liberty `(!(A|B|C))`)  
**Size:** 1.84 x 2.72 um = 5.0048 um2 (4 unithd sites)  
**Drive:** 1x; max load 0.1300 pF; FO4 delay 298.3 ps at tt  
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
| tt_025C_1v80 | 0.0032 | 217.7 | 50.6 | 204.5 | 36.2 | 13.61 | 2.67 |
| tt_025C_1v80 | 0.0204 | 653.3 | 114.7 | 783.5 | 117.2 | 14.04 | 2.83 |
| tt_025C_1v80 | 0.1300 | 3388.5 | 503.9 | 4473.7 | 635.0 | 14.32 | 3.02 |
| ss_100C_1v60 | 0.0005 | 213.5 | 51.8 | 165.4 | 32.7 | 10.85 | 2.42 |
| ss_100C_1v60 | 0.0032 | 316.6 | 68.3 | 295.0 | 52.3 | 11.02 | 2.51 |
| ss_100C_1v60 | 0.0204 | 946.9 | 164.0 | 1118.2 | 175.7 | 11.31 | 2.68 |
| ss_100C_1v60 | 0.1300 | 4911.5 | 743.3 | 6365.2 | 952.6 | 11.53 | 2.87 |
| ff_n40C_1v95 | 0.0005 | 115.6 | 29.2 | 89.7 | 22.4 | 15.40 | 2.56 |
| ff_n40C_1v95 | 0.0032 | 171.3 | 39.1 | 163.6 | 29.7 | 15.58 | 2.61 |
| ff_n40C_1v95 | 0.0204 | 518.3 | 85.5 | 634.4 | 85.1 | 16.18 | 2.77 |
| ff_n40C_1v95 | 0.1300 | 2697.9 | 368.0 | 3635.5 | 461.2 | 16.53 | 2.93 |

Arc B -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 134.2 | 39.2 | 113.4 | 22.0 | 11.62 | 1.35 |
| tt_025C_1v80 | 0.0032 | 204.4 | 49.9 | 204.4 | 32.7 | 11.79 | 1.45 |
| tt_025C_1v80 | 0.0204 | 638.9 | 111.8 | 783.5 | 112.4 | 12.16 | 1.61 |
| tt_025C_1v80 | 0.1300 | 3372.6 | 499.3 | 4473.7 | 631.2 | 12.40 | 1.71 |
| ss_100C_1v60 | 0.0005 | 196.3 | 51.9 | 165.4 | 28.7 | 9.51 | 1.36 |
| ss_100C_1v60 | 0.0032 | 298.4 | 67.5 | 295.0 | 47.2 | 9.65 | 1.44 |
| ss_100C_1v60 | 0.0204 | 926.9 | 159.6 | 1118.2 | 169.3 | 9.90 | 1.55 |
| ss_100C_1v60 | 0.1300 | 4889.8 | 736.2 | 6365.2 | 947.0 | 10.04 | 1.64 |
| ff_n40C_1v95 | 0.0005 | 104.6 | 28.8 | 89.7 | 19.8 | 13.19 | 1.22 |
| ff_n40C_1v95 | 0.0032 | 160.3 | 38.4 | 163.6 | 27.1 | 13.35 | 1.34 |
| ff_n40C_1v95 | 0.0204 | 506.6 | 83.7 | 634.4 | 81.6 | 13.79 | 1.54 |
| ff_n40C_1v95 | 0.1300 | 2685.2 | 364.8 | 3635.5 | 458.4 | 14.25 | 1.63 |

Arc C -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 96.4 | 32.5 | 110.2 | 19.3 | 9.45 | -0.39 |
| tt_025C_1v80 | 0.0032 | 166.3 | 44.3 | 204.0 | 28.7 | 9.62 | -0.15 |
| tt_025C_1v80 | 0.0204 | 600.2 | 103.7 | 783.5 | 104.8 | 10.00 | 0.12 |
| tt_025C_1v80 | 0.1300 | 3332.9 | 480.0 | 4473.7 | 608.7 | 10.17 | 0.22 |
| ss_100C_1v60 | 0.0005 | 141.8 | 44.5 | 163.3 | 23.4 | 7.86 | -0.13 |
| ss_100C_1v60 | 0.0032 | 243.5 | 59.1 | 294.8 | 40.2 | 8.01 | 0.04 |
| ss_100C_1v60 | 0.0204 | 870.7 | 148.1 | 1118.2 | 159.2 | 8.24 | 0.21 |
| ss_100C_1v60 | 0.1300 | 4831.8 | 711.3 | 6365.2 | 919.6 | 8.32 | 0.27 |
| ff_n40C_1v95 | 0.0005 | 74.8 | 22.6 | 84.9 | 16.9 | 10.57 | -0.63 |
| ff_n40C_1v95 | 0.0032 | 130.0 | 33.3 | 162.7 | 24.6 | 10.73 | -0.35 |
| ff_n40C_1v95 | 0.0204 | 475.9 | 77.5 | 634.4 | 75.8 | 11.21 | 0.00 |
| ff_n40C_1v95 | 0.1300 | 2653.6 | 348.9 | 3635.5 | 439.1 | 11.51 | 0.12 |

Leakage (tt, mean over input states): 0.0078 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 5.00 | 5.00 | 5.00 |
| input cap fF | 2.43 | 2.02 | 2.59 |
| FO4 delay ps | 298.3 | 212.7 | 307.2 |
| energy/transition fJ | 8.01 | 5.47 | 8.34 |
| leakage nW | 0.0078 | 0.0079 | 0.0078 |
