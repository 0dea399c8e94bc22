# udon_sc_hd__nor2_4

**Function:** `Y = !(A|B)` (Liberty `(!(A|B))`)  
**Size:** 4.14 x 2.72 um = 11.2608 um2 (9 unithd sites)  
**Drive:** 4x; max load 0.5200 pF; FO4 delay 217.9 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__nor2_4

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

16 devices in cells/cdl/udon_sc_hd__nor2_4.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8 | W 0.65 / L 0.15 | A | 4 | XMNA0 XMNA1 XMNA2 XMNA3 |
| nfet_01v8 | W 0.65 / L 0.15 | B | 4 | XMNB0 XMNB1 XMNB2 XMNB3 |
| pfet_01v8_hvt | W 1 / L 0.15 | A | 4 | XMPA0 XMPA1 XMPA2 XMPA3 |
| pfet_01v8_hvt | W 1 / L 0.15 | B | 4 | XMPB0 XMPB1 XMPB2 XMPB3 |
<!-- /devices -->

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A | input | 9.85 fF |
| B | input | 9.90 fF |
| Y | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 84.6 | 34.9 | 53.1 | 20.1 | 40.66 | 2.61 |
| tt_025C_1v80 | 0.0051 | 106.7 | 41.0 | 81.2 | 24.5 | 41.06 | 2.89 |
| tt_025C_1v80 | 0.0513 | 318.5 | 87.6 | 365.2 | 80.9 | 42.91 | 3.74 |
| tt_025C_1v80 | 0.5200 | 2403.0 | 535.2 | 3237.3 | 681.1 | 44.45 | 4.43 |
| ss_100C_1v60 | 0.0005 | 114.8 | 45.9 | 75.1 | 23.3 | 32.81 | 3.08 |
| ss_100C_1v60 | 0.0051 | 146.2 | 53.3 | 113.7 | 31.4 | 33.19 | 3.29 |
| ss_100C_1v60 | 0.0513 | 444.1 | 121.9 | 504.6 | 119.6 | 34.62 | 4.03 |
| ss_100C_1v60 | 0.5200 | 3376.1 | 777.6 | 4459.1 | 1003.1 | 35.47 | 4.67 |
| ff_n40C_1v95 | 0.0005 | 69.5 | 25.4 | 43.1 | 18.3 | 46.69 | 1.78 |
| ff_n40C_1v95 | 0.0051 | 87.6 | 31.0 | 66.5 | 22.3 | 47.08 | 2.12 |
| ff_n40C_1v95 | 0.0513 | 261.2 | 67.0 | 304.2 | 60.3 | 49.23 | 3.06 |
| ff_n40C_1v95 | 0.5200 | 1973.6 | 396.9 | 2708.9 | 503.7 | 51.54 | 3.73 |

Arc B -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 61.8 | 27.5 | 49.1 | 15.9 | 31.76 | -5.36 |
| tt_025C_1v80 | 0.0051 | 83.4 | 34.7 | 79.1 | 20.7 | 32.22 | -4.50 |
| tt_025C_1v80 | 0.0513 | 295.4 | 80.1 | 365.2 | 73.0 | 34.34 | -2.49 |
| tt_025C_1v80 | 0.5200 | 2379.1 | 513.2 | 3237.3 | 653.8 | 35.59 | -1.91 |
| ss_100C_1v60 | 0.0005 | 83.3 | 38.4 | 72.0 | 18.2 | 26.14 | -3.65 |
| ss_100C_1v60 | 0.0051 | 114.7 | 46.4 | 112.5 | 24.7 | 26.59 | -2.94 |
| ss_100C_1v60 | 0.0513 | 412.5 | 111.3 | 504.6 | 109.4 | 28.12 | -1.59 |
| ss_100C_1v60 | 0.5200 | 3343.1 | 749.9 | 4459.1 | 970.8 | 28.71 | -1.24 |
| ff_n40C_1v95 | 0.0005 | 51.7 | 18.7 | 41.2 | 14.3 | 36.02 | -6.67 |
| ff_n40C_1v95 | 0.0051 | 68.6 | 25.1 | 63.9 | 18.5 | 36.39 | -5.76 |
| ff_n40C_1v95 | 0.0513 | 242.1 | 61.3 | 304.2 | 54.5 | 38.73 | -3.35 |
| ff_n40C_1v95 | 0.5200 | 1954.0 | 378.3 | 2708.9 | 479.5 | 40.85 | -2.64 |

Leakage (tt, mean over input states): 0.0268 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 11.26 | 11.26 | 11.26 |
| input cap fF | 9.85 | 8.09 | 9.36 |
| FO4 delay ps | 217.9 | 143.1 | 201.9 |
| energy/transition fJ | 22.06 | 14.23 | 20.50 |
| leakage nW | 0.0268 | 0.0269 | 0.0268 |
