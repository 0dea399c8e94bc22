# udon_sc_hd__inv_8

**Function:** `Y = !A` (Liberty `(!A)`)  
**Size:** 4.14 x 2.72 um = 11.2608 um2 (9 unithd sites)  
**Drive:** 8x; max load 1.0400 pF; FO4 delay 107.6 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__inv_8

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

16 devices in cells/cdl/udon_sc_hd__inv_8.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8 | W 0.65 / L 0.15 | A | 8 | XMN0 ... XMN7 |
| pfet_01v8_hvt | W 1 / L 0.15 | A | 8 | XMP0 ... XMP7 |
<!-- /devices -->

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A | input | 18.39 fF |
| Y | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 42.0 | 25.2 | 18.7 | 12.8 | 44.10 | -14.30 |
| tt_025C_1v80 | 0.0064 | 49.8 | 30.9 | 25.1 | 16.2 | 44.70 | -13.23 |
| tt_025C_1v80 | 0.0815 | 129.2 | 69.2 | 132.7 | 55.0 | 48.53 | -8.64 |
| tt_025C_1v80 | 1.0400 | 1104.5 | 492.6 | 1536.2 | 622.9 | 50.60 | -6.97 |
| ss_100C_1v60 | 0.0005 | 50.6 | 34.6 | 20.9 | 14.4 | 35.55 | -10.23 |
| ss_100C_1v60 | 0.0064 | 60.1 | 41.1 | 31.2 | 18.4 | 36.27 | -9.15 |
| ss_100C_1v60 | 0.0815 | 168.3 | 93.4 | 178.5 | 81.7 | 39.52 | -5.73 |
| ss_100C_1v60 | 1.0400 | 1497.3 | 723.5 | 2058.0 | 933.2 | 40.66 | -4.72 |
| ff_n40C_1v95 | 0.0005 | 36.0 | 17.7 | 18.7 | 11.8 | 51.42 | -17.37 |
| ff_n40C_1v95 | 0.0064 | 43.9 | 22.8 | 24.2 | 14.9 | 51.70 | -16.51 |
| ff_n40C_1v95 | 0.0815 | 114.4 | 54.4 | 117.6 | 42.2 | 55.18 | -11.53 |
| ff_n40C_1v95 | 1.0400 | 983.2 | 361.5 | 1370.9 | 453.0 | 58.36 | -9.21 |

Leakage (tt, mean over input states): 0.0376 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 11.26 | 11.26 | 11.26 |
| input cap fF | 18.39 | 16.45 | 19.15 |
| FO4 delay ps | 107.6 | 79.1 | 112.0 |
| energy/transition fJ | 18.81 | 12.97 | 20.22 |
| leakage nW | 0.0376 | 0.0377 | 0.0376 |
