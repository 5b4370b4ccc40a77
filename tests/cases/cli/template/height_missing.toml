# Row template of the sky130hs platform, lengths in um. The height is left out.

[kit]
pdk = "sky130A"
platform = "sky130hs"

[row]
site = "unit"
site_width = 0.48
grid = 0.005

# Pins are reached on the met1 tracks only, from access_low to access_high.
# No met1 x track meets a li1 track, so access is judged at any x on the grid.
[tracks.met1]
direction = "horizontal"
offset = 0.185
pitch = 0.37
access_low = 0.555
access_high = 2.775

[tracks.li1]
direction = "vertical"
offset = 0.24
pitch = 0.48

[rails.met1]
width = 0.49
vgnd_y = 0.0
vpwr_y = 3.33

[rails.li1]
width = 0.17
vgnd_y = 0.0
vpwr_y = 3.33
mcon_offset = 0.24
mcon_pitch = 0.48

[nwell]
bottom = 1.66
top = 3.52
overhang = 0.19

# Implant spans in y at the cell edges, including what the kit draws below
# VGND and above VPWR. The tap leaves 1.275 to 2.04 without implant.
[edges.logic]
cell = "sky130_fd_sc_hs__inv_1"
nsdm = [[-0.19, 1.66]]
psdm = [[1.66, 3.52]]

[edges.fill]
cell = "sky130_fd_sc_hs__fill_1"
nsdm = [[-0.19, 1.655]]
psdm = [[1.655, 3.52]]

[edges.tap]
cell = "sky130_fd_sc_hs__tapvpwrvgnd_1"
nsdm = [[-0.19, 0.19], [2.04, 3.14]]
psdm = [[0.19, 1.275], [3.14, 3.52]]

# The hs GDS has no 235/4 boundary, and its bounding boxes include the nwell
# overhang, so the cell outline is taken from areaid.sc.
[outline]
layer = "areaid.sc"
boundary = false

[taps]
master = "sky130_fd_sc_hs__tapvpwrvgnd_1"
pattern = "checkerboard"
distance = 14.0
width = 0.48
inner_pitch = 27.84
stagger = 13.92
end_pitch = 13.92
latchup = 15.0

[widest]
inner_sites = 57
inner_width = 27.36
end_sites = 28
end_width = 13.44

[access]
mcon_size = 0.17
enclosure_side = 0.03
enclosure_end = 0.06
met1_width = 0.14
met1_spacing = 0.14

# Spacing rules of the kit's KLayout deck for the layers that the edges rule
# reads. A shape within half of its layer's spacing of a cell side would meet
# a neighbour's shape closer than the rule allows. difftap is diff and tap.
[spacing]
nwell = 1.27
difftap = 0.27
poly = 0.21
nsdm = 0.38
psdm = 0.38
npc = 0.27
lvtn = 0.38
hvtp = 0.38
licon1 = 0.17
li1 = 0.17
mcon = 0.19
met1 = 0.14

[layers]
nwell = [64, 20]
diff = [65, 20]
tap = [65, 44]
poly = [66, 20]
licon1 = [66, 44]
li1 = [67, 20]
mcon = [67, 44]
met1 = [68, 20]
nsdm = [93, 44]
psdm = [94, 20]
npc = [95, 20]
lvtn = [125, 44]
hvtp = [78, 44]
"areaid.sc" = [81, 4]
"prBoundary.boundary" = [235, 4]
"li1.label" = [67, 5]
"li1.pin" = [67, 16]
"met1.label" = [68, 5]
"met1.pin" = [68, 16]
"nwell.label" = [64, 5]
"nwell.pin" = [64, 16]
"pwell.label" = [64, 59]
"pwell.pin" = [122, 16]
