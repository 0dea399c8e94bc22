* udon_sc_hd__nrbl_stage_mirrored: the stage drawn for the other phase (its clock pins exchanged in the row), one stage of the NRBL serial-to-parallel register (Lee, Al-Sarawi, Abbott,
* Electronics Letters 2003, Fig. 1). Hand-written. No DC supply: the stage runs from its clocks.
*   D   boot node of this stage (enable gate; charged by the previous stage's pass device or nrbl_in)
*   Q   parallel output (enable source)         SO  boot node of the next stage (pass source)
*   CK  this stage's clock (enable drain)       CKB the other phase (discharge gate)
* Enable:    drain CK, gate D, source Q.   Bootstrap Cb: nfet_01v8 gate on D, source/drain on Q.
* Pass:      diode, gate = drain = Q, source SO (a threshold drop; off once Q falls).
* Reset:     drain D, gate SO, source Q (shorts Cb once Q is 2 Vt below the clock).
* Discharge: drain Q, gate CKB, source VGND.   VPWR/VPB only carry the row's rail and nwell.
* Ports: D CK CKB Q SO VGND VNB VPB VPWR
.subckt udon_sc_hd__nrbl_stage_mirrored D CK CKB Q SO VGND VNB VPB VPWR
XEN CK D Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCB Q D Q VNB sky130_fd_pr__nfet_01v8 w=0.65 l=5.5
XPA Q Q SO VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRS D SO Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDI Q CKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
