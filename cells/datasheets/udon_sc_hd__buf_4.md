# udon_sc_hd__buf_4

**Function:** `X = A` (Liberty `(A)`)  
**Size:** 2.76 x 2.72 um = 7.5072 um2 (6 unithd sites)  
**Drive:** 4x; max load 0.5200 pF; FO4 delay 138.4 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__buf_4

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

10 devices in cells/cdl/udon_sc_hd__buf_4.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8 | W 0.65 / L 0.15 | A | 1 | XMN0 |
| pfet_01v8_hvt | W 1 / L 0.15 | A | 1 | XMP0 |
| nfet_01v8 | W 0.65 / L 0.15 | n1 | 4 | XMN1 XMN2 XMN3 XMN4 |
| pfet_01v8_hvt | W 1 / L 0.15 | n1 | 4 | XMP1 XMP2 XMP3 XMP4 |
<!-- /devices -->

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A | input | 2.56 fF |
| X | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> X

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 93.2 | 140.9 | 22.4 | 26.6 | 21.36 | 29.64 |
| tt_025C_1v80 | 0.0051 | 107.2 | 153.6 | 35.6 | 34.1 | 21.87 | 30.04 |
| tt_025C_1v80 | 0.0513 | 209.0 | 218.4 | 169.0 | 89.4 | 23.57 | 31.94 |
| tt_025C_1v80 | 0.5200 | 1174.9 | 652.5 | 1562.2 | 652.3 | 24.78 | 32.64 |
| ss_100C_1v60 | 0.0005 | 133.5 | 196.5 | 32.4 | 36.4 | 17.40 | 23.38 |
| ss_100C_1v60 | 0.0051 | 153.2 | 214.1 | 50.1 | 46.9 | 17.87 | 23.82 |
| ss_100C_1v60 | 0.0513 | 292.9 | 306.4 | 228.0 | 128.7 | 19.28 | 25.46 |
| ss_100C_1v60 | 0.5200 | 1606.8 | 945.9 | 2088.2 | 967.9 | 19.79 | 26.03 |
| ff_n40C_1v95 | 0.0005 | 70.6 | 116.1 | 17.8 | 22.9 | 24.41 | 35.42 |
| ff_n40C_1v95 | 0.0051 | 82.2 | 126.2 | 29.3 | 29.1 | 24.83 | 35.34 |
| ff_n40C_1v95 | 0.0513 | 171.4 | 177.1 | 148.9 | 70.0 | 26.68 | 37.10 |
| ff_n40C_1v95 | 0.5200 | 1030.8 | 496.7 | 1393.1 | 479.7 | 27.71 | 38.00 |

Leakage (tt, mean over input states): 0.0235 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 7.51 | 7.51 | 7.51 |
| input cap fF | 2.56 | 2.06 | 2.58 |
| FO4 delay ps | 138.4 | 99.1 | 139.9 |
| energy/transition fJ | 26.39 | 20.52 | 26.50 |
| leakage nW | 0.0235 | 0.0236 | 0.0235 |
