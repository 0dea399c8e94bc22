# udon_sc_hd__nand2_1

**Function:** `Y = !(A&B)` (Liberty `(!(A&B))`)  
**Size:** 1.38 x 2.72 um = 3.7536 um2 (3 unithd sites)  
**Drive:** 1x; max load 0.1300 pF; FO4 delay 131.6 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__nand2_1

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

4 devices in cells/cdl/udon_sc_hd__nand2_1.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8 | W 0.65 / L 0.15 | A | 1 | XMNA0 |
| nfet_01v8 | W 0.65 / L 0.15 | B | 1 | XMNB0 |
| pfet_01v8_hvt | W 1 / L 0.15 | A | 1 | XMPA0 |
| pfet_01v8_hvt | W 1 / L 0.15 | B | 1 | XMPB0 |
<!-- /devices -->

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A | input | 2.47 fF |
| B | input | 2.38 fF |
| Y | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 48.3 | 35.8 | 27.0 | 22.9 | 7.11 | -0.60 |
| tt_025C_1v80 | 0.0032 | 70.6 | 53.0 | 55.0 | 39.9 | 7.41 | -0.31 |
| tt_025C_1v80 | 0.0204 | 207.1 | 150.9 | 247.3 | 169.5 | 7.92 | 0.04 |
| tt_025C_1v80 | 0.1300 | 1064.0 | 769.2 | 1473.8 | 1003.8 | 8.02 | 0.16 |
| ss_100C_1v60 | 0.0005 | 60.6 | 51.2 | 35.2 | 31.1 | 5.85 | -0.21 |
| ss_100C_1v60 | 0.0032 | 91.6 | 77.5 | 75.8 | 63.7 | 6.11 | 0.01 |
| ss_100C_1v60 | 0.0204 | 278.1 | 236.9 | 335.4 | 276.5 | 6.41 | 0.22 |
| ss_100C_1v60 | 0.1300 | 1453.1 | 1244.9 | 1992.0 | 1632.8 | 6.44 | 0.30 |
| ff_n40C_1v95 | 0.0005 | 41.6 | 24.4 | 25.8 | 18.8 | 8.11 | -0.98 |
| ff_n40C_1v95 | 0.0032 | 61.5 | 39.0 | 48.8 | 30.2 | 8.37 | -0.67 |
| ff_n40C_1v95 | 0.0204 | 183.4 | 105.2 | 220.0 | 114.2 | 9.04 | -0.21 |
| ff_n40C_1v95 | 0.1300 | 948.5 | 521.1 | 1316.7 | 677.0 | 9.30 | -0.06 |

Arc B -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 62.3 | 40.1 | 37.8 | 20.3 | 9.92 | -0.34 |
| tt_025C_1v80 | 0.0032 | 87.2 | 56.8 | 71.6 | 39.3 | 10.07 | -0.09 |
| tt_025C_1v80 | 0.0204 | 239.7 | 154.7 | 286.8 | 169.5 | 10.29 | 0.20 |
| tt_025C_1v80 | 0.1300 | 1202.4 | 773.2 | 1659.0 | 1003.8 | 10.33 | 0.29 |
| ss_100C_1v60 | 0.0005 | 79.1 | 59.5 | 51.2 | 30.6 | 8.05 | -0.01 |
| ss_100C_1v60 | 0.0032 | 112.9 | 85.6 | 96.1 | 63.8 | 8.16 | 0.16 |
| ss_100C_1v60 | 0.0204 | 318.9 | 244.9 | 382.5 | 276.5 | 8.30 | 0.32 |
| ss_100C_1v60 | 0.1300 | 1621.2 | 1253.6 | 2207.6 | 1632.7 | 8.33 | 0.38 |
| ff_n40C_1v95 | 0.0005 | 54.0 | 27.8 | 34.1 | 16.5 | 11.33 | -0.72 |
| ff_n40C_1v95 | 0.0032 | 75.7 | 40.9 | 62.5 | 28.2 | 11.48 | -0.41 |
| ff_n40C_1v95 | 0.0204 | 210.0 | 107.3 | 253.4 | 114.1 | 11.79 | 0.02 |
| ff_n40C_1v95 | 0.1300 | 1058.2 | 523.6 | 1470.0 | 677.0 | 11.89 | 0.12 |

Leakage (tt, mean over input states): 0.0068 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 3.75 | 3.75 | 3.75 |
| input cap fF | 2.47 | 2.06 | 2.48 |
| FO4 delay ps | 131.6 | 97.6 | 133.3 |
| energy/transition fJ | 3.61 | 2.13 | 3.73 |
| leakage nW | 0.0068 | 0.0068 | 0.0068 |
