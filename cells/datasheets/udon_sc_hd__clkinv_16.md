# udon_sc_hd__clkinv_16

Clock inverter, Y = !A, double height.

- Size: 6.44 x 5.44 um on SITE unithddbl (the tech LEF's 0.46 x 5.44 site; OpenROAD builds its
  rows with `initialize_floorplan ... -additional_sites unithddbl`, and also by itself when a
  linked instance uses it). VGND on the outer rails (y = 0 and 5.44), VPWR on the middle rail
  (y = 2.72), one nwell across the middle rail (upper row flipped MX).
- Devices: output stage 16 nfets (0.42 um) and 24 hvt pfets (1.00 um) for balanced rise and fall
  at tt. The rows share their gates through the poly
  under the middle rail; their outputs are joined by met2 straps over it (met2 OBS in the LEF).
- Pins: A (input), Y (output); VPWR, VGND, VPB, VNB.

## Measured (extracted netlist with R and C; input slew 122 ps, load 129 fF)

| corner | delay rise / fall (ps) | transition rise / fall (ps) | internal energy rise / fall (fJ) | input cap (fF) |
| --- | --- | --- | --- | --- |
| tt_025C_1v80 | 131.6 / 121.0 | 85.5 / 80.2 | 132.6 / -32.7 | 45.37 |
| ss_100C_1v60 | 158.0 / 167.0 | 109.3 / 121.4 | 106.6 / -21.7 | 44.56 |
| ff_n40C_1v95 | 117.8 / 95.3 | 79.3 / 65.4 | 154.6 / -42.2 | 45.93 |

## Against the kit (tt, same bench; the kit cell from its own spice netlist)

| cell | library | area (um2) | delay rise / fall (ps) | transition rise / fall (ps) | internal energy rise / fall (fJ) | input cap (fF) |
| --- | --- | --- | --- | --- | --- | --- |
| clkinv_16 | udon | 35.03 | 131.6 / 121.0 | 85.5 / 80.2 | 132.6 / -32.7 | 45.37 |
| clkinv_16 | kit | 30.03 | 104.2 / 96.4 | 68.3 / 67.7 | 96.5 / -44.9 | 35.91 |
