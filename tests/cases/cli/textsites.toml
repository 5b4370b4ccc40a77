# inv_1 with its width as a string.
[library]
name = "hushqa_hs"
template = "template/sky130hs.toml"
site = "unit"

[[cell]]
name = "hushqa_hs__inv_1"
family = "inv"
drive = 1
sites = "3"
function = "!A"
inputs = ["A"]
outputs = ["Y"]
sleep = []
supplies = ["VGND", "VNB", "VPB", "VPWR"]
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
virtual_rails = []
legal = "1"
modes = ["active"]

[[cell]]
name = "hushqa_hs__inv_2"
family = "inv"
drive = 1
sites = 4
function = "!A"
inputs = ["A"]
outputs = ["Y"]
sleep = []
supplies = ["VGND", "VNB", "VPB", "VPWR"]
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
virtual_rails = []
legal = "1"
modes = ["active"]
