# udon_sc_hd__clkbuf_4

**Function:** `X = A` (Liberty `(A)`)  
**Size:** 2.76 x 2.72 um = 7.5072 um2 (6 unithd sites)  
**Drive:** 4x; max load 0.5200 pF; FO4 delay 143.2 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__clkbuf_4

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

10 devices in cells/cdl/udon_sc_hd__clkbuf_4.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8 | W 0.42 / L 0.15 | A | 1 | XMN0 |
| pfet_01v8_hvt | W 1 / L 0.15 | A | 1 | XMP0 |
| nfet_01v8 | W 0.42 / L 0.15 | n1 | 4 | XMN1 XMN2 XMN3 XMN4 |
| pfet_01v8_hvt | W 1 / L 0.15 | n1 | 4 | XMP1 XMP2 XMP3 XMP4 |
<!-- /devices -->

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A | input | 2.26 fF |
| X | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> X

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 106.8 | 135.8 | 24.0 | 25.0 | 19.17 | 24.79 |
| tt_025C_1v80 | 0.0051 | 122.6 | 150.9 | 37.4 | 34.9 | 19.58 | 25.31 |
| tt_025C_1v80 | 0.0513 | 227.0 | 234.1 | 169.2 | 117.5 | 20.93 | 27.18 |
| tt_025C_1v80 | 0.5200 | 1192.7 | 895.7 | 1561.5 | 997.6 | 21.82 | 27.80 |
| ss_100C_1v60 | 0.0005 | 165.2 | 193.0 | 36.2 | 36.3 | 15.55 | 19.62 |
| ss_100C_1v60 | 0.0051 | 188.4 | 215.0 | 54.7 | 51.8 | 15.93 | 20.13 |
| ss_100C_1v60 | 0.0513 | 333.9 | 343.7 | 229.8 | 186.3 | 17.01 | 21.73 |
| ss_100C_1v60 | 0.5200 | 1648.1 | 1416.8 | 2087.9 | 1622.4 | 17.27 | 22.21 |
| ff_n40C_1v95 | 0.0005 | 78.1 | 111.2 | 18.7 | 21.1 | 22.06 | 29.30 |
| ff_n40C_1v95 | 0.0051 | 91.0 | 123.2 | 30.3 | 28.9 | 22.39 | 29.56 |
| ff_n40C_1v95 | 0.0513 | 181.5 | 185.6 | 148.5 | 87.3 | 23.92 | 31.45 |
| ff_n40C_1v95 | 0.5200 | 1041.1 | 653.7 | 1392.2 | 710.9 | 24.92 | 32.31 |

Leakage (tt, mean over input states): 0.0231 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 7.51 | 7.51 | 7.51 |
| input cap fF | 2.26 | 1.71 | 2.31 |
| FO4 delay ps | 143.2 | 100.2 | 148.6 |
| energy/transition fJ | 22.77 | 17.05 | 23.67 |
| leakage nW | 0.0231 | 0.0232 | 0.0231 |
