# udon_sc_hd__inv_4

**Function:** `Y = !A` (Liberty `(!A)`)  
**Size:** 2.30 x 2.72 um = 6.2560 um2 (5 unithd sites)  
**Drive:** 4x; max load 0.5200 pF; FO4 delay 103.0 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__inv_4

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

8 devices in cells/cdl/udon_sc_hd__inv_4.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8 | W 0.65 / L 0.15 | A | 4 | XMN0 XMN1 XMN2 XMN3 |
| pfet_01v8_hvt | W 1 / L 0.15 | A | 4 | XMP0 XMP1 XMP2 XMP3 |
<!-- /devices -->

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A | input | 9.24 fF |
| Y | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 39.4 | 22.1 | 19.0 | 12.6 | 22.16 | -7.13 |
| tt_025C_1v80 | 0.0051 | 50.5 | 30.4 | 28.9 | 17.8 | 22.60 | -6.34 |
| tt_025C_1v80 | 0.0513 | 145.7 | 75.0 | 161.0 | 65.7 | 24.52 | -4.25 |
| tt_025C_1v80 | 0.5200 | 1088.2 | 484.6 | 1518.4 | 614.7 | 25.23 | -3.63 |
| ss_100C_1v60 | 0.0005 | 48.3 | 32.0 | 20.9 | 14.3 | 17.89 | -5.05 |
| ss_100C_1v60 | 0.0051 | 62.1 | 41.4 | 36.8 | 20.4 | 18.40 | -4.31 |
| ss_100C_1v60 | 0.0513 | 192.3 | 103.6 | 216.6 | 98.6 | 19.91 | -2.83 |
| ss_100C_1v60 | 0.5200 | 1478.3 | 714.5 | 2037.2 | 923.6 | 20.27 | -2.46 |
| ff_n40C_1v95 | 0.0005 | 33.0 | 14.2 | 19.0 | 11.4 | 25.76 | -8.77 |
| ff_n40C_1v95 | 0.0051 | 44.4 | 21.5 | 27.5 | 16.0 | 26.01 | -8.05 |
| ff_n40C_1v95 | 0.0513 | 129.0 | 57.6 | 143.1 | 49.4 | 27.90 | -5.64 |
| ff_n40C_1v95 | 0.5200 | 969.6 | 354.1 | 1356.4 | 445.8 | 29.21 | -4.81 |

Leakage (tt, mean over input states): 0.0188 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 6.26 | 6.26 | 6.26 |
| input cap fF | 9.24 | 8.22 | 9.60 |
| FO4 delay ps | 103.0 | 79.1 | 111.6 |
| energy/transition fJ | 9.32 | 6.41 | 9.82 |
| leakage nW | 0.0188 | 0.0189 | 0.0188 |
