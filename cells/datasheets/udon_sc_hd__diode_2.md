# udon_sc_hd__diode_2

Antenna diode: n+ diffusion in the pwell (anode VNB, cathode DIODE). LEF CLASS CORE ANTENNACELL, its ANTENNADIFFAREA the diode's area (udon-audit check lef_gds compares them).

- Size: 0.92 x 2.72 um (SITE unithd), 2.5024 um2, as sky130_fd_sc_hd__diode_2.
- Pins: DIODE (input), VPWR, VGND, VPB, VNB. No tap: the kit tap cell gives them.

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

1 device in cells/cdl/udon_sc_hd__diode_2.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| diode_pw2nd_05v5 | area 0.4485 um2, perimeter 2.68 um | - | 1 | XD |

Ports no device connects to: VGND, VPB, VPWR.
<!-- /devices -->

## Measured (characterization/physical.py; stated limits in its docstring)

| corner | reverse leakage at 1.80 V (pA) | kit (pA) | V(DIODE) at 10 uA out (V) | kit (V) | C(DIODE) at 0.90 V (fF) |
|---|---|---|---|---|---|
| tt | 0.00151 | 0.00155 | -0.773 | -0.774 | 0.88 |
| ss | 5.17 | 5.08 | -0.623 | -0.624 | 0.97 |
