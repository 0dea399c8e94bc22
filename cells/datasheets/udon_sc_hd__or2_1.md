# udon_sc_hd__or2_1

**Function:** `X = (A|B)` (Liberty `((A|B))`)  
**Size:** 2.30 x 2.72 um = 6.2560 um2 (5 unithd sites)  
**Drive:** 1x; max load 0.1300 pF; FO4 delay 229.8 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__or2_1

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

6 devices in cells/cdl/udon_sc_hd__or2_1.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8 | W 0.42 / L 0.15 | A | 1 | XMNA |
| nfet_01v8 | W 0.42 / L 0.15 | B | 1 | XMNB |
| pfet_01v8_hvt | W 0.42 / L 0.15 | A | 1 | XMPA |
| pfet_01v8_hvt | W 0.42 / L 0.15 | B | 1 | XMPB |
| nfet_01v8 | W 0.65 / L 0.15 | y | 1 | XMNX |
| pfet_01v8_hvt | W 1 / L 0.15 | y | 1 | XMPX |
<!-- /devices -->

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A | input | 1.69 fF |
| B | input | 1.53 fF |
| X | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> X

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 85.2 | 239.7 | 27.4 | 43.0 | 7.31 | 12.97 |
| tt_025C_1v80 | 0.0032 | 110.4 | 267.2 | 58.7 | 60.3 | 7.50 | 13.08 |
| tt_025C_1v80 | 0.0204 | 257.9 | 363.4 | 265.7 | 141.6 | 7.75 | 13.32 |
| tt_025C_1v80 | 0.1300 | 1187.2 | 770.7 | 1591.7 | 636.0 | 7.79 | 13.37 |
| ss_100C_1v60 | 0.0005 | 127.0 | 405.2 | 39.6 | 68.6 | 6.07 | 10.38 |
| ss_100C_1v60 | 0.0032 | 162.1 | 447.6 | 81.3 | 94.3 | 6.25 | 10.49 |
| ss_100C_1v60 | 0.0204 | 362.9 | 594.6 | 357.3 | 215.4 | 6.46 | 10.77 |
| ss_100C_1v60 | 0.1300 | 1625.6 | 1202.9 | 2129.0 | 955.7 | 6.58 | 10.85 |
| ff_n40C_1v95 | 0.0005 | 64.6 | 164.7 | 22.3 | 30.9 | 8.10 | 15.09 |
| ff_n40C_1v95 | 0.0032 | 86.3 | 184.4 | 50.2 | 44.1 | 8.26 | 15.16 |
| ff_n40C_1v95 | 0.0204 | 215.8 | 254.2 | 234.5 | 104.0 | 8.40 | 15.35 |
| ff_n40C_1v95 | 0.1300 | 1036.1 | 550.3 | 1412.8 | 462.4 | 8.45 | 15.31 |

Arc B -> X

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 80.3 | 216.6 | 26.8 | 43.0 | 6.70 | 11.82 |
| tt_025C_1v80 | 0.0032 | 105.8 | 243.9 | 58.3 | 60.3 | 7.02 | 11.93 |
| tt_025C_1v80 | 0.0204 | 254.3 | 339.7 | 265.4 | 141.5 | 7.54 | 12.25 |
| tt_025C_1v80 | 0.1300 | 1183.7 | 746.3 | 1591.6 | 636.0 | 7.65 | 12.39 |
| ss_100C_1v60 | 0.0005 | 119.1 | 367.6 | 38.9 | 68.6 | 5.55 | 9.52 |
| ss_100C_1v60 | 0.0032 | 154.4 | 409.7 | 80.5 | 94.3 | 5.81 | 9.62 |
| ss_100C_1v60 | 0.0204 | 355.7 | 555.5 | 356.8 | 215.2 | 6.15 | 9.93 |
| ss_100C_1v60 | 0.1300 | 1618.4 | 1162.4 | 2128.6 | 955.7 | 6.26 | 10.07 |
| ff_n40C_1v95 | 0.0005 | 60.9 | 149.0 | 21.9 | 30.9 | 7.48 | 13.69 |
| ff_n40C_1v95 | 0.0032 | 83.0 | 168.6 | 50.0 | 44.0 | 7.83 | 13.75 |
| ff_n40C_1v95 | 0.0204 | 214.4 | 238.3 | 234.4 | 103.9 | 8.37 | 14.05 |
| ff_n40C_1v95 | 0.1300 | 1036.5 | 534.0 | 1412.7 | 462.5 | 8.80 | 14.18 |

Leakage (tt, mean over input states): 0.0114 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 6.26 | 6.26 | 6.26 |
| input cap fF | 1.69 | 1.08 | 1.62 |
| FO4 delay ps | 229.8 | 138.4 | 217.4 |
| energy/transition fJ | 10.31 | 6.63 | 10.30 |
| leakage nW | 0.0114 | 0.0114 | 0.0114 |
