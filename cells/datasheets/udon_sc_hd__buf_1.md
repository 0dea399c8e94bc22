# udon_sc_hd__buf_1

**Function:** `X = A` (Liberty `(A)`)  
**Size:** 1.38 x 2.72 um = 3.7536 um2 (3 unithd sites)  
**Drive:** 1x; max load 0.1300 pF; FO4 delay 167.5 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__buf_1

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

4 devices in cells/cdl/udon_sc_hd__buf_1.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8 | W 0.42 / L 0.15 | A | 1 | XMN0 |
| pfet_01v8_hvt | W 0.79 / L 0.15 | A | 1 | XMP0 |
| nfet_01v8 | W 0.42 / L 0.15 | n1 | 1 | XMN1 |
| pfet_01v8_hvt | W 0.79 / L 0.15 | n1 | 1 | XMP1 |
<!-- /devices -->

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A | input | 2.08 fF |
| X | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> X

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 75.6 | 90.3 | 25.9 | 19.1 | 4.50 | 11.06 |
| tt_025C_1v80 | 0.0032 | 104.1 | 110.1 | 63.1 | 38.1 | 4.68 | 11.28 |
| tt_025C_1v80 | 0.0204 | 275.0 | 207.1 | 307.1 | 159.6 | 4.84 | 11.36 |
| tt_025C_1v80 | 0.1300 | 1359.4 | 806.8 | 1866.0 | 959.2 | 4.79 | 11.27 |
| ss_100C_1v60 | 0.0005 | 112.4 | 129.1 | 37.6 | 30.2 | 3.90 | 8.98 |
| ss_100C_1v60 | 0.0032 | 152.5 | 159.9 | 88.5 | 61.1 | 4.05 | 9.17 |
| ss_100C_1v60 | 0.0204 | 390.3 | 316.8 | 422.5 | 262.6 | 4.12 | 9.23 |
| ss_100C_1v60 | 0.1300 | 1900.3 | 1297.5 | 2558.0 | 1579.1 | 4.14 | 9.21 |
| ff_n40C_1v95 | 0.0005 | 56.2 | 70.9 | 20.7 | 14.4 | 4.87 | 12.68 |
| ff_n40C_1v95 | 0.0032 | 79.7 | 85.5 | 51.9 | 27.9 | 5.05 | 12.92 |
| ff_n40C_1v95 | 0.0204 | 221.6 | 154.5 | 257.0 | 112.8 | 5.04 | 13.02 |
| ff_n40C_1v95 | 0.1300 | 1124.9 | 574.3 | 1567.6 | 674.6 | 5.14 | 13.01 |

Leakage (tt, mean over input states): 0.0092 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 3.75 | 3.75 | 3.75 |
| input cap fF | 2.08 | 1.64 | 2.23 |
| FO4 delay ps | 167.5 | 105.6 | 168.0 |
| energy/transition fJ | 7.91 | 5.19 | 8.49 |
| leakage nW | 0.0092 | 0.0093 | 0.0092 |
