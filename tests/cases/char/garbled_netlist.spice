* hushqa_hs__srinv_1 with a line that is no netlist line
.subckt hushqa_hs__srinv_1 A SLP SLPB VGND VNB VPB VPWR Y
X0 Y A VVGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VVPWR VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
Rw0 A A__t0 150.2
this is not spice
.ends
