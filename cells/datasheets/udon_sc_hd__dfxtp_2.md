# udon_sc_hd__dfxtp_2

**Function:** Q = D at CLK rise  
**Size:** 31.28 um2 (LEF)  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__dfxtp_2  
**Characterized on:** the Magic R+C extraction

## Circuit

udon_sc_hd__dfxtp_2: dfxtp_1 with an output inverter of two fingers: positive-edge D flip-flop, Q = D sampled at CLK rise. Two transmission-gate latches with clocked-inverter feedback, each with its own clock inverters (only CLK and m2 cross from the master to the slave); see udon_sc_hd__dfxtp_1.cdl for the nodes.

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

28 devices in cells/cdl/udon_sc_hd__dfxtp_2.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8 | W 0.42 / L 0.15 | D | 1 | XMND |
| pfet_01v8_hvt | W 0.42 / L 0.15 | D | 1 | XMPD |
| nfet_01v8 | W 0.42 / L 0.15 | CLK | 3 | XMNCM XMNFM XMNCS |
| pfet_01v8_hvt | W 0.42 / L 0.15 | CLK | 3 | XMPCM XMPTM XMPCS |
| nfet_01v8 | W 0.42 / L 0.15 | ckm | 1 | XMNTM |
| pfet_01v8_hvt | W 0.42 / L 0.15 | ckm | 1 | XMPFM |
| nfet_01v8 | W 0.42 / L 0.15 | m2 | 1 | XMNFM2 |
| pfet_01v8_hvt | W 0.42 / L 0.15 | m2 | 1 | XMPFM2 |
| nfet_01v8 | W 0.42 / L 0.15 | m1 | 1 | XMNM |
| pfet_01v8_hvt | W 0.65 / L 0.15 | m1 | 1 | XMPM |
| nfet_01v8 | W 0.42 / L 0.15 | cks | 2 | XMNKS XMNFS |
| pfet_01v8_hvt | W 0.42 / L 0.15 | cks | 2 | XMPKS XMPTS |
| nfet_01v8 | W 0.42 / L 0.15 | ckd | 1 | XMNTS |
| pfet_01v8_hvt | W 0.42 / L 0.15 | ckd | 1 | XMPFS |
| nfet_01v8 | W 0.42 / L 0.15 | s2 | 1 | XMNFS2 |
| pfet_01v8_hvt | W 0.42 / L 0.15 | s2 | 1 | XMPFS2 |
| nfet_01v8 | W 0.65 / L 0.15 | s1 | 1 | XMNS |
| pfet_01v8_hvt | W 1 / L 0.15 | s1 | 1 | XMPS |
| nfet_01v8 | W 0.65 / L 0.15 | s2 | 2 | XMNQ0 XMNQ1 |
| pfet_01v8_hvt | W 1 / L 0.15 | s2 | 2 | XMPQ0 XMPQ1 |
<!-- /devices -->

## Pins (capacitance at tt)

| pin | direction | fF |
|---|---|---|
| CLK | input (clock) | 5.297 |
| D | input | 1.542 |
| Q | output | - |

## Timing per corner

CK->Q at slew 0.122 ns and load table point 3; constraints at 0.01 ns slews (worst data edge); min pulse width at 0.01 ns clock slew.

| corner | CK->Q rise ns | CK->Q fall ns | setup ns | hold ns | min pulse high ns | leakage nW |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.3946 | 0.4033 | 0.2672 | -0.0613 | 0.1798 | 0.0709 |
| ss_100C_1v60 | 0.6191 | 0.6350 | 0.4761 | -0.0985 | 0.3004 | 0.0744 |
| ff_n40C_1v95 | 0.2833 | 0.2921 | 0.1755 | -0.0433 | 0.1214 | 0.1100 |
| ss_n40C_1v60 | 0.7095 | 0.6939 | 0.5644 | -0.0847 | 0.3602 | 0.0435 |

## Against the kit (tt, same bench; reports/ppa_seq.md)

| figure | ours | kit |
|---|---|---|
| area um2 | 31.28 | 21.27 |
| CK->Q rise ns | 0.3946 | 0.2606 |
| CK->Q fall ns | 0.4033 | 0.2322 |
| setup ns | 0.2672 | 0.0812 |
| hold ns | -0.0613 | -0.0207 |
| energy/clock, Q held fJ | 33.06 | 16.73 |
| energy/clock, Q toggling fJ | 59.37 | 33.55 |
| leakage nW | 0.0709 | 0.0644 |
| clock pin cap fF | 5.297 | 1.321 |
