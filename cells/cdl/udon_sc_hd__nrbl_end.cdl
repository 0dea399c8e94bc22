* udon_sc_hd__nrbl_end: end of the NRBL register, on the last stage's SO node. Hand-written.
* D is the last stage's SO (the boot node a next stage would have). Inside the register that node is the
* next stage's boot node: held by its Cb and bootstrapped, it keeps the stage's reset device on through the
* next phase, which empties the stage's own boot node. Here a small capacitor holds D through that phase
* (without it D is coupled down as the last output falls, and the last stage fires again), and R (the serial
* input) empties D when the next token is loaded (held, D would keep the last stage's reset on and block the
* next token). reports/nrbl_end.md gives the study (overlap sweep, two tokens).
*   Reset: drain D, gate R, source VGND.   Capacitor: nfet_01v8 gate on D, source and drain on VGND.
* Ports: D R VGND VNB VPB VPWR
.subckt udon_sc_hd__nrbl_end D R VGND VNB VPB VPWR
XRS D R VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCP VGND D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
.ends
