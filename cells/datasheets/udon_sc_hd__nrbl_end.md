# udon_sc_hd__nrbl_end

Final discharge transistor of the NRBL register: D is the last stage's boot node, S the
previous stage's output Q, CK the previous stage's phase. In that phase S is high and only
helps charge D; in the last stage's phase CK is low and D bootstraps; in the phase after, S
has been discharged and D is emptied: the last bootstrap capacitor is reset and the last
stage does not fire again. Schematic: D -- d[nfet]s -- S, gate CK. No output; D, CK and S
are loads only (D carries the bootstrapped level, see the stage sheet).
Size 1.38 x 2.72 um (SITE unithd). One nfet_01v8 W 0.42 / L 0.15; no supply.
Hand-written schematic: cells/cdl/udon_sc_hd__nrbl_end.cdl.

Pin capacitance D / CK (fF), tt / ss / ff: 0.54 / 0.57 | 0.58 / 0.57 | 0.49 / 0.57

Used at the ends of the register of reports/nrbl.md (acceptance figures there and in
udon_sc_hd__nrbl_stage.md). Liberty: cells/views/lib/udon_sc_hd_nrbl__<corner>.lib (dont_use).
