* udon_sc_hd__nrbl_end: final discharge transistor of the NRBL register. Hand-written.
* D is the node after the last stage (its SO: the last stage's reset gate); CK is the phase after the
* last stage's, which empties D so that the last stage's bootstrap capacitor is reset for the next token.
* Ports: D CK VGND VNB VPB VPWR
.subckt udon_sc_hd__nrbl_end D CK VGND VNB VPB VPWR
XEND D CK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
