# udon_sc_hd__nrbl_end

End of the NRBL register, on the last stage's SO node D (the precharge node a next stage would have).
Inside the register that node is held by the next stage and keeps the stage's reset device
on through the next phase, which empties the stage's own boot node. Here a capacitor XCP (an nfet's
gate on D, source and drain on VGND) holds D through that phase, and R (the serial input)
empties D when the next token is loaded. Schematic: D -- d[XRS]s -- VGND, gate R. No output;
D and R are loads only. Study and overlap figures: reports/nrbl_end.md.
Size 2.30 x 2.72 um (SITE unithd).
One token at a time (udon_sc_hd__nrbl_stage.md, operating conditions).

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

2 devices in cells/cdl/udon_sc_hd__nrbl_end.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8 | W 0.42 / L 0.15 | R | 1 | XRS |
| nfet_01v8 | W 0.42 / L 0.5 | D | 1 | XCP |

Ports no device connects to: VPB, VPWR.
<!-- /devices -->

Pin capacitance D / R (fF), tt / ss / ff / ss_n40C_1v60: 1.67 / 0.62 | 1.73 / 0.61 | 1.60 / 0.62 | 1.73 / 0.61

Used at the ends of the register of reports/nrbl.md (acceptance figures there and in
udon_sc_hd__nrbl_stage.md). Liberty: cells/views/lib/udon_sc_hd_nrbl__<corner>.lib (dont_use).
