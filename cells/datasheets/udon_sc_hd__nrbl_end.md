# udon_sc_hd__nrbl_end

Final discharge transistor of the NRBL register: D is the node after the last stage (the
last stage's SO, its reset gate); CK, the phase after the last stage's, empties it so that
the last bootstrap capacitor is reset for the next token. Schematic: D -- d[nfet]s -- VGND,
gate CK. No output; D and CK are loads only.
Size 1.38 x 2.72 um (SITE unithd). One nfet_01v8 W 0.42 / L 0.15; no supply.
Hand-written schematic: cells/cdl/udon_sc_hd__nrbl_end.cdl.

Pin capacitance D / CK (fF), tt / ss / ff: 0.54 / 0.57 | 0.57 / 0.57 | 0.49 / 0.58

Used at the ends of the register of reports/nrbl.md (acceptance figures there and in
udon_sc_hd__nrbl_stage.md). Liberty: cells/views/lib/udon_sc_hd_nrbl__<corner>.lib (dont_use).
