# Manifest for the small layouts of the LEF writer tests.
[library]
name = "hushqa_hs"
template = "template/sky130hs.toml"
site = "unit"

[[cell]]
name = "hushqa_hs__pads_1"
family = "pads"
drive = 1
sites = 4
function = "!A"
inputs = ["A"]
outputs = ["Y"]
sleep = ["SLP", "SLPB"]
supplies = ["VGND", "VNB", "VPB", "VPWR"]
ports = ["A", "SLP", "SLPB", "VGND", "VNB", "VPB", "VPWR", "Y"]
virtual_rails = ["VVPWR", "VVGND"]
legal = "SLP ^ SLPB"
modes = ["active", "deep_sleep"]
