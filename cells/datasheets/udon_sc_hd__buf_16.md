# udon_sc_hd__buf_16

**Function:** `X = A` (Liberty `(A)`)  
**Size:** 10.12 x 2.72 um = 27.5264 um2 (22 unithd sites)  
**Drive:** 16x; max load 2.0800 pF; FO4 delay 134.0 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__buf_16

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

44 devices in cells/cdl/udon_sc_hd__buf_16.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8 | W 0.65 / L 0.15 | A | 6 | XMN0 ... XMN5 |
| pfet_01v8_hvt | W 1 / L 0.15 | A | 6 | XMP0 ... XMP5 |
| nfet_01v8 | W 0.65 / L 0.15 | n1 | 16 | XMN6 ... XMN21 |
| pfet_01v8_hvt | W 1 / L 0.15 | n1 | 16 | XMP6 ... XMP21 |
<!-- /devices -->

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A | input | 13.91 fF |
| X | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> X

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 86.7 | 117.1 | 23.3 | 23.7 | 78.77 | 126.29 |
| tt_025C_1v80 | 0.0080 | 93.7 | 122.4 | 29.3 | 26.8 | 79.75 | 126.86 |
| tt_025C_1v80 | 0.1293 | 167.5 | 167.9 | 117.1 | 63.6 | 89.06 | 135.39 |
| tt_025C_1v80 | 2.0800 | 1171.6 | 609.9 | 1557.8 | 641.7 | 97.16 | 139.49 |
| ss_100C_1v60 | 0.0005 | 116.4 | 157.2 | 31.6 | 32.0 | 64.43 | 98.88 |
| ss_100C_1v60 | 0.0080 | 125.8 | 164.5 | 39.5 | 36.3 | 65.59 | 99.88 |
| ss_100C_1v60 | 0.1293 | 225.5 | 228.5 | 158.1 | 91.0 | 73.48 | 107.66 |
| ss_100C_1v60 | 2.0800 | 1591.9 | 883.0 | 2085.3 | 959.6 | 77.79 | 110.82 |
| ff_n40C_1v95 | 0.0005 | 69.5 | 98.3 | 19.6 | 20.4 | 91.28 | 153.74 |
| ff_n40C_1v95 | 0.0080 | 75.4 | 102.2 | 24.8 | 22.7 | 91.55 | 152.39 |
| ff_n40C_1v95 | 0.1293 | 140.1 | 137.9 | 102.2 | 50.1 | 100.25 | 158.14 |
| ff_n40C_1v95 | 2.0800 | 1033.7 | 462.2 | 1386.9 | 468.2 | 112.53 | 163.39 |

Leakage (tt, mean over input states): 0.1033 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 27.53 | 27.53 | 27.53 |
| input cap fF | 13.91 | 12.34 | 14.39 |
| FO4 delay ps | 134.0 | 88.8 | 133.3 |
| energy/transition fJ | 107.60 | 87.51 | 113.33 |
| leakage nW | 0.1033 | 0.1037 | 0.1033 |
