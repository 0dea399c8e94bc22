# udon_sc_hd__inv_2

**Function:** `Y = !A` (Liberty `(!A)`)  
**Size:** 1.38 x 2.72 um = 3.7536 um2 (3 unithd sites)  
**Drive:** 2x; max load 0.2600 pF; FO4 delay 100.4 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__inv_2

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

4 devices in cells/cdl/udon_sc_hd__inv_2.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8 | W 0.65 / L 0.15 | A | 2 | XMN0 XMN1 |
| pfet_01v8_hvt | W 1 / L 0.15 | A | 2 | XMP0 XMP1 |
<!-- /devices -->

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A | input | 4.66 fF |
| Y | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 39.2 | 21.5 | 19.5 | 12.9 | 11.12 | -3.60 |
| tt_025C_1v80 | 0.0040 | 54.9 | 33.0 | 35.4 | 20.4 | 11.43 | -3.07 |
| tt_025C_1v80 | 0.0323 | 168.2 | 84.3 | 195.0 | 79.2 | 12.32 | -2.16 |
| tt_025C_1v80 | 0.2600 | 1063.6 | 474.9 | 1486.5 | 602.4 | 12.56 | -1.91 |
| ss_100C_1v60 | 0.0005 | 48.4 | 31.7 | 21.8 | 14.7 | 9.00 | -2.54 |
| ss_100C_1v60 | 0.0040 | 68.7 | 44.6 | 46.9 | 24.0 | 9.33 | -2.07 |
| ss_100C_1v60 | 0.0323 | 223.7 | 118.4 | 263.0 | 119.7 | 9.99 | -1.46 |
| ss_100C_1v60 | 0.2600 | 1448.9 | 703.3 | 2000.1 | 909.3 | 10.10 | -1.29 |
| ff_n40C_1v95 | 0.0005 | 32.8 | 13.4 | 19.7 | 11.6 | 12.91 | -4.46 |
| ff_n40C_1v95 | 0.0040 | 48.3 | 23.4 | 33.0 | 18.3 | 13.11 | -3.94 |
| ff_n40C_1v95 | 0.0323 | 149.2 | 63.9 | 173.9 | 58.5 | 14.05 | -2.86 |
| ff_n40C_1v95 | 0.2600 | 950.0 | 345.5 | 1330.3 | 434.9 | 14.55 | -2.52 |

Leakage (tt, mean over input states): 0.0094 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 3.75 | 3.75 | 3.75 |
| input cap fF | 4.66 | 4.11 | 4.70 |
| FO4 delay ps | 100.4 | 79.3 | 101.6 |
| energy/transition fJ | 4.61 | 3.22 | 4.73 |
| leakage nW | 0.0094 | 0.0094 | 0.0094 |
