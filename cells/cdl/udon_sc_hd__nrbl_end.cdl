* udon_sc_hd__nrbl_end: final discharge transistor of the NRBL register. Hand-written.
* D is the last stage's boot node, S the previous stage's output Q, CK the phase opposite the last stage's
* clock (the previous stage's clock). In the previous stage's phase S is high: it only helps charge D; in
* the last stage's phase CK is low and D bootstraps freely; in the phase after, S has been discharged and
* D is emptied, so that the last stage's bootstrap capacitor is reset and the stage does not fire again.
* Ports: D CK S VGND VNB VPB VPWR
.subckt udon_sc_hd__nrbl_end D CK S VGND VNB VPB VPWR
XEND D CK S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
