* hushqa_hs__srinv_1 that is not flat
.subckt hushqa_hs__srinv_1 A SLP SLPB VGND VNB VPB VPWR Y
X0 Y A VVGND VNB inner
.ends
.subckt inner D G S B
X1 D G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
