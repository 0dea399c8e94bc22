# udon_sc_hd__clkinv_2

**Function:** `Y = !A` (Liberty `(!A)`)  
**Size:** 1.84 x 2.72 um = 5.0048 um2 (4 unithd sites)  
**Drive:** 2x; max load 0.2600 pF; FO4 delay 103.5 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__clkinv_2

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

4 devices in cells/cdl/udon_sc_hd__clkinv_2.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8 | W 0.42 / L 0.15 | A | 2 | XMN0 XMN1 |
| pfet_01v8_hvt | W 1 / L 0.15 | A | 2 | XMP0 XMP1 |
<!-- /devices -->

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A | input | 4.06 fF |
| Y | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 37.2 | 26.6 | 19.1 | 14.9 | 10.14 | -3.53 |
| tt_025C_1v80 | 0.0040 | 53.4 | 41.2 | 34.4 | 25.2 | 10.45 | -3.01 |
| tt_025C_1v80 | 0.0323 | 166.2 | 120.6 | 193.8 | 126.4 | 11.08 | -2.13 |
| tt_025C_1v80 | 0.2600 | 1061.6 | 747.0 | 1486.3 | 969.7 | 11.04 | -1.89 |
| ss_100C_1v60 | 0.0005 | 46.3 | 40.1 | 20.6 | 17.5 | 8.18 | -2.48 |
| ss_100C_1v60 | 0.0040 | 66.6 | 58.2 | 45.1 | 35.7 | 8.50 | -2.01 |
| ss_100C_1v60 | 0.0323 | 220.6 | 187.2 | 261.3 | 207.1 | 8.89 | -1.43 |
| ss_100C_1v60 | 0.2600 | 1445.8 | 1210.1 | 1999.4 | 1587.4 | 8.84 | -1.27 |
| ff_n40C_1v95 | 0.0005 | 30.8 | 17.1 | 19.0 | 13.2 | 11.80 | -4.40 |
| ff_n40C_1v95 | 0.0040 | 47.1 | 30.0 | 32.3 | 22.2 | 12.01 | -3.88 |
| ff_n40C_1v95 | 0.0323 | 147.7 | 87.9 | 172.9 | 89.4 | 12.77 | -2.82 |
| ff_n40C_1v95 | 0.2600 | 948.3 | 527.5 | 1330.1 | 686.5 | 12.86 | -2.52 |

Leakage (tt, mean over input states): 0.0092 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 5.00 | 5.00 | 5.00 |
| input cap fF | 4.06 | 4.49 | 5.52 |
| FO4 delay ps | 103.5 | 82.1 | 117.5 |
| energy/transition fJ | 4.05 | 3.56 | 6.07 |
| leakage nW | 0.0092 | 0.0123 | 0.0122 |
