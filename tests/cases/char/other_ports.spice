* hushqa_hs__srinv_1 without its SLPB port
.subckt hushqa_hs__srinv_1 A SLP VGND VNB VPB VPWR Y
X0 Y A VVGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
