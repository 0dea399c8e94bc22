* udon_sc_hd__clkbuf_4: X = A. Stage 1 (one finger) A -> n1, stage 2 (four fingers) n1 -> X;
* narrow nfets for balanced edges. Hand-written.
* Ports: A X VGND VNB VPB VPWR
.subckt udon_sc_hd__clkbuf_4 A X VGND VNB VPB VPWR
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP4 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
