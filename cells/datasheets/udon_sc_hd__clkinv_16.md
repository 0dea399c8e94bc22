# udon_sc_hd__clkinv_16

Clock inverter, Y = !A, double height.

- Size: 5.52 x 5.44 um on SITE unithddbl (the tech LEF's 0.46 x 5.44 site; OpenROAD builds its
  rows with `initialize_floorplan ... -additional_sites unithddbl`, and also by itself when a
  linked instance uses it). VGND on the outer rails (y = 0 and 5.44), VPWR on the middle rail
  (y = 2.72), one nwell across the middle rail (upper row flipped MX).
- Layout: each row 11 fingers (both rows full), 22 fingers in all; the input reaches the gates' poly bar at its left end and, on met1,
  at its middle.
  The rows share their gates through the poly under the middle rail; their outputs are joined by
  met2 straps over it (met2 OBS in the LEF).
- Pins: A (input), Y (output); VPWR, VGND, VPB, VNB.

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

44 devices in cells/cdl/udon_sc_hd__clkinv_16.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8 | W 0.42 / L 0.15 | A | 22 | XMN0 ... XMN21 |
| pfet_01v8_hvt | W 1 / L 0.15 | A | 22 | XMP0 ... XMP21 |
<!-- /devices -->

## Measured (extracted netlist with R and C; input slew 122 ps, load 129 fF)

| corner | delay rise / fall (ps) | transition rise / fall (ps) | internal energy rise / fall (fJ) | input cap (fF) |
| --- | --- | --- | --- | --- |
| tt_025C_1v80 | 123.9 / 92.6 | 85.4 / 61.5 | 121.2 / -31.0 | 45.56 |
| ss_100C_1v60 | 151.7 / 128.3 | 110.7 / 85.9 | 98.6 / -20.6 | 44.63 |
| ff_n40C_1v95 | 110.0 / 68.5 | 79.3 / 53.9 | 140.6 / -39.7 | 46.24 |
| ss_n40C_1v60 | 195.4 / 121.4 | 145.2 / 71.8 | 92.0 / -16.3 | 41.97 |

## Against the kit (tt, same bench; the kit cell from its own spice netlist and extracted as ours)

| cell | library | area (um2) | delay rise / fall (ps) | mean | transition rise / fall (ps) | internal energy rise / fall (fJ) | input cap (fF) | output fingers | drive (ps/fF) | area x drive (um2 ps/fF) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| clkinv_16 | udon | 30.03 | 123.9 / 92.6 | 108.2 | 85.4 / 61.5 | 121.2 / -31.0 | 45.56 | 22 n + 22 p | 0.330 | 9.92 |
| clkinv_16 | kit | 30.03 | 104.2 / 96.4 | 100.3 | 68.3 / 67.7 | 96.6 / -45.0 | 35.96 | 16 n + 24 p | 0.339 | 10.19 |
| clkinv_16 | kit pex | 30.03 | 117.8 / 108.9 | 113.3 | 85.9 / 81.8 | 118.0 / -35.3 | 43.70 | 16 n + 24 p | 0.383 | 11.50 |
