# udon_sc_hd__nor2_1

**Function:** `Y = !(A|B)` (Liberty `(!(A|B))`)  
**Size:** 1.38 x 2.72 um = 3.7536 um2 (3 unithd sites)  
**Drive:** 1x; max load 0.1300 pF; FO4 delay 188.5 ps at tt  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__nor2_1

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

4 devices in cells/cdl/udon_sc_hd__nor2_1.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8 | W 0.65 / L 0.15 | A | 1 | XMNA0 |
| nfet_01v8 | W 0.65 / L 0.15 | B | 1 | XMNB0 |
| pfet_01v8_hvt | W 1 / L 0.15 | A | 1 | XMPA0 |
| pfet_01v8_hvt | W 1 / L 0.15 | B | 1 | XMPB0 |
<!-- /devices -->

## Pins

| pin | direction | capacitance (tt) |
|---|---|---|
| A | input | 2.37 fF |
| B | input | 2.45 fF |
| Y | output | - |
| VPWR, VGND | power, ground | - |
| VPB, VNB | nwell, pwell bias | - |

## Delay and energy

Input slew 0.0531 ns (20-80 %), from the Liberty tables; energy = internal energy per output transition.

Arc A -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 81.8 | 35.4 | 53.5 | 20.2 | 9.46 | 0.80 |
| tt_025C_1v80 | 0.0032 | 126.4 | 47.0 | 112.6 | 30.4 | 9.62 | 0.89 |
| tt_025C_1v80 | 0.0204 | 403.1 | 109.9 | 489.2 | 110.5 | 9.94 | 1.04 |
| tt_025C_1v80 | 0.1300 | 2146.8 | 504.1 | 2891.1 | 635.5 | 10.24 | 1.15 |
| ss_100C_1v60 | 0.0005 | 112.5 | 46.9 | 77.4 | 24.2 | 7.61 | 0.93 |
| ss_100C_1v60 | 0.0032 | 177.0 | 62.7 | 160.8 | 42.3 | 7.76 | 1.00 |
| ss_100C_1v60 | 0.0204 | 574.3 | 156.1 | 691.2 | 165.3 | 8.01 | 1.12 |
| ss_100C_1v60 | 0.1300 | 3080.6 | 740.9 | 4074.3 | 950.9 | 8.14 | 1.23 |
| ff_n40C_1v95 | 0.0005 | 67.1 | 25.6 | 43.3 | 18.2 | 10.88 | 0.54 |
| ff_n40C_1v95 | 0.0032 | 103.4 | 36.1 | 92.1 | 26.0 | 11.05 | 0.66 |
| ff_n40C_1v95 | 0.0204 | 330.1 | 82.5 | 405.5 | 80.4 | 11.48 | 0.84 |
| ff_n40C_1v95 | 0.1300 | 1757.6 | 369.3 | 2404.0 | 462.5 | 11.88 | 0.94 |

Arc B -> Y

| corner | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy rise fJ | energy fall fJ |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.0005 | 66.1 | 29.4 | 52.7 | 17.0 | 7.36 | -0.78 |
| tt_025C_1v80 | 0.0032 | 111.1 | 42.8 | 112.6 | 26.9 | 7.58 | -0.45 |
| tt_025C_1v80 | 0.0204 | 388.4 | 105.2 | 489.3 | 106.0 | 8.05 | -0.12 |
| tt_025C_1v80 | 0.1300 | 2131.4 | 498.8 | 2891.1 | 631.0 | 8.22 | -0.01 |
| ss_100C_1v60 | 0.0005 | 90.7 | 40.9 | 77.1 | 19.7 | 6.05 | -0.41 |
| ss_100C_1v60 | 0.0032 | 155.8 | 56.7 | 160.7 | 36.3 | 6.25 | -0.16 |
| ss_100C_1v60 | 0.0204 | 553.4 | 148.9 | 691.2 | 158.9 | 6.54 | 0.04 |
| ss_100C_1v60 | 0.1300 | 3059.0 | 732.8 | 4074.3 | 944.1 | 6.62 | 0.11 |
| ff_n40C_1v95 | 0.0005 | 54.4 | 20.1 | 43.6 | 15.1 | 8.36 | -1.10 |
| ff_n40C_1v95 | 0.0032 | 90.6 | 32.2 | 92.0 | 23.7 | 8.55 | -0.73 |
| ff_n40C_1v95 | 0.0204 | 317.7 | 79.2 | 405.5 | 77.2 | 9.12 | -0.31 |
| ff_n40C_1v95 | 0.1300 | 1745.0 | 365.6 | 2404.0 | 459.2 | 9.47 | -0.17 |

Leakage (tt, mean over input states): 0.0067 nW

## Against the kit (tt_025C_1v80, same bench; see reports/ppa.md)

| | ours | kit (its spice netlist) | kit (pex, as ours) |
|---|---|---|---|
| area um2 | 3.75 | 3.75 | 3.75 |
| input cap fF | 2.37 | 2.02 | 2.44 |
| FO4 delay ps | 188.5 | 144.2 | 189.9 |
| energy/transition fJ | 5.20 | 3.57 | 5.28 |
| leakage nW | 0.0067 | 0.0067 | 0.0067 |
