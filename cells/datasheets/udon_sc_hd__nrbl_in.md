# udon_sc_hd__nrbl_in

Input clocking transistor of the NRBL register: passes the serial input D to the first stage's
precharge node Q while CK (the phase before stage 1) is high; Q holds it (dynamic, reduced swing
Vclk - Vt) until stage 1 fires. Schematic: D -- d[XIN]s -- Q, gate CK; a capacitor XCP (an nfet's
gate on Q, source and drain on VGND) holds Q against its routed neighbours (a routed
block without it lifted Q to 2.07 V while CK was at 0 V). Timer view: latch (enable CK, data D).
Q's contact is a double cut.
Size 3.22 x 2.72 um (SITE unithd).
One token at a time (udon_sc_hd__nrbl_stage.md, operating conditions).

<!-- devices: from the CDL by python -m characterization.datasheet_devices -->
## Devices

2 devices in cells/cdl/udon_sc_hd__nrbl_in.cdl (the hand-written schematic LVS compares the layout with), grouped by model, size (um) and gate net:

| model | size um | gate | count | instances |
|---|---|---|---|---|
| nfet_01v8_lvt | W 0.42 / L 0.15 | CK | 1 | XIN |
| nfet_01v8 | W 0.42 / L 1 | Q | 1 | XCP |

Ports no device connects to: VPB, VPWR.
<!-- /devices -->

Pin capacitance D / CK (fF), tt / ss / ff / ss_n40C_1v60: 0.47 / 0.55 | 0.50 / 0.55 | 0.43 / 0.57 | 0.50 / 0.55

CK rise -> Q rise to 50 % of Q's held level (ns), and that level (V), tt / ss / ff / ss_n40C_1v60: 0.71 ns, 1.344 V | 0.88 ns, 1.177 V | 0.61 ns, 1.461 V | 0.77 ns, 0.989 V

Used at the ends of the register of reports/nrbl.md (acceptance figures there and in
udon_sc_hd__nrbl_stage.md). Liberty: cells/views/lib/udon_sc_hd_nrbl__<corner>.lib (dont_use).
