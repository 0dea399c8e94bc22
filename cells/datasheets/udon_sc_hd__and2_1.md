# udon_sc_hd__and2_1

**Function:** `X = (A&B)` (Liberty `((A&B))`)  
**Size:** 2.30 x 2.72 um = 6.2560 um2 (5 unithd sites)  
**Drive:** 1x; max load 0.1300 pF; FO4 delay 170.5 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__and2_1

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

6 devices in cells/cdl/udon_sc_hd__and2_1.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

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
| A | input | 1.52 fF |
| B | input | 1.66 fF |
| X | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> X

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 101.0 | 134.3 | 32.0 | 26.4 | 6.81 | 11.46 |
| tt_025C_1v80 | 0.0032 | 128.8 | 153.8 | 62.8 | 40.3 | 7.01 | 11.78 |
| tt_025C_1v80 | 0.0204 | 277.8 | 229.2 | 267.0 | 117.0 | 7.36 | 12.25 |
| tt_025C_1v80 | 0.1300 | 1207.3 | 620.7 | 1592.9 | 627.2 | 7.48 | 12.37 |
| ss_100C_1v60 | 0.0005 | 161.2 | 209.2 | 47.9 | 40.7 | 5.67 | 9.16 |
| ss_100C_1v60 | 0.0032 | 200.8 | 238.4 | 89.0 | 61.4 | 5.85 | 9.41 |
| ss_100C_1v60 | 0.0204 | 405.0 | 351.0 | 360.1 | 176.1 | 6.12 | 9.81 |
| ss_100C_1v60 | 0.1300 | 1667.7 | 933.5 | 2131.2 | 941.5 | 6.18 | 9.91 |
| ff_n40C_1v95 | 0.0005 | 73.4 | 98.7 | 25.3 | 19.6 | 7.54 | 13.32 |
| ff_n40C_1v95 | 0.0032 | 96.7 | 113.2 | 52.7 | 29.9 | 7.73 | 13.67 |
| ff_n40C_1v95 | 0.0204 | 227.4 | 168.6 | 235.2 | 86.0 | 8.06 | 14.20 |
| ff_n40C_1v95 | 0.1300 | 1048.5 | 453.1 | 1413.5 | 455.4 | 8.20 | 14.32 |

Arc B -> X

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 107.2 | 154.9 | 32.0 | 28.1 | 6.80 | 13.51 |
| tt_025C_1v80 | 0.0032 | 134.9 | 174.8 | 62.8 | 42.0 | 6.99 | 13.69 |
| tt_025C_1v80 | 0.0204 | 283.5 | 250.9 | 267.1 | 118.5 | 7.22 | 13.92 |
| tt_025C_1v80 | 0.1300 | 1212.5 | 643.1 | 1593.0 | 627.8 | 7.17 | 13.99 |
| ss_100C_1v60 | 0.0005 | 175.3 | 242.1 | 47.9 | 42.6 | 5.68 | 10.79 |
| ss_100C_1v60 | 0.0032 | 214.8 | 271.7 | 89.0 | 63.5 | 5.85 | 10.96 |
| ss_100C_1v60 | 0.0204 | 418.7 | 385.5 | 360.1 | 178.1 | 6.04 | 11.23 |
| ss_100C_1v60 | 0.1300 | 1681.6 | 969.5 | 2131.2 | 942.7 | 6.05 | 11.34 |
| ff_n40C_1v95 | 0.0005 | 76.0 | 113.1 | 25.4 | 21.4 | 7.51 | 15.62 |
| ff_n40C_1v95 | 0.0032 | 99.2 | 128.0 | 52.7 | 31.6 | 7.68 | 15.77 |
| ff_n40C_1v95 | 0.0204 | 229.6 | 184.0 | 235.2 | 87.3 | 7.97 | 15.96 |
| ff_n40C_1v95 | 0.1300 | 1050.5 | 468.7 | 1413.5 | 455.7 | 7.66 | 16.01 |

Leakage (tt, mean over input states): 0.0127 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 6.26 | 6.26 | 6.26 |
| input cap fF | 1.52 | 1.09 | 1.63 |
| FO4 delay ps | 170.5 | 104.4 | 172.7 |
| energy/transition fJ | 9.47 | 5.98 | 9.76 |
| leakage nW | 0.0127 | 0.0127 | 0.0127 |
