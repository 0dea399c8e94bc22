# udon_sc_hd__dlxtp_1

**Function:** latch, Q = D while GATE is high  
**Size:** 21.27 um2 (LEF)  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__dlxtp_1  
**Characterized on:** the Magic R+C extraction

## Circuit

udon_sc_hd__dlxtp_1: positive latch: Q follows D while GATE is high, holds while GATE is low. gn = !GATE, gp = !gn; dn = !D. TG dn -> m1 open while GATE is high (nfet gp, pfet gn); m2 = !m1; feedback m2 -> m1 a clocked inverter on while GATE is low (pfet gp, nfet gn); Q = !m1. The TG and the feedback are never on together (no contention).

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

16 devices in cells/cdl/udon_sc_hd__dlxtp_1.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8 | W 0.42 / L 0.15 | GATE | 1 | XMNG |
| pfet_01v8_hvt | W 0.64 / L 0.15 | GATE | 1 | XMPG |
| nfet_01v8 | W 0.42 / L 0.15 | gn | 2 | XMNK XMNF |
| pfet_01v8_hvt | W 0.64 / L 0.15 | gn | 1 | XMPK |
| nfet_01v8 | W 0.42 / L 0.15 | D | 1 | XMND |
| pfet_01v8_hvt | W 0.64 / L 0.15 | D | 1 | XMPD |
| nfet_01v8 | W 0.42 / L 0.15 | gp | 1 | XMNT |
| pfet_01v8_hvt | W 0.42 / L 0.15 | gp | 1 | XMPF |
| pfet_01v8_hvt | W 0.42 / L 0.15 | gn | 1 | XMPT |
| nfet_01v8 | W 0.42 / L 0.15 | m2 | 1 | XMNF2 |
| pfet_01v8_hvt | W 0.42 / L 0.15 | m2 | 1 | XMPF2 |
| nfet_01v8 | W 0.42 / L 0.15 | m1 | 1 | XMNM |
| pfet_01v8_hvt | W 0.42 / L 0.15 | m1 | 1 | XMPM |
| nfet_01v8 | W 0.65 / L 0.15 | m1 | 1 | XMNQ |
| pfet_01v8_hvt | W 1 / L 0.15 | m1 | 1 | XMPQ |
<!-- /devices -->

## Pins (capacitance at tt)

| pin | direction | fF |
|---|---|---|
| GATE | input (clock) | 1.769 |
| D | input | 1.757 |
| Q | output | - |

## Timing per corner

CK->Q at slew 0.122 ns and load table point 3; constraints at 0.01 ns slews (worst data edge); min pulse width at 0.01 ns clock slew.

| corner | CK->Q rise ns | CK->Q fall ns | setup ns | hold ns | min pulse high ns | leakage nW |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.3565 | 0.3838 | 0.1800 | 0.0007 | 0.2214 | 0.0409 |
| ss_100C_1v60 | 0.5469 | 0.6228 | 0.3173 | -0.0101 | 0.3915 | 0.0483 |
| ff_n40C_1v95 | 0.2635 | 0.2584 | 0.1085 | 0.0047 | 0.1367 | 0.0640 |
| ss_n40C_1v60 | 0.6189 | 0.7268 | 0.4300 | 0.0353 | 0.4750 | 0.0255 |

## Against the kit (tt, same bench; reports/ppa_seq.md)

| figure | ours | kit |
|---|---|---|
| area um2 | 21.27 | 15.01 |
| CK->Q rise ns | 0.3565 | 0.2768 |
| CK->Q fall ns | 0.3838 | 0.2123 |
| setup ns | 0.1800 | 0.1451 |
| hold ns | 0.0007 | -0.0270 |
| energy/clock, Q held fJ | 25.70 | 12.22 |
| energy/clock, Q toggling fJ | 45.10 | 24.41 |
| leakage nW | 0.0409 | 0.0373 |
| clock pin cap fF | 1.769 | 1.325 |
