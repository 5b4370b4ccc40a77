* hushqa_hs__srinv_1: state-retention inverter
.subckt hushqa_hs__srinv_1 A SLP SLPB VGND VNB VPB VPWR Y
* header: pfet on while SLP is low (two fingers), nfet on while SLPB is high
XPH1 VVPWR SLP VPWR VPB sky130_fd_pr__pfet_01v8 w=1.13 l=0.15
XPH2 VVPWR SLP VPWR VPB sky130_fd_pr__pfet_01v8 w=1.13 l=0.15
XNH VPWR SLPB VVPWR VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* footer: a long high-threshold pfet, to keep its gate-induced drain leakage out of deep sleep
XNF VVGND SLPB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPF VGND SLP VVGND VPB sky130_fd_pr__pfet_01v8_hvt w=1.09 l=0.25
* inverter between the virtual rails
XP Y A VVPWR VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
XN Y A VVGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
