# udon_sc_hd__nand2_2

**Function:** `Y = !(A&B)` (Liberty `(!(A&B))`)  
**Size:** 2.30 x 2.72 um = 6.2560 um2 (5 unithd sites)  
**Drive:** 2x; max load 0.2600 pF; FO4 delay 133.3 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__nand2_2

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

8 devices in cells/cdl/udon_sc_hd__nand2_2.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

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
| A | input | 4.72 fF |
| B | input | 4.61 fF |
| Y | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 44.8 | 33.3 | 23.6 | 21.4 | 12.09 | -1.03 |
| tt_025C_1v80 | 0.0040 | 60.4 | 47.0 | 41.4 | 33.4 | 12.57 | -0.55 |
| tt_025C_1v80 | 0.0323 | 178.5 | 137.1 | 207.0 | 154.2 | 13.74 | 0.29 |
| tt_025C_1v80 | 0.2600 | 1106.2 | 851.5 | 1540.8 | 1136.4 | 13.96 | 0.53 |
| ss_100C_1v60 | 0.0005 | 55.1 | 47.1 | 29.0 | 26.8 | 9.84 | -0.29 |
| ss_100C_1v60 | 0.0040 | 76.7 | 65.8 | 56.3 | 49.5 | 10.28 | 0.09 |
| ss_100C_1v60 | 0.0323 | 237.1 | 208.3 | 278.6 | 241.5 | 11.03 | 0.62 |
| ss_100C_1v60 | 0.2600 | 1501.6 | 1338.0 | 2065.6 | 1776.5 | 11.12 | 0.78 |
| ff_n40C_1v95 | 0.0005 | 38.1 | 23.1 | 23.1 | 17.6 | 13.97 | -1.75 |
| ff_n40C_1v95 | 0.0040 | 52.7 | 35.0 | 37.6 | 27.4 | 14.36 | -1.25 |
| ff_n40C_1v95 | 0.0323 | 157.7 | 98.7 | 183.8 | 108.4 | 15.81 | -0.19 |
| ff_n40C_1v95 | 0.2600 | 983.7 | 595.3 | 1374.4 | 801.1 | 16.31 | 0.11 |

Arc B -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 56.7 | 40.9 | 31.8 | 18.6 | 19.02 | -0.65 |
| tt_025C_1v80 | 0.0040 | 72.5 | 53.6 | 52.1 | 32.6 | 19.27 | -0.24 |
| tt_025C_1v80 | 0.0323 | 190.5 | 144.0 | 218.2 | 154.2 | 19.81 | 0.42 |
| tt_025C_1v80 | 0.2600 | 1118.4 | 858.8 | 1553.0 | 1136.5 | 19.93 | 0.62 |
| ss_100C_1v60 | 0.0005 | 71.2 | 59.7 | 42.7 | 26.9 | 15.34 | 0.02 |
| ss_100C_1v60 | 0.0040 | 92.9 | 78.8 | 70.5 | 50.5 | 15.52 | 0.32 |
| ss_100C_1v60 | 0.0323 | 253.6 | 221.1 | 292.9 | 241.5 | 15.88 | 0.73 |
| ss_100C_1v60 | 0.2600 | 1518.9 | 1351.3 | 2081.6 | 1776.5 | 16.08 | 0.84 |
| ff_n40C_1v95 | 0.0005 | 49.7 | 28.6 | 29.5 | 15.7 | 21.82 | -1.40 |
| ff_n40C_1v95 | 0.0040 | 63.4 | 38.9 | 46.1 | 24.9 | 22.06 | -0.93 |
| ff_n40C_1v95 | 0.0323 | 168.2 | 102.7 | 193.9 | 108.5 | 22.79 | -0.04 |
| ff_n40C_1v95 | 0.2600 | 993.9 | 599.6 | 1385.5 | 801.1 | 22.99 | 0.27 |

Leakage (tt, mean over input states): 0.0136 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 6.26 | 6.26 | 6.26 |
| input cap fF | 4.72 | 4.11 | 4.82 |
| FO4 delay ps | 133.3 | 97.6 | 136.4 |
| energy/transition fJ | 6.29 | 4.19 | 6.62 |
| leakage nW | 0.0136 | 0.0136 | 0.0136 |
