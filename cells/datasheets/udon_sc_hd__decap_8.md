# udon_sc_hd__decap_8

Decoupling capacitor: an nfet with its gate on VPWR (source/drain VGND) and an hvt pfet with its gate on VGND (source/drain VPWR), channel length across the cell. LEF CLASS CORE SPACER (as the kit).

- Size: 3.68 x 2.72 um (SITE unithd), 10.0096 um2, as sky130_fd_sc_hd__decap_8.
- Pins: VPWR, VGND, VPB, VNB. No tap: the kit tap cell gives them.

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

2 devices in cells/cdl/udon_sc_hd__decap_8.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8 | W 0.65 / L 2.88 | VPWR | 1 | XN |
| pfet_01v8_hvt | W 0.805 / L 2.88 | VGND | 1 | XP |
<!-- /devices -->

## Measured (characterization/physical.py; stated limits in its docstring)

| corner | C VPWR-VGND (fF) | kit (fF) | fF/um2 | kit fF/um2 |
|---|---|---|---|---|
| tt 1.80 V | 35.16 | 34.82 | 3.513 | 3.479 |
| ss 1.80 V | 34.96 | 34.62 | 3.492 | 3.459 |
