# udon_sc_hd__fill_4

Filler: row frame only (rails, nwell, implants), no device. LEF CLASS CORE SPACER.

- Size: 1.84 x 2.72 um (SITE unithd), 5.0048 um2, as sky130_fd_sc_hd__fill_4.
- Pins: VPWR, VGND, VPB, VNB. No tap: the kit tap cell gives them.

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

No device in cells/cdl/udon_sc_hd__fill_4.cdl (the hand-written schematic LVS compares the layout with).
<!-- /devices -->

## Measured (characterization/physical.py; stated limits in its docstring)

Extracted netlist: no device, ports VGND VNB VPB VPWR on four nets (not shorted).
