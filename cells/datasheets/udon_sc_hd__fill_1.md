# udon_sc_hd__fill_1

Filler: row frame only (rails, nwell, implants), no device. LEF CLASS CORE SPACER.

- Size: 0.46 x 2.72 um (SITE unithd), 1.2512 um2, as sky130_fd_sc_hd__fill_1.
- Pins: VPWR, VGND, VPB, VNB. No tap: the kit tap cell gives them.

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

No device in cells/cdl/udon_sc_hd__fill_1.cdl (the hand-written schematic LVS compares the layout with).
<!-- /devices -->

## Measured (characterization/physical.py; stated limits in its docstring)

Extracted netlist: no device, ports VGND VNB VPB VPWR on four nets (not shorted).
