# udon_sc_hd__dlxtp_1

**Function:** latch, Q = D while GATE is high  
**Size:** 17.52 um2 (LEF)  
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
| GATE | input (clock) | 1.904 |
| D | input | 1.760 |
| Q | output | - |

## Timing per corner

CK->Q at slew 0.122 ns and load table point 3; constraints at 0.01 ns slews (worst data edge); min pulse width at 0.01 ns clock slew.

| corner | CK->Q rise ns | CK->Q fall ns | setup ns | hold ns | min pulse high ns | leakage nW |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.3354 | 0.3743 | 0.1803 | 0.0040 | 0.2170 | 0.0433 |
| ss_100C_1v60 | 0.5175 | 0.6071 | 0.3183 | -0.0070 | 0.3833 | 0.0466 |
| ff_n40C_1v95 | 0.2458 | 0.2512 | 0.1111 | 0.0081 | 0.1345 | 0.0641 |
| ss_n40C_1v60 | 0.5807 | 0.7105 | 0.4350 | 0.0335 | 0.4740 | 0.0265 |

## Against the kit (tt, same bench; reports/ppa_seq.md)

| figure | ours | kit |
|---|---|---|
| area um2 | 17.52 | 15.01 |
| CK->Q rise ns | 0.3354 | 0.2768 |
| CK->Q fall ns | 0.3743 | 0.2123 |
| setup ns | 0.1803 | 0.1451 |
| hold ns | 0.0040 | -0.0270 |
| energy/clock, Q held fJ | 23.19 | 12.22 |
| energy/clock, Q toggling fJ | 41.97 | 24.41 |
| leakage nW | 0.0433 | 0.0373 |
| clock pin cap fF | 1.904 | 1.325 |
