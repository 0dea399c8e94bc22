* udon_sc_hd__nrbl_in: input clocking transistor of the NRBL register. Hand-written.
* Passes the serial input D to the first stage's boot node Q while CK (the phase before stage 1) is high.
* Ports: D CK Q VGND VNB VPB VPWR
.subckt udon_sc_hd__nrbl_in D CK Q VGND VNB VPB VPWR
XIN D CK Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
