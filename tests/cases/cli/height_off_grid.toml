# A template whose row height is off the grid.
[library]
name = "hushqa_hs"
template = "tests/cases/cli/template/height_off_grid.toml"
site = "unit"

[[cell]]
name = "hushqa_hs__inv_1"
family = "inv"
drive = 1
sites = 3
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
