# udon_sc_hd__clkinv_4

**Function:** `Y = !A` (Liberty `(!A)`)  
**Size:** 2.76 x 2.72 um = 7.5072 um2 (6 unithd sites)  
**Drive:** 4x; max load 0.5200 pF; FO4 delay 105.1 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__clkinv_4

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

8 devices in cells/cdl/udon_sc_hd__clkinv_4.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8 | W 0.42 / L 0.15 | A | 4 | XMN0 XMN1 XMN2 XMN3 |
| pfet_01v8_hvt | W 1 / L 0.15 | A | 4 | XMP0 XMP1 XMP2 XMP3 |
<!-- /devices -->

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A | input | 7.97 fF |
| Y | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 36.9 | 26.5 | 18.4 | 14.2 | 19.95 | -7.00 |
| tt_025C_1v80 | 0.0051 | 48.8 | 37.4 | 27.8 | 21.5 | 20.41 | -6.21 |
| tt_025C_1v80 | 0.0513 | 143.6 | 105.2 | 159.6 | 104.5 | 21.90 | -4.18 |
| tt_025C_1v80 | 0.5200 | 1086.0 | 765.2 | 1518.2 | 994.2 | 21.93 | -3.61 |
| ss_100C_1v60 | 0.0005 | 45.8 | 39.7 | 19.5 | 16.6 | 16.08 | -4.94 |
| ss_100C_1v60 | 0.0051 | 59.7 | 52.3 | 34.8 | 28.0 | 16.59 | -4.19 |
| ss_100C_1v60 | 0.0513 | 188.9 | 160.6 | 214.7 | 170.1 | 17.59 | -2.76 |
| ss_100C_1v60 | 0.5200 | 1475.0 | 1232.3 | 2036.5 | 1616.6 | 17.54 | -2.42 |
| ff_n40C_1v95 | 0.0005 | 30.6 | 17.5 | 18.0 | 12.6 | 23.27 | -8.66 |
| ff_n40C_1v95 | 0.0051 | 42.7 | 26.9 | 26.8 | 19.1 | 23.55 | -7.93 |
| ff_n40C_1v95 | 0.0513 | 127.3 | 77.7 | 141.9 | 74.5 | 25.20 | -5.58 |
| ff_n40C_1v95 | 0.5200 | 967.7 | 543.4 | 1356.2 | 708.3 | 25.51 | -4.80 |

Leakage (tt, mean over input states): 0.0185 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 7.51 | 8.76 | 8.76 |
| input cap fF | 7.97 | 8.99 | 11.08 |
| FO4 delay ps | 105.1 | 82.0 | 119.4 |
| energy/transition fJ | 8.04 | 7.10 | 11.93 |
| leakage nW | 0.0185 | 0.0245 | 0.0244 |
