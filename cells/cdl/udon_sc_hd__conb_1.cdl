* udon_sc_hd__conb_1: tie-high HI and tie-low LO. Hand-written.
* No gate on a rail: x is held low by an nfet diode and drives the HI pull-up;
* y is held high by a pfet diode and drives the LO pull-down.
* Ports: HI LO VGND VNB VPB VPWR
.subckt udon_sc_hd__conb_1 HI LO VGND VNB VPB VPWR
XND x x VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP HI x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPD y y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN LO y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
