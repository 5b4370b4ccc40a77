* hushqa_hs__slpinv_1: novel sleepy inverter, reduced swing
.subckt hushqa_hs__slpinv_1 A SLP SLPB VGND VNB VPB VPWR Y
* sleep devices, which pass only the weak level: sixteen nfet fingers, three pfet fingers
XNSLP1 VPWR SLPB VVPWR VNB sky130_fd_pr__nfet_01v8_lvt w=0.68 l=0.15
XNSLP2 VPWR SLPB VVPWR VNB sky130_fd_pr__nfet_01v8_lvt w=0.68 l=0.15
XNSLP3 VPWR SLPB VVPWR VNB sky130_fd_pr__nfet_01v8_lvt w=0.68 l=0.15
XNSLP4 VPWR SLPB VVPWR VNB sky130_fd_pr__nfet_01v8_lvt w=0.68 l=0.15
XNSLP5 VPWR SLPB VVPWR VNB sky130_fd_pr__nfet_01v8_lvt w=0.68 l=0.15
XNSLP6 VPWR SLPB VVPWR VNB sky130_fd_pr__nfet_01v8_lvt w=0.68 l=0.15
XNSLP7 VPWR SLPB VVPWR VNB sky130_fd_pr__nfet_01v8_lvt w=0.68 l=0.15
XNSLP8 VPWR SLPB VVPWR VNB sky130_fd_pr__nfet_01v8_lvt w=0.68 l=0.15
XNSLP9 VPWR SLPB VVPWR VNB sky130_fd_pr__nfet_01v8_lvt w=0.68 l=0.15
XNSLP10 VPWR SLPB VVPWR VNB sky130_fd_pr__nfet_01v8_lvt w=0.68 l=0.15
XNSLP11 VPWR SLPB VVPWR VNB sky130_fd_pr__nfet_01v8_lvt w=0.68 l=0.15
XNSLP12 VPWR SLPB VVPWR VNB sky130_fd_pr__nfet_01v8_lvt w=0.68 l=0.15
XNSLP13 VPWR SLPB VVPWR VNB sky130_fd_pr__nfet_01v8_lvt w=0.68 l=0.15
XNSLP14 VPWR SLPB VVPWR VNB sky130_fd_pr__nfet_01v8_lvt w=0.68 l=0.15
XNSLP15 VPWR SLPB VVPWR VNB sky130_fd_pr__nfet_01v8_lvt w=0.68 l=0.15
XNSLP16 VPWR SLPB VVPWR VNB sky130_fd_pr__nfet_01v8_lvt w=0.68 l=0.15
XPSLP1 VVGND SLP VGND VPB sky130_fd_pr__pfet_01v8_lvt w=1.09 l=0.35
XPSLP2 VVGND SLP VGND VPB sky130_fd_pr__pfet_01v8_lvt w=1.09 l=0.35
XPSLP3 VVGND SLP VGND VPB sky130_fd_pr__pfet_01v8_lvt w=1.09 l=0.35
* inverter between the virtual rails, small to keep the load on the virtual rails light
XP1 Y A VVPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP2 Y A VVPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN Y A VVGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
