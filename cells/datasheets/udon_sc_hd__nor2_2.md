# udon_sc_hd__nor2_2

**Function:** `Y = !(A|B)` (Liberty `(!(A|B))`)  
**Size:** 2.30 x 2.72 um = 6.2560 um2 (5 unithd sites)  
**Drive:** 2x; max load 0.2600 pF; FO4 delay 202.9 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__nor2_2

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

8 devices in cells/cdl/udon_sc_hd__nor2_2.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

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
| A | input | 4.56 fF |
| B | input | 4.69 fF |
| Y | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 85.2 | 32.9 | 53.8 | 20.0 | 18.82 | 1.80 |
| tt_025C_1v80 | 0.0040 | 119.0 | 41.6 | 98.5 | 26.3 | 19.04 | 1.94 |
| tt_025C_1v80 | 0.0323 | 380.8 | 93.4 | 458.0 | 90.3 | 19.74 | 2.25 |
| tt_025C_1v80 | 0.2600 | 2451.9 | 493.3 | 3343.7 | 632.0 | 19.49 | 2.51 |
| ss_100C_1v60 | 0.0005 | 114.9 | 44.1 | 74.8 | 23.2 | 15.14 | 1.93 |
| ss_100C_1v60 | 0.0040 | 162.3 | 54.6 | 135.9 | 34.5 | 15.35 | 2.03 |
| ss_100C_1v60 | 0.0323 | 528.0 | 131.9 | 626.4 | 134.9 | 15.82 | 2.25 |
| ss_100C_1v60 | 0.2600 | 3425.6 | 727.5 | 4564.4 | 944.8 | 11.37 | 2.52 |
| ff_n40C_1v95 | 0.0005 | 70.3 | 23.4 | 44.4 | 18.1 | 21.67 | 1.42 |
| ff_n40C_1v95 | 0.0040 | 98.0 | 31.2 | 81.7 | 23.6 | 21.89 | 1.61 |
| ff_n40C_1v95 | 0.0323 | 313.6 | 70.5 | 384.4 | 66.3 | 22.64 | 1.96 |
| ff_n40C_1v95 | 0.2600 | 2020.6 | 361.0 | 2814.8 | 461.3 | 23.17 | 2.19 |

Arc B -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 63.1 | 27.1 | 51.2 | 15.6 | 14.42 | -2.16 |
| tt_025C_1v80 | 0.0040 | 97.0 | 37.3 | 97.9 | 22.6 | 14.73 | -1.61 |
| tt_025C_1v80 | 0.0323 | 359.6 | 89.7 | 458.0 | 87.1 | 15.64 | -0.83 |
| tt_025C_1v80 | 0.2600 | 2430.2 | 497.7 | 3343.7 | 642.1 | 15.28 | -0.63 |
| ss_100C_1v60 | 0.0005 | 85.0 | 38.1 | 73.2 | 18.1 | 11.86 | -1.42 |
| ss_100C_1v60 | 0.0040 | 133.0 | 49.3 | 135.6 | 28.3 | 12.15 | -0.98 |
| ss_100C_1v60 | 0.0323 | 499.6 | 125.8 | 626.4 | 129.8 | 12.75 | -0.47 |
| ss_100C_1v60 | 0.2600 | 3396.1 | 730.4 | 4564.4 | 954.5 | 8.27 | -0.35 |
| ff_n40C_1v95 | 0.0005 | 52.5 | 18.4 | 43.2 | 13.9 | 16.36 | -2.72 |
| ff_n40C_1v95 | 0.0040 | 79.7 | 27.4 | 80.5 | 20.2 | 16.62 | -2.14 |
| ff_n40C_1v95 | 0.0323 | 295.9 | 68.2 | 384.3 | 64.4 | 17.68 | -1.20 |
| ff_n40C_1v95 | 0.2600 | 2002.7 | 365.9 | 2814.8 | 471.2 | 18.11 | -0.94 |

Leakage (tt, mean over input states): 0.0134 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 6.26 | 6.26 | 6.26 |
| input cap fF | 4.56 | 4.05 | 4.67 |
| FO4 delay ps | 202.9 | 143.4 | 194.4 |
| energy/transition fJ | 10.41 | 7.12 | 10.45 |
| leakage nW | 0.0134 | 0.0135 | 0.0134 |
