# udon_sc_hd__dfrtp_1

**Function:** Q = D at CLK rise; RESET_B = 0 clears Q  
**Size:** 28.78 um2 (estimate: generator's narrowest unrouted order)  
**Kit cell of the same function and drive:** sky130_fd_sc_hd__dfrtp_1  
**Characterized on:** the hand-written CDL (schematic, no parasitics: not drawn yet)

## Circuit

udon_sc_hd__dfrtp_1: positive-edge D flip-flop with asynchronous active-low reset: Q = D sampled at CLK rise; RESET_B = 0 forces Q = 0 at once, whatever CLK does. dfxtp_1's two latches (each with its own clock inverters) with NAND feedbacks: the master's clocked feedback m1 = !(m2 & RESET_B) (on while CLK is high: pfet ckm in series with the parallel pfets m2 / RESET_B; nfets CLK - m2 - RESET_B in series); the slave's s2 = !(s1 & RESET_B). Reset with CLK high: m1 = 1, m2 = 0, s1 = 0 through the open slave TG, s2 = 1, Q = 0; with CLK low: s2 = 1 by its NAND, the slave feedback (on while CLK is low) keeps s1 = 0. Q = !s2. CLK, RESET_B and m2 run from the master to the slave.

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

30 devices in cells/cdl/udon_sc_hd__dfrtp_1.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8 | W 0.42 / L 0.15 | D | 1 | XMND |
| pfet_01v8_hvt | W 0.42 / L 0.15 | D | 1 | XMPD |
| nfet_01v8 | W 0.42 / L 0.15 | CLK | 3 | XMNCM XMNFM XMNCS |
| pfet_01v8_hvt | W 0.42 / L 0.15 | CLK | 3 | XMPCM XMPTM XMPCS |
| nfet_01v8 | W 0.42 / L 0.15 | ckm | 1 | XMNTM |
| pfet_01v8_hvt | W 0.42 / L 0.15 | ckm | 1 | XMPFM |
| pfet_01v8_hvt | W 0.42 / L 0.15 | m2 | 1 | XMPFM2 |
| nfet_01v8 | W 0.42 / L 0.15 | m1 | 1 | XMNM |
| pfet_01v8_hvt | W 0.65 / L 0.15 | m1 | 1 | XMPM |
| nfet_01v8 | W 0.42 / L 0.15 | cks | 2 | XMNKS XMNFS |
| pfet_01v8_hvt | W 0.42 / L 0.15 | cks | 2 | XMPKS XMPTS |
| nfet_01v8 | W 0.42 / L 0.15 | ckd | 1 | XMNTS |
| pfet_01v8_hvt | W 0.42 / L 0.15 | ckd | 1 | XMPFS |
| nfet_01v8 | W 0.42 / L 0.15 | s2 | 1 | XMNFS2 |
| pfet_01v8_hvt | W 0.42 / L 0.15 | s2 | 1 | XMPFS2 |
| nfet_01v8 | W 0.65 / L 0.15 | s2 | 1 | XMNQ |
| pfet_01v8_hvt | W 1 / L 0.15 | s2 | 1 | XMPQ |
| nfet_01v8 | W 0.42 / L 0.15 | m2 | 1 | XMNFM2 |
| nfet_01v8 | W 0.42 / L 0.15 | RESET_B | 1 | XMNRM |
| pfet_01v8_hvt | W 0.42 / L 0.15 | RESET_B | 1 | XMPRM |
| nfet_01v8 | W 0.65 / L 0.15 | s1 | 1 | XMNS |
| nfet_01v8 | W 0.65 / L 0.15 | RESET_B | 1 | XMNRS |
| pfet_01v8_hvt | W 0.65 / L 0.15 | s1 | 1 | XMPS |
| pfet_01v8_hvt | W 0.65 / L 0.15 | RESET_B | 1 | XMPRS |
<!-- /devices -->

## Pins (capacitance at tt)

| pin | direction | fF |
|---|---|---|
| CLK | input (clock) | 2.902 |
| D | input | 1.075 |
| RESET_B | input | 2.396 |
| Q | output | - |

## Timing per corner

CK->Q at slew 0.122 ns and load table point 3; constraints at 0.01 ns slews (worst data edge); min pulse width at 0.01 ns clock slew.

| corner | CK->Q rise ns | CK->Q fall ns | setup ns | hold ns | min pulse high ns | leakage nW |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.2595 | 0.2351 | 0.1136 | -0.0266 | 0.0877 | 0.0698 |
| ss_100C_1v60 | 0.4101 | 0.3739 | 0.2020 | -0.0425 | 0.1503 | 0.0488 |
| ff_n40C_1v95 | 0.1857 | 0.1617 | 0.0745 | -0.0195 | 0.0572 | 0.1072 |
| ss_n40C_1v60 | 0.4662 | 0.3989 | 0.2339 | -0.0348 | 0.1736 | 0.0428 |

RESET_B (tt): recovery 0.2839 ns, removal 0.5380 ns (largest over the 3x3 slews).

## Against the kit (tt, same bench; reports/ppa_seq.md)

| figure | ours | kit |
|---|---|---|
| area um2 | 28.78 | 25.02 |
| CK->Q rise ns | 0.2595 | 0.2639 |
| CK->Q fall ns | 0.2351 | 0.2620 |
| setup ns | 0.1136 | 0.0833 |
| hold ns | -0.0266 | -0.0221 |
| energy/clock, Q held fJ | 14.74 | 16.70 |
| energy/clock, Q toggling fJ | 26.99 | 27.19 |
| leakage nW | 0.0698 | 0.0639 |
| clock pin cap fF | 2.902 | 1.321 |
