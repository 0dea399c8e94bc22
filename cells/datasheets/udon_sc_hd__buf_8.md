# udon_sc_hd__buf_8

**Function:** `X = A` (Liberty `(A)`)  
**Size:** 5.52 x 2.72 um = 15.0144 um2 (12 unithd sites)  
**Drive:** 8x; max load 1.0400 pF; FO4 delay 134.2 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__buf_8

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

20 devices in cells/cdl/udon_sc_hd__buf_8.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8 | W 0.65 / L 0.15 | A | 2 | XMN0 XMN1 |
| pfet_01v8_hvt | W 1 / L 0.15 | A | 2 | XMP0 XMP1 |
| nfet_01v8 | W 0.65 / L 0.15 | n1 | 8 | XMN2 ... XMN9 |
| pfet_01v8_hvt | W 1 / L 0.15 | n1 | 8 | XMP2 ... XMP9 |
<!-- /devices -->

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A | input | 4.79 fF |
| X | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> X

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 90.7 | 136.3 | 22.8 | 27.8 | 41.85 | 57.98 |
| tt_025C_1v80 | 0.0064 | 100.5 | 144.8 | 31.3 | 32.6 | 42.61 | 58.41 |
| tt_025C_1v80 | 0.0815 | 185.7 | 200.4 | 138.2 | 76.8 | 46.86 | 62.57 |
| tt_025C_1v80 | 1.0400 | 1163.2 | 634.9 | 1542.8 | 633.0 | 50.02 | 64.67 |
| ss_100C_1v60 | 0.0005 | 128.9 | 189.0 | 33.1 | 38.1 | 34.14 | 45.48 |
| ss_100C_1v60 | 0.0064 | 142.5 | 200.8 | 44.7 | 44.7 | 34.83 | 46.07 |
| ss_100C_1v60 | 0.0815 | 259.6 | 279.8 | 187.3 | 110.8 | 38.24 | 49.69 |
| ss_100C_1v60 | 1.0400 | 1591.4 | 922.9 | 2067.6 | 947.1 | 40.06 | 51.32 |
| ff_n40C_1v95 | 0.0005 | 69.5 | 113.3 | 17.8 | 24.1 | 47.90 | 70.22 |
| ff_n40C_1v95 | 0.0064 | 77.5 | 119.8 | 25.4 | 27.8 | 48.49 | 69.58 |
| ff_n40C_1v95 | 0.0815 | 151.8 | 163.4 | 120.8 | 60.4 | 53.13 | 72.99 |
| ff_n40C_1v95 | 1.0400 | 1021.7 | 481.8 | 1375.3 | 461.6 | 57.48 | 75.60 |

Leakage (tt, mean over input states): 0.0470 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 15.01 | 15.01 | 15.01 |
| input cap fF | 4.79 | 6.17 | 7.34 |
| FO4 delay ps | 134.2 | 89.3 | 131.7 |
| energy/transition fJ | 51.80 | 44.04 | 56.56 |
| leakage nW | 0.0470 | 0.0518 | 0.0517 |
