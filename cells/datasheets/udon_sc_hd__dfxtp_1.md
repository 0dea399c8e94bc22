# udon_sc_hd__dfxtp_1

**Function:** Q = D at CLK rise  
**Size:** 31.28 um2 (LEF)  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__dfxtp_1  
**Characterized on:** the Magic R+C extraction

## Circuit

udon_sc_hd__dfxtp_1: positive-edge D flip-flop, Q = D sampled at CLK rise. Two transmission-gate latches with clocked-inverter feedback, each with its own clock inverters beside it, so that only CLK and m2 run from the master to the slave (the cell is drawn as three blocks: master, slave, output inverter). Master, transparent while CLK is low: ckm = !CLK, dn = !D; TG dn -> m1 (nfet ckm, pfet CLK); m2 = !m1; feedback m2 -> m1 on while CLK is high (pfet ckm, nfet CLK). Slave, transparent while CLK is high: cks = !CLK, ckd = !cks; TG m2 -> s1 (nfet ckd, pfet cks); s2 = !s1; feedback s2 -> s1 on while CLK is low (pfet ckd, nfet cks). Q = !s2. A TG and the feedback driving its node are never on together; the columns pair the TG nfet with the feedback pfet of its node.

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

26 devices in cells/cdl/udon_sc_hd__dfxtp_1.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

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
| nfet_01v8 | W 0.42 / L 0.15 | s1 | 1 | XMNS |
| pfet_01v8_hvt | W 0.65 / L 0.15 | s1 | 1 | XMPS |
| nfet_01v8 | W 0.65 / L 0.15 | s2 | 1 | XMNQ |
| pfet_01v8_hvt | W 1 / L 0.15 | s2 | 1 | XMPQ |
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
| tt_025C_1v80 | 0.4037 | 0.4113 | 0.2667 | -0.0620 | 0.1618 | 0.0661 |
| ss_100C_1v60 | 0.6409 | 0.6508 | 0.4754 | -0.0998 | 0.2798 | 0.0674 |
| ff_n40C_1v95 | 0.2927 | 0.2899 | 0.1752 | -0.0436 | 0.1080 | 0.1021 |
| ss_n40C_1v60 | 0.7370 | 0.7213 | 0.5638 | -0.0858 | 0.3286 | 0.0409 |

## Against the kit (tt, same bench; reports/ppa_seq.md)

| figure | ours | kit |
|---|---|---|
| area um2 | 31.28 | 20.02 |
| CK->Q rise ns | 0.4037 | 0.2638 |
| CK->Q fall ns | 0.4113 | 0.2192 |
| setup ns | 0.2667 | 0.0815 |
| hold ns | -0.0620 | -0.0207 |
| energy/clock, Q held fJ | 33.05 | 16.72 |
| energy/clock, Q toggling fJ | 52.96 | 29.03 |
| leakage nW | 0.0661 | 0.0597 |
| clock pin cap fF | 5.297 | 1.321 |
