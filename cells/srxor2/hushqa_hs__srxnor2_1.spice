* hushqa_hs__srxnor2_1: state-retention XNOR
.subckt hushqa_hs__srxnor2_1 A B SLP SLPB VGND VNB VPB VPWR Y
* header: pfet on while SLP is low (two fingers), nfet on while SLPB is high
XPH1 VVPWR SLP VPWR VPB sky130_fd_pr__pfet_01v8 w=1.13 l=0.15
XPH2 VVPWR SLP VPWR VPB sky130_fd_pr__pfet_01v8 w=1.13 l=0.15
XNH VPWR SLPB VVPWR VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* footer: nfet on while SLPB is high, long high-threshold pfet on while SLP is low
XNF VVGND SLPB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPF VGND SLP VVGND VPB sky130_fd_pr__pfet_01v8_hvt w=1.09 l=0.25
* input inverters
XPIA AN A VVPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XNIA AN A VVGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPIB BN B VVPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XNIB BN B VVGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* pull-up: Y high through AN low and BN low, or A low and B low
XPU1 UP1 AN VVPWR VPB sky130_fd_pr__pfet_01v8 w=1.22 l=0.15
XPU2 Y BN UP1 VPB sky130_fd_pr__pfet_01v8 w=1.22 l=0.15
XPU3 Y A UP2 VPB sky130_fd_pr__pfet_01v8 w=1.22 l=0.15
XPU4 UP2 B VVPWR VPB sky130_fd_pr__pfet_01v8 w=1.22 l=0.15
* pull-down: Y low through AN and B high, or BN and A high
XND1 Y AN DN1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XND2 DN1 B VVGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XND3 Y BN DN2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XND4 DN2 A VVGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
