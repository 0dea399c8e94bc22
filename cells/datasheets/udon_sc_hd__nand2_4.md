# udon_sc_hd__nand2_4

**Function:** `Y = !(A&B)` (Liberty `(!(A&B))`)  
**Size:** 4.60 x 2.72 um = 12.5120 um2 (10 unithd sites)  
**Drive:** 4x; max load 0.5200 pF; FO4 delay 145.6 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__nand2_4

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

16 devices in cells/cdl/udon_sc_hd__nand2_4.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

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
| A | input | 10.11 fF |
| B | input | 9.96 fF |
| Y | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 46.1 | 33.4 | 24.7 | 21.5 | 26.63 | -1.94 |
| tt_025C_1v80 | 0.0051 | 56.6 | 42.8 | 36.9 | 28.5 | 27.32 | -1.23 |
| tt_025C_1v80 | 0.0513 | 158.1 | 115.4 | 179.5 | 124.9 | 30.02 | 0.62 |
| tt_025C_1v80 | 0.5200 | 1149.9 | 841.4 | 1625.9 | 1123.1 | 30.80 | 1.21 |
| ss_100C_1v60 | 0.0005 | 56.7 | 47.4 | 30.8 | 26.7 | 21.69 | -0.43 |
| ss_100C_1v60 | 0.0051 | 71.6 | 59.4 | 49.8 | 40.6 | 22.37 | 0.16 |
| ss_100C_1v60 | 0.0513 | 208.5 | 175.0 | 239.3 | 197.5 | 24.22 | 1.42 |
| ss_100C_1v60 | 0.5200 | 1550.0 | 1327.5 | 2154.4 | 1763.3 | 24.57 | 1.78 |
| ff_n40C_1v95 | 0.0005 | 39.3 | 22.9 | 24.0 | 17.7 | 30.69 | -3.44 |
| ff_n40C_1v95 | 0.0051 | 49.4 | 31.1 | 33.7 | 24.3 | 31.24 | -2.71 |
| ff_n40C_1v95 | 0.0513 | 139.4 | 83.3 | 159.1 | 87.1 | 34.35 | -0.49 |
| ff_n40C_1v95 | 0.5200 | 1022.9 | 585.9 | 1451.8 | 788.0 | 35.88 | 0.27 |

Arc B -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 57.2 | 40.9 | 32.6 | 19.1 | 40.33 | -1.21 |
| tt_025C_1v80 | 0.0051 | 68.0 | 49.6 | 46.4 | 28.1 | 40.73 | -0.55 |
| tt_025C_1v80 | 0.0513 | 168.9 | 124.3 | 187.4 | 126.2 | 42.18 | 1.07 |
| tt_025C_1v80 | 0.5200 | 1152.0 | 851.0 | 1603.1 | 1123.2 | 42.67 | 1.56 |
| ss_100C_1v60 | 0.0005 | 71.7 | 59.8 | 44.1 | 28.2 | 32.58 | 0.20 |
| ss_100C_1v60 | 0.0051 | 86.7 | 73.0 | 63.3 | 43.9 | 32.90 | 0.69 |
| ss_100C_1v60 | 0.0513 | 223.8 | 191.0 | 250.9 | 198.7 | 33.84 | 1.71 |
| ss_100C_1v60 | 0.5200 | 1559.0 | 1344.1 | 2138.1 | 1763.3 | 34.40 | 2.01 |
| ff_n40C_1v95 | 0.0005 | 50.2 | 28.6 | 30.1 | 16.1 | 46.26 | -2.76 |
| ff_n40C_1v95 | 0.0051 | 59.4 | 35.8 | 41.3 | 21.9 | 46.62 | -2.03 |
| ff_n40C_1v95 | 0.0513 | 148.5 | 88.6 | 165.9 | 88.1 | 48.44 | 0.05 |
| ff_n40C_1v95 | 0.5200 | 1021.3 | 591.9 | 1427.9 | 788.1 | 49.24 | 0.78 |

Leakage (tt, mean over input states): 0.0272 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 12.51 | 11.26 | 11.26 |
| input cap fF | 10.11 | 8.22 | 9.40 |
| FO4 delay ps | 145.6 | 97.4 | 138.5 |
| energy/transition fJ | 13.99 | 8.33 | 12.81 |
| leakage nW | 0.0272 | 0.0273 | 0.0272 |
