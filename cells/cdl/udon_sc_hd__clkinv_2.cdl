* udon_sc_hd__clkinv_2: Y = !A, two fingers, narrow nfets for balanced edges. Hand-written.
* Ports: A Y VGND VNB VPB VPWR
.subckt udon_sc_hd__clkinv_2 A Y VGND VNB VPB VPWR
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
