# udon_sc_hd__edfxtp_1

**Function:** Q = DE ? D : Q at CLK rise  
**Size:** 33.78 um2 (estimate: generator's narrowest unrouted order)  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__edfxtp_1  
**Characterized on:** the hand-written CDL (schematic, no parasitics: not drawn yet)

## Circuit

udon_sc_hd__edfxtp_1: positive-edge D flip-flop with enable: at CLK rise Q = DE ? D : Q. dfxtp_1 (two latches, each with its own clock inverters) with its input inverter made an inverting mux of two series legs: dn = !(DE ? D : s1), where s1 (the slave's TG node, equal to Q) is the hold input (not the master's m2: while the master is open m2 follows D, and DE falling before the edge would keep that new D): deb = !DE; leg D: nfets D - DE, pfets deb - D; leg s1: nfets s1 - deb, pfets DE - s1. The enable mux is drawn between the master and the slave: dn runs to the master, s1 comes from the slave.

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

34 devices in cells/cdl/udon_sc_hd__edfxtp_1.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8 | W 0.42 / L 0.15 | DE | 2 | XMNE XMNDE |
| pfet_01v8_hvt | W 0.42 / L 0.15 | DE | 1 | XMPE |
| nfet_01v8 | W 0.42 / L 0.15 | D | 1 | XMND |
| pfet_01v8_hvt | W 0.64 / L 0.15 | D | 1 | XMPD |
| pfet_01v8_hvt | W 0.64 / L 0.15 | deb | 1 | XMPHE |
| nfet_01v8 | W 0.42 / L 0.15 | s1 | 2 | XMNH XMNS |
| nfet_01v8 | W 0.42 / L 0.15 | deb | 1 | XMNHE |
| pfet_01v8_hvt | W 0.64 / L 0.15 | s1 | 1 | XMPH |
| pfet_01v8_hvt | W 0.64 / L 0.15 | DE | 1 | XMPDE |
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
| pfet_01v8_hvt | W 0.65 / L 0.15 | s1 | 1 | XMPS |
| nfet_01v8 | W 0.65 / L 0.15 | s2 | 1 | XMNQ |
| pfet_01v8_hvt | W 1 / L 0.15 | s2 | 1 | XMPQ |
<!-- /devices -->

## Pins (capacitance at tt)

| pin | direction | fF |
|---|---|---|
| CLK | input (clock) | 2.902 |
| D | input | 1.329 |
| DE | input | 2.256 |
| Q | output | - |

## Timing per corner

CK->Q at slew 0.122 ns and load table point 3; constraints at 0.01 ns slews (worst data edge); min pulse width at 0.01 ns clock slew.

| corner | CK->Q rise ns | CK->Q fall ns | setup ns | hold ns | min pulse high ns | leakage nW |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.2719 | 0.2364 | 0.1820 | -0.0524 | 0.1010 | 0.0814 |
| ss_100C_1v60 | 0.4402 | 0.3784 | 0.3011 | -0.0900 | 0.1816 | 0.0566 |
| ff_n40C_1v95 | 0.1942 | 0.1620 | 0.1198 | -0.0359 | 0.0649 | 0.1206 |
| ss_n40C_1v60 | 0.5162 | 0.3979 | 0.4127 | -0.0687 | 0.2206 | 0.0486 |

## Against the kit (tt, same bench; reports/ppa_seq.md)

| figure | ours | kit |
|---|---|---|
| area um2 | 33.78 | 30.03 |
| CK->Q rise ns | 0.2719 | 0.2431 |
| CK->Q fall ns | 0.2364 | 0.3205 |
| setup ns | 0.1820 | 0.1656 |
| hold ns | -0.0524 | -0.0554 |
| energy/clock, Q held fJ | 14.73 | 16.83 |
| energy/clock, Q toggling fJ | 27.97 | 29.99 |
| leakage nW | 0.0814 | 0.0710 |
| clock pin cap fF | 2.902 | 1.320 |
