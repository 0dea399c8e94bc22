# udon_sc_hd__clkbuf_16

Clock buffer, X = A, double height.

- Size: 4.60 x 5.44 um on SITE unithddbl (the tech LEF's 0.46 x 5.44 site; OpenROAD builds its
  rows with `initialize_floorplan ... -additional_sites unithddbl`, and also by itself when a
  linked instance uses it). VGND on the outer rails (y = 0 and 5.44), VPWR on the middle rail
  (y = 2.72), one nwell across the middle rail (upper row flipped MX).
- Layout: each row 2 fingers then 7 fingers (both rows full), 4 and 14 fingers in all.
  The rows share their gates through the poly under the middle rail; their outputs are joined by
  met2 straps over it (met2 OBS in the LEF).
- Pins: A (input), X (output); VPWR, VGND, VPB, VNB.

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

36 devices in cells/cdl/udon_sc_hd__clkbuf_16.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8 | W 0.42 / L 0.15 | A | 4 | XMN0 XMN1 XMN2 XMN3 |
| pfet_01v8_hvt | W 1 / L 0.15 | A | 4 | XMP0 XMP1 XMP2 XMP3 |
| nfet_01v8 | W 0.42 / L 0.15 | n1 | 14 | XMN4 ... XMN17 |
| pfet_01v8_hvt | W 1 / L 0.15 | n1 | 14 | XMP4 ... XMP17 |
<!-- /devices -->

## Measured (extracted netlist with R and C; input slew 122 ps, load 129 fF)

| corner | delay rise / fall (ps) | transition rise / fall (ps) | internal energy rise / fall (fJ) | input cap (fF) |
| --- | --- | --- | --- | --- |
| tt_025C_1v80 | 213.1 / 227.4 | 128.5 / 88.9 | 71.7 / 97.0 | 8.28 |
| ss_100C_1v60 | 303.6 / 317.9 | 175.2 / 141.0 | 58.7 / 77.7 | 8.11 |
| ff_n40C_1v95 | 169.5 / 184.8 | 112.2 / 66.2 | 81.4 / 112.4 | 8.40 |
| ss_n40C_1v60 | 338.6 / 349.8 | 223.6 / 123.1 | 55.3 / 73.9 | 7.63 |

## Against the kit (tt, same bench; the kit cell from its own spice netlist and extracted as ours)

| cell | library | area (um2) | delay rise / fall (ps) | mean | transition rise / fall (ps) | internal energy rise / fall (fJ) | input cap (fF) | output fingers | drive (ps/fF) | area x drive (um2 ps/fF) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| clkbuf_16 | udon | 25.02 | 213.1 / 227.4 | 220.2 | 128.5 / 88.9 | 71.7 / 97.0 | 8.28 | 14 n + 14 p | 0.509 | 12.74 |
| clkbuf_16 | kit | 25.02 | 176.0 / 196.0 | 186.0 | 94.0 / 67.3 | 63.7 / 79.0 | 6.83 | 16 n + 16 p | 0.406 | 10.17 |
| clkbuf_16 | kit pex | 25.02 | 226.6 / 241.7 | 234.2 | 137.2 / 95.4 | 83.7 / 107.6 | 8.17 | 16 n + 16 p | 0.511 | 12.79 |
