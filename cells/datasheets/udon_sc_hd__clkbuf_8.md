# udon_sc_hd__clkbuf_8

**Function:** `X = A` (Liberty `(A)`)  
**Size:** 5.06 x 2.72 um = 13.7632 um2 (11 unithd sites)  
**Drive:** 8x; max load 1.0400 pF; FO4 delay 137.7 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__clkbuf_8

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

20 devices in cells/cdl/udon_sc_hd__clkbuf_8.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8 | W 0.42 / L 0.15 | A | 2 | XMN0 XMN1 |
| pfet_01v8_hvt | W 1 / L 0.15 | A | 2 | XMP0 XMP1 |
| nfet_01v8 | W 0.42 / L 0.15 | n1 | 8 | XMN2 ... XMN9 |
| pfet_01v8_hvt | W 1 / L 0.15 | n1 | 8 | XMP2 ... XMP9 |
<!-- /devices -->

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A | input | 4.13 fF |
| X | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> X

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 103.3 | 130.6 | 24.3 | 25.5 | 36.75 | 47.86 |
| tt_025C_1v80 | 0.0064 | 114.5 | 141.0 | 33.1 | 32.0 | 37.35 | 48.55 |
| tt_025C_1v80 | 0.0815 | 202.9 | 212.9 | 138.4 | 100.5 | 40.62 | 52.80 |
| tt_025C_1v80 | 1.0400 | 1178.9 | 899.6 | 1540.0 | 1013.5 | 43.07 | 54.63 |
| ss_100C_1v60 | 0.0005 | 158.0 | 184.1 | 36.6 | 37.0 | 29.80 | 37.72 |
| ss_100C_1v60 | 0.0064 | 174.3 | 199.1 | 48.6 | 47.1 | 30.38 | 38.45 |
| ss_100C_1v60 | 0.0815 | 297.5 | 309.5 | 189.0 | 158.0 | 32.88 | 42.04 |
| ss_100C_1v60 | 1.0400 | 1628.3 | 1419.1 | 2064.8 | 1641.6 | 33.71 | 43.41 |
| ff_n40C_1v95 | 0.0005 | 76.4 | 107.8 | 18.8 | 21.6 | 42.42 | 57.03 |
| ff_n40C_1v95 | 0.0064 | 85.6 | 116.0 | 26.5 | 26.8 | 42.85 | 57.14 |
| ff_n40C_1v95 | 0.0815 | 161.9 | 170.4 | 120.6 | 75.2 | 46.50 | 61.31 |
| ff_n40C_1v95 | 1.0400 | 1030.7 | 658.1 | 1372.8 | 724.9 | 48.90 | 63.81 |

Leakage (tt, mean over input states): 0.0462 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 13.76 | 13.76 | 13.76 |
| input cap fF | 4.13 | 3.42 | 4.25 |
| FO4 delay ps | 137.7 | 99.9 | 144.2 |
| energy/transition fJ | 43.95 | 34.08 | 46.04 |
| leakage nW | 0.0462 | 0.0464 | 0.0462 |
