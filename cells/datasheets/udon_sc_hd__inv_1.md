# udon_sc_hd__inv_1

**Function:** `Y = !A` (Liberty `(!A)`)  
**Size:** 1.38 x 2.72 um = 3.7536 um2 (3 unithd sites)  
**Drive:** 1x; max load 0.1300 pF; FO4 delay 107.3 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__inv_1

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

2 devices in cells/cdl/udon_sc_hd__inv_1.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8 | W 0.65 / L 0.15 | A | 1 | XMN0 |
| pfet_01v8_hvt | W 1 / L 0.15 | A | 1 | XMP0 |
<!-- /devices -->

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A | input | 2.43 fF |
| Y | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 45.7 | 26.3 | 24.9 | 16.2 | 6.49 | -1.04 |
| tt_025C_1v80 | 0.0032 | 67.6 | 40.1 | 52.1 | 25.6 | 6.69 | -0.75 |
| tt_025C_1v80 | 0.0204 | 203.7 | 99.5 | 244.6 | 99.6 | 7.07 | -0.40 |
| tt_025C_1v80 | 0.1300 | 1061.5 | 473.8 | 1473.4 | 597.3 | 7.17 | -0.29 |
| ss_100C_1v60 | 0.0005 | 56.6 | 37.6 | 31.4 | 18.7 | 5.33 | -0.59 |
| ss_100C_1v60 | 0.0032 | 87.1 | 53.3 | 71.8 | 33.7 | 5.52 | -0.37 |
| ss_100C_1v60 | 0.0204 | 273.4 | 141.9 | 331.8 | 151.0 | 5.77 | -0.15 |
| ss_100C_1v60 | 0.1300 | 1449.4 | 703.0 | 1990.6 | 904.9 | 5.81 | -0.07 |
| ff_n40C_1v95 | 0.0005 | 39.0 | 17.2 | 24.1 | 14.4 | 7.40 | -1.45 |
| ff_n40C_1v95 | 0.0032 | 59.1 | 29.5 | 46.5 | 22.7 | 7.55 | -1.14 |
| ff_n40C_1v95 | 0.0204 | 180.4 | 74.5 | 217.7 | 71.8 | 8.00 | -0.70 |
| ff_n40C_1v95 | 0.1300 | 946.3 | 343.7 | 1316.5 | 429.4 | 8.24 | -0.55 |

Leakage (tt, mean over input states): 0.0047 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 3.75 | 3.75 | 3.75 |
| input cap fF | 2.43 | 2.06 | 2.42 |
| FO4 delay ps | 107.3 | 79.4 | 107.2 |
| energy/transition fJ | 3.08 | 1.65 | 3.08 |
| leakage nW | 0.0047 | 0.0047 | 0.0047 |
