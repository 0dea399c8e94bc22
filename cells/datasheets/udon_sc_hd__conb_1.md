# udon_sc_hd__conb_1

Tie cell: HI (tie-high) and LO (tie-low) in one cell, as the kit's conb_1 offers them.

- Circuit: an nfet diode (gate = drain = x) holds x near VGND and drives the hvt pfet pull-up of
  HI; a pfet diode (gate = drain = y) holds y near VPWR and drives the nfet pull-down of LO.
  No gate is tied to a rail; one DC state (no latch), whatever the loads do at power-up.
- Size: 1.84 x 2.72 um (SITE unithd). Pins: HI, LO (outputs); VPWR, VGND, VPB, VNB.

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

4 devices in cells/cdl/udon_sc_hd__conb_1.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8 | W 0.42 / L 0.15 | x | 1 | XND |
| pfet_01v8_hvt | W 1 / L 0.15 | x | 1 | XP |
| pfet_01v8_hvt | W 1 / L 0.15 | y | 1 | XPD |
| nfet_01v8 | W 0.42 / L 0.15 | y | 1 | XN |
<!-- /devices -->

## DC test (instead of a logic test)

Each output loaded by a resistor drawing 1 uA at the full rail (HI to VGND, VPWR to
LO). Limit: within 20 mV of its rail at tt and ss (characterization/tie.py, extracted
netlist with R and C; tests/test_tie.py also shows a copy with a diode-connected pull-up failing).

| corner | VPWR - V(HI) (mV) | V(LO) (mV) | leakage, no load (nW) |
| --- | --- | --- | --- |
| tt | 4.66 | 2.78 | 1e-07 |
| ss | 6.15 | 4.38 | 8.7e-08 |
| ff | 4.06 | 2.04 | 1.4e-07 |
| ss_n40C_1v60 | 6.27 | 3.11 | 9.6e-08 |
