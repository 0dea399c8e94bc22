# udon_sc_hd__buf_2

**Function:** `X = A` (Liberty `(A)`)  
**Size:** 1.84 x 2.72 um = 5.0048 um2 (4 unithd sites)  
**Drive:** 2x; max load 0.2600 pF; FO4 delay 130.0 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__buf_2

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

6 devices in cells/cdl/udon_sc_hd__buf_2.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8 | W 0.58 / L 0.15 | A | 1 | XMN0 |
| pfet_01v8_hvt | W 0.9 / L 0.15 | A | 1 | XMP0 |
| nfet_01v8 | W 0.58 / L 0.15 | n1 | 2 | XMN1 XMN2 |
| pfet_01v8_hvt | W 0.9 / L 0.15 | n1 | 2 | XMP1 XMP2 |
<!-- /devices -->

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A | input | 2.38 fF |
| X | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> X

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 75.9 | 103.9 | 19.8 | 18.5 | 9.71 | 17.14 |
| tt_025C_1v80 | 0.0040 | 94.8 | 118.6 | 41.3 | 29.0 | 10.10 | 17.60 |
| tt_025C_1v80 | 0.0323 | 222.6 | 186.8 | 221.2 | 102.4 | 10.76 | 18.23 |
| tt_025C_1v80 | 0.2600 | 1229.2 | 646.9 | 1679.9 | 721.0 | 10.83 | 18.31 |
| ss_100C_1v60 | 0.0005 | 107.8 | 144.0 | 28.5 | 26.0 | 8.07 | 13.70 |
| ss_100C_1v60 | 0.0040 | 134.3 | 164.9 | 57.4 | 41.6 | 8.43 | 14.12 |
| ss_100C_1v60 | 0.0323 | 309.6 | 264.7 | 299.2 | 152.2 | 8.89 | 14.67 |
| ss_100C_1v60 | 0.2600 | 1689.3 | 952.9 | 2262.0 | 1085.6 | 9.04 | 14.69 |
| ff_n40C_1v95 | 0.0005 | 57.4 | 83.9 | 16.1 | 15.4 | 10.88 | 19.94 |
| ff_n40C_1v95 | 0.0040 | 73.2 | 95.3 | 34.9 | 23.3 | 11.22 | 20.35 |
| ff_n40C_1v95 | 0.0323 | 184.5 | 146.3 | 193.6 | 75.9 | 11.88 | 21.07 |
| ff_n40C_1v95 | 0.2600 | 1066.1 | 475.9 | 1478.9 | 519.7 | 11.90 | 21.15 |

Leakage (tt, mean over input states): 0.0140 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 5.00 | 5.00 | 5.00 |
| input cap fF | 2.38 | 1.33 | 1.92 |
| FO4 delay ps | 130.0 | 92.8 | 137.4 |
| energy/transition fJ | 14.10 | 10.70 | 14.43 |
| leakage nW | 0.0140 | 0.0140 | 0.0139 |
