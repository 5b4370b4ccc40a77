* hushqa_hs__srinv_2: state-retention inverter, twice the drive of srinv_1
.subckt hushqa_hs__srinv_2 A SLP SLPB VGND VNB VPB VPWR Y
* header: pfet on while SLP is low (four fingers), nfet on while SLPB is high
XPH1 VVPWR SLP VPWR VPB sky130_fd_pr__pfet_01v8 w=1.13 l=0.15
XPH2 VVPWR SLP VPWR VPB sky130_fd_pr__pfet_01v8 w=1.13 l=0.15
XPH3 VVPWR SLP VPWR VPB sky130_fd_pr__pfet_01v8 w=1.13 l=0.15
XPH4 VVPWR SLP VPWR VPB sky130_fd_pr__pfet_01v8 w=1.13 l=0.15
XNH VPWR SLPB VVPWR VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* footer: two nfet fingers, and a long high-threshold pfet against gate-induced drain leakage in deep sleep
XNF1 VVGND SLPB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNF2 VVGND SLPB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPF VGND SLP VVGND VPB sky130_fd_pr__pfet_01v8_hvt w=1.09 l=0.25
* inverter between the virtual rails, two fingers each
XP1 Y A VVPWR VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
XP2 Y A VVPWR VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
XN1 Y A VVGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y A VVGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
