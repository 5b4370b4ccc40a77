# The first two cells of cells/library.toml, whose hand-made Liberty files are in lib/
[library]
name = "hushqa_hs"
template = "template/sky130hs.toml"
site = "unit"

# slpinv_1's output never reaches 20 % or 80 % of the supply, so it has a library of its own with its slews
# measured inside its swing
[[liberty]]
name = "hushqa_hs_rs"
slew_pct = [30, 60]
reason = "the reduced swing of slpinv_1, whose levels 10 ns after an edge lie near 20 % and 70 % of the supply"

[[cell]]
name = "hushqa_hs__slpinv_1"
family = "slpinv"
drive = 1
sites = 24
function = "!A"
inputs = ["A"]
outputs = ["Y"]
sleep = ["SLP", "SLPB"]
supplies = ["VGND", "VNB", "VPB", "VPWR"]
ports = ["A", "SLP", "SLPB", "VGND", "VNB", "VPB", "VPWR", "Y"]
virtual_rails = ["VVPWR", "VVGND"]
legal = "SLP ^ SLPB"
three_state = "SLP & !SLPB"
modes = ["active", "deep_sleep"]
liberty = "hushqa_hs_rs"
# stated swing of Y 10 ns after an input edge, as a share of the supply: highest low, lowest high
levels = { Y = [0.25, 0.65] }
step_ns = 10
# Its tables stop at this load, spaced as the kit's: at ss, from about 0.03 pF on, Y no longer crosses 30 % and
# 60 % of the supply within step_ns.
max_load_pf = 0.01854

[[cell]]
name = "hushqa_hs__srinv_1"
family = "srinv"
drive = 1
sites = 9
function = "!A"
inputs = ["A"]
outputs = ["Y"]
sleep = ["SLP", "SLPB"]
supplies = ["VGND", "VNB", "VPB", "VPWR"]
ports = ["A", "SLP", "SLPB", "VGND", "VNB", "VPB", "VPWR", "Y"]
virtual_rails = ["VVPWR", "VVGND"]
legal = "SLP ^ SLPB"
three_state = "SLP & !SLPB"
modes = ["active", "deep_sleep", "retain1", "retain0"]
# In a retention mode Y follows A to the mode's strong rail and is unknown at the weak one.
retention = "follows"
# full swing: highest low and lowest high as a share of the supply, in the active mode and at the level that a
# retention mode drives from its strong rail
levels = { Y = [0.1, 0.9] }
