Kit rules
=========

The kit catches what the usual tools miss in a row cell. ``hushqa check`` reads the GDS, LEF, CDL and Liberty of
each cell together with the library manifest and the row template, and runs the cell rules on each cell. On
hushqa_hs every finding fails the build. We also run the kit on the whole sky130_fd_sc_hs library from the
platform's GDS, LEF and typical Liberty, where findings are counted and reported but need not be zero.

===============  ====================================================================  ===========================
command          what it checks                                                        findings
===============  ====================================================================  ===========================
``make qa``      hushqa_hs: ``build/gds``, ``views/lef``, ``views/lib`` and the        any finding or rule not run
                 schematics in ``cells/`` as CDL                                       fails
``make qa-hs``   sky130_fd_sc_hs: the platform's GDS, merged LEF and tt_025C_1v80      counted
                 Liberty
===============  ====================================================================  ===========================

The four cell rules (grid, sites, views and access) are built. The rules that judge a cell against its neighbours
(edges, pairs, rails and taps) are not built yet, and this page describes their design in the future tense.

================================  ====================================================  ==============================
part                              where                                                 tests
================================  ====================================================  ==============================
row template                      ``template/sky130hs.toml``                            ``tests/test_template.py``
read-back from the platform       ``readback`` in ``hushqa/template.py``                ``tests/test_template.py``
LEF writer                        ``hushqa/draw/lef.py``, called by ``hushqa draw``     ``tests/test_lef.py``
inputs of a cell                  ``hushqa/check/inputs.py``, ``lefread.py``,           ``tests/test_check_inputs.py``,
                                  ``libscan.py``                                        ``tests/test_check_readers.py``
runner, reports and summary       ``hushqa/check/run.py``, ``report.py``,               ``tests/test_check_run.py``
                                  ``hushqa check`` in ``hushqa/cli.py``
grid, sites, views, access        ``hushqa/check/RULE.py``                              ``tests/test_check_RULE.py``
================================  ====================================================  ==============================

The read-back compares every number of the template with what the platform's files give (the technology LEF,
``make_tracks.tcl``, ``tapcell.tcl``, the layer map, and the kit's tap, fill and logic cells), so a wrong number
fails ``.venv/bin/python -m pytest tests/test_template.py``. Every figure of the row template on this page (rails,
tracks, implant edges, tap pitches, the widest cell and the access numbers) is read back by that run.

Verdicts and reports
--------------------

A rule ends in one of three verdicts: pass, fail with the places in um, or not run with the reason. A rule that
can't run on an input is not a pass. On hushqa_hs a rule that was not run fails the build as a finding does,
because nothing has been shown, and on the hs library it is counted in the summary. A rule that raises an error
fails its verdict with the error in the reason. An input that can't be read at all (a missing or garbled file, or a
cell absent from one of the views) stops the run with one line naming the file. The kit ships no Liberty for its
spacer and tap cells (LEF CLASS CORE SPACER and CORE WELLTAP), so for those 13 hs cells the Liberty is listed as
absent rather than missing.

The reports go to ``build/hushqa/LIBRARY/``. Each cell gets ``CELL.txt``, which lists every rule with its verdict,
its places and a few lines of what was read (the landing of each pin, say), and ``CELL.lyrdb``, a KLayout marker
database that opens on the cell's GDS with one category a rule. ``summary.txt`` counts passes, fails, findings and
verdicts not run by rule, groups the reasons for not running, lists the cells with findings, and gives the wall
time on the number of jobs used. The cells are checked side by side, one process a free core. ``hushqa check``
exits with 1 on any finding or verdict not run in hushqa_hs and prints the failing rules of each cell.

========  ============================================================================================
rule      what it holds
========  ============================================================================================
grid      Every GDS vertex and LEF coordinate lies on the 0.005 um grid.
sites     Width is a whole number of 0.48 um sites and at most 57 sites, and height is 3.33 um, in the GDS
          and the LEF alike.
views     LEF SIZE, PINs and OBS equal the GDS outline, pin shapes and other metal, layer by layer after
          merging. The ports of the GDS labels, LEF, CDL and Liberty are one set, and the Liberty area is
          the LEF's.
access    One set of mcon landings, one for each signal pin, with each mcon inside the pin's li1 and centred
          on a met1 track from 0.555 um to 2.775 um, at an x on the grid. The landings keep 0.14 um met1
          spacing to each other and to the rest of the cell's met1.
edges     (planned) The left and right edges, in N and FS, show the template's rails and nwell, implants that
          join one of the three kit edges without overlap or gap, and nothing else within half a spacing of
          the side.
pairs     (planned) Each ordered pair, side by side in N and FS rows and stacked across a shared rail at each
          overlapping site offset, has continuous rails and nwell, no nsdm over psdm, all diffusion inside its
          own implant, and no virtual rail meeting a shape of the other cell.
rails     (planned) No extracted net carries both a virtual rail and VPWR or VGND, and each rail and virtual
          rail of the manifest labels some net.
taps      (planned) In a placed block, all diffusion lies within 15 um of a tap of the same well.
========  ============================================================================================

Grid
----

The manufacturing grid of the technology LEF is 0.005 um. DRC reads only the GDS, so an off-grid LEF coordinate
(1.2475, say) is seen by no other tool. The rule in ``hushqa/check/grid.py`` reads every box, polygon (with its
holes) and path of the cell and of its children, each through the transformation of its placement. A vertex is on
the grid when both of its coordinates are whole multiples of the grid, and a path is also judged by its width. LEF
coordinates are every number of ORIGIN, SIZE, RECT and POLYGON. They are judged on their decimal text with Python's
``decimal`` module, because a float would put 1.2499999999 on the grid.

A finding in the GDS is placed as a box reaching one grid step around the vertex, with the layer in the note. A
finding in the LEF is placed on its RECT or POLYGON (or on the SIZE box), and the note gives the LEF line, the layer
and the pin or OBS. At most 50 places are listed, and the report lines count all of them with the numbers of
vertices and coordinates read.

Labels are read and counted but not judged, because a label draws nothing on a mask. The report lines give how many
labels lie off the grid, so a cell that places its labels on odd positions can still be seen. The rule needs only
the GDS and the LEF, so once the inputs are read it always runs.

``tests/test_check_grid.py`` builds its layouts in klayout.db, and its LEF cases are in ``tests/cases/check/grid``.
The database unit is 1 nm, so the least offset a vertex can have is 1 nm. A vertex 1 nm or 4 nm off fails, and one
moved by a whole step of 0.005 um is back on the grid and passes. The LEF coordinate 1.2475 fails and 1.250 passes.
The cases also cover children placed off the grid, arrays, paths, holes and the cap on places. Our five cells are
read from ``build/gds`` and pass, and the test is skipped with that reason when the folder is missing.

Sites
-----

The width comes from the areaid.sc outline in the GDS and from SIZE in the LEF. We don't use the bounding box,
because the hs GDS has no 235/4 boundary and its bounding boxes include the nwell overhang, which would put all hs
cells off the site grid. The rule in ``hushqa/check/sites.py`` passes the width and height of each view to
``check_width`` and ``check_height`` of the template module. The width must be a whole number of 0.48 um sites and
at most 57 sites, which is the widest cell that fits between two inner-row taps of the tap policy, so a 58-site cell
(27.84 um) fails although it is a whole number of sites. The height must be 3.33 um, and the LEF must name the
template's site (``unit``).

==================================  ================================================
finding                             place
==================================  ================================================
width not a whole number of sites   the outline or the SIZE box of that view
width over 57 sites                 the outline or the SIZE box of that view
height other than 3.33 um           the outline or the SIZE box of that view
LEF SITE other than ``unit``        the SIZE box
GDS and LEF widths differ           both, with the width in sites of each
==================================  ================================================

The report lines give the width of each view in sites. For srinv_1 both read 4.32 um, which is 4.32 / 0.48 = 9
sites. A GDS cell that does not hold exactly one areaid.sc shape, or whose one shape is not a box, can't be
measured, and a LEF macro without SIZE can't either. That part is then listed as not run with the reason (for
example "the GDS holds 0 areaid.sc shapes"), and the verdict is not run unless the other view fails.

``tests/test_check_sites.py`` builds its outlines in klayout.db and keeps its LEF cases in
``tests/cases/check/sites``. It checks 57 sites against 58, widths 0.005 um either side of 9 sites, heights 0.005 um
either side of 3.33 um, a width that differs between the views in both orders, a missing or L-shaped outline, a LEF
without SIZE or with another site, and our five cells from ``build/gds`` at the widths of the library manifest.

Views
-----

The LEF is written from the layout, but nothing else compares the two, and netgen compares devices rather than the
abstract. The views rule (``hushqa/check/views.py``, tested by ``tests/test_check_views.py``) holds the LEF, CDL
and Liberty of a cell against its GDS in five parts. Each layer is merged on both sides first, and every polygon of
the XOR of the two regions is a place whose note names the layer or pin and the view that has the extra metal.

========  ==========================================================================================
part      what must hold
========  ==========================================================================================
outline   The LEF SIZE, placed by its ORIGIN, equals the single areaid.sc box of the GDS.
pins      For each port with a LEF PIN and a GDS label on li1.label or met1.label, the PIN's shapes on
          li1 and on met1 equal the GDS polygons of that layer that hold a label of that name.
layers    On li1, met1 and every other template layer that the LEF draws (mcon), the LEF pins and OBS
          together equal the GDS layer.
ports     The GDS labels on every label layer of the template, the LEF pins, the CDL subcircuit ports,
          and the pins and pg_pins of each Liberty file give one port set.
area      The cell's area in each Liberty file is the LEF width times height, within 0.0001 um2.
========  ==========================================================================================

The metal layers are the ones that the row template gives tracks for (li1 and met1). A LEF layer that the template
does not name fails, and so do a PIN with shapes on a layer that carries no pin label, a metal label that lies on no
metal, and a LEF without SIZE. The area tolerance lies far below one site (1.5984 um2) and far above the rounding of
a printed area, because the hs Liberty gives 44.7552 um2 for a 13.44 um by 3.33 um cell, which is exact. A LEF pin
0.005 um narrower than its GDS pin fails, and so does a pin that is moved by one li1 track in the GDS and not in the
LEF.

A port that fewer than half of the views hold is reported as extra in each view that holds it, and any other port
that some view lacks is reported as missing from that view. Port and area findings are placed on the cell outline.

When a view is absent for a whole library (the kit ships no CDL for its hs cells, and no Liberty for its spacer and
tap cells), the comparisons with that view are listed as not run with the reason, and the other parts still run.
If nothing fails, the verdict is then not run, and the report lines say which parts passed. A failing part makes
the verdict fail. When the GDS holds no single areaid.sc box, the outline part is not run in the same way.

The body ports VPB and VNB need care. Our cells label them on the wells only and have no metal for them, so their
LEF has no PIN for them, while the kit's hs LEF draws both as 0.25 um met1 squares on the rails. The rule takes the
LEF's port set as the other views' set less the body ports where the GDS has no metal under their labels, and the
report line of the ports part names them. A port has metal when the GDS labels it on li1.label or met1.label. A
label on nwell.label or pwell.label gives it none, even where the label lies over a rail, because the rail is
VPWR's or VGND's.

The hs cells are held to the same rule. Their GDS labels VPB and VNB on the wells only, so the hs LEF's VPB and VNB
PINs are extra LEF ports, and each is a finding. The squares also reach 0.005 um past the 0.245 um half-rail, so
each leaves a met1 difference in the layers part. The tap cells that label VPB on met1 (tapvgnd_1 and tapvgnd2_1)
give VPB metal, so there VPB is an ordinary port and its square is pin metal that the GDS lacks.

Access
------

Pins are reached on the horizontal met1 tracks only, at y = 0.185 + 0.37 k um. The x positions of the met1 grid
(0.185 + 0.37 j) never coincide with a li1 track (0.24 + 0.48 i), so access is judged at any x on the 0.005 um
grid. The two outer tracks lie under the rails, which leaves the tracks from 0.555 um to 2.775 um. The rule is
``hushqa/check/access.py`` and its tests are in ``tests/test_check_access.py``.

The signal pins are the LEF pins whose USE is neither POWER nor GROUND, so SLP and SLPB are signal pins, while VPB
and VNB never are. A pin's li1 is read from the GDS, not the LEF: it is every merged li1 polygon that holds a
li1.label of the pin's name. A landing is an mcon centred on a track, at an x on the grid, lying inside the pin's
li1, together with the met1 pad that encloses it. The pad is the narrowest that the mcon enclosure rule allows,
0.23 um across and 0.29 um along, and the rule tries it both along x and along y. The numbers come from the
``[access]`` section of the row template and are read back from the technology LEF like the rest of the template.

================  ======  ==================================================================================
key               value   read back from
================  ======  ==================================================================================
mcon_size         0.17    WIDTH of LAYER mcon, and the mcon RECT of every li1-to-met1 VIA and VIARULE
enclosure_side    0.03    ENCLOSURE ABOVE of LAYER mcon, and the narrowest met1 enclosure of the VIAs and of
                          the VIARULEs (the centred via, 0.06 all round, is wider)
enclosure_end     0.06    as enclosure_side
met1_width        0.14    WIDTH of LAYER met1
met1_spacing      0.14    first entry of the met1 SPACINGTABLE
================  ======  ==================================================================================

Each pad must keep the met1 spacing to every other pad and to every met1 shape of the cell, rails included. The
spacing is measured as a Euclidean distance, so two pads whose corners face each other 0.1 um apart in x and in y
(0.141 um) keep it. A pin's own met1 is the exception. Met1 that sits on an mcon of the pin's li1, or that holds a
met1.label of its name, is the same net, so the pin's pad may touch it. That met1 still counts against the pads of
every other pin.

A pin that can be reached alone is not enough, because two pins may compete for the same room. Take two li1 pins,
A and B, 0.17 um wide and 0.17 um apart, each able to hold an mcon on the 1.295 um track only. The mcon centres are
0.34 um apart and the narrowest met1 landings are 0.23 um wide, which leaves 0.11 um between them against the
0.14 um met1 spacing. ``python3 benches/study/review_geometry.py`` builds this case in klayout.db and finds one met1
spacing marker between the two landings. The rule therefore looks for one choice of landings, one per signal pin,
that keeps the spacing everywhere, and the cell fails when no such choice exists. The tests build this pair, which
fails, and the same pins 0.20 um apart, which pass with both pads along y and exactly 0.14 um between them.

On a track, the x positions where the mcon fits in the li1 and the pad clears the cell's met1 form a few closed
spans. The rule does not try every grid point of a span. It starts from the two ends of each span and adds, for
every landing it has, the first grid x of each other pin that clears that landing on the right. This is exact.
Slide the pads of any working choice to the left, one grid step at a time, for as long as the choice still works,
and every pad comes to rest either at the left end of its span or just clear of a pad to its left that is at rest
in the same way, and the rule has made every such position. The tests also judge 100 random rows of pins with
these candidates and with every grid point of every span, and the verdicts agree.

A pin with a landing that clashes with no other pin's landings takes it. The pins left over are split into groups
that clash with each other, and each group is searched by backtracking, taking first the pin with the fewest
landings left and breaking ties by name, so the order in which the pins are given does not matter. When a group
has no choice, pins are dropped from it one at a time for as long as the rest still can't be placed, and the pins
that remain are reported together. The search is limited to 20,000 steps, counting the landings made and the
landings tried. A cell that reaches the limit fails as undecided and is never passed. No cell of the hs library
needs more than 719 steps.

A passing cell reports the landing of every pin, such as ``A: mcon at x 2.390, y 1.295 um, pad along x, 0.290 x
0.230 um`` for srinv_1, whose A is li1 from 2.305 um to 2.475 um in x and from 1.160 um to 1.490 um in y. A
failing cell reports one place for each of these findings.

====================  ==========================================================================================
place                 finding
====================  ==========================================================================================
the pin's LEF shapes  no li1 holds a li1.label of the pin (noting a pin labelled on met1 only)
the pin's li1         its li1 holds no mcon centred on a track from 0.555 um to 2.775 um
the pin's li1         every mcon that its li1 holds has a pad within 0.14 um of the cell's met1
the group's li1       no choice of landings for the group keeps the met1 spacing between the pads
every searched li1    the search stopped at its limit, and the cell is undecided
====================  ==========================================================================================

On srinv_1 the rule places A, SLP and SLPB on the 1.295 um track at x = 2.390, 1.280 and 0.600 um, at least
0.68 um apart, so the 0.29 um pads leave 0.39 um between them. Y runs as a vertical strip across several tracks
and lands at (2.730, 2.035), between the met1 bars that join the virtual rails on the 0.555 um and 2.775 um
tracks. All five of our cells pass. A cell with no signal pins (the tap and fill cells) is listed as not run,
with the reason, because there is nothing to reach.

The hs library labels some pins on met1 only. Their LEF pins are met1 straps that join several li1 islands, so
the pin is reached on its met1, but the rule finds no li1 for it and fails it. This is a limit of the rule, not a
fault of those cells.

The hs library
--------------

``make qa-hs`` ran the four cell rules on all 390 cells of sky130_fd_sc_hs. Our five cells give no finding in
``make qa``. The kit's cells give these findings (``build/hushqa/sky130_fd_sc_hs/summary.txt``, run of
``make qa-hs`` at the commit that added this table).

======  ======  ======  ========  =======
rule    passed  failed  findings  not run
======  ======  ======  ========  =======
grid    390     0       0         0
sites   390     0       0         0
views   0       386     1970      4
access  332     43      45        15
======  ======  ======  ========  =======

Each kind of finding was looked at on the layout of an example cell.

==========================================  =====  ====================================================================
finding                                     count  what it is
==========================================  =====  ====================================================================
views: VPB and VNB extra in the LEF          768   The kit's LEF draws the body ports as 0.25 um met1 squares, while
                                                   its GDS labels them on the wells only (a2111o_1). An oddity of the
                                                   kit's cells.
views: met1 in the LEF and not the GDS       770   The same squares reach 0.005 um past the 0.245 um half-rail
                                                   (a2111o_1, 0.000 to 0.250 by 0.245 to 0.250). An oddity of the
                                                   kit's cells.
views: li1 of the LEF and GDS differ         414   In 15 cells (the reset flops, decap_4 and decap_8) the LEF OBS or
                                                   PIN li1 does not follow the GDS, for example dfrbp_2 at 1.645 to
                                                   1.975 by 0.350 to 0.465. An oddity of the kit's cells.
views: li1 pin metal the GDS lacks            15   In 9 cells, mostly the CLK pins of the reset flops (dfrbp_1 CLK at
                                                   1.810 to 2.045 by 1.640 to 1.695). The same oddity as above.
views: VPB pin metal the GDS lacks             2   tapvgnd_1 and tapvgnd2_1 label VPB on a met1 pad, and their LEF PIN
                                                   VPB also holds the square on the VPWR rail. An oddity of the kit's
                                                   cells.
views: Liberty area differs                    1   diode_2 gives 2.5024 um2 where its LEF is 0.96 by 3.33 um
                                                   (3.1968 um2). An oddity of the kit's Liberty.
access: pin labelled on met1 only             44   In 42 cells (SET_B, RESET_B and some outputs of the large
                                                   inverters) the pin is a met1 strap joining li1 islands, so the pin
                                                   is reached on its own met1. A limit of the rule, which looks only for
                                                   landings on li1, and an open item of the kit.
access: every landing too close to met1        1   xor3_1 B holds an mcon on the 1.665 um track only, under a met1
                                                   route of another net, so no pad can be placed. An oddity of the
                                                   kit's cell.
==========================================  =====  ====================================================================

The CDL comparison of the views rule was not run on any hs cell, because the platform ships no CDL for
sky130_fd_sc_hs, and the Liberty comparisons were not run on its 13 spacer and tap cells. Four tap cells have no
other views finding, so their views verdict is not run. The access rule was not run on the 15 decap, fill,
fill_diode and tap cells, which have no signal pins. Grid read 284,156 GDS vertices and 127,016 LEF coordinates of
the hs library and found none off the grid. Labels are not judged, and 1,554 of the 5,248 hs labels lie 3 nm off
the grid in y, at the middle of the rail pins.

``make qa-hs`` took 3.3 s to 5.6 s of wall time on 8 cores and 5.6 s to 6.4 s on two (``taskset -c 0,1``), of
which reading the platform's views took 2.2 s to 4.3 s, most of it the scan of the 72 MB Liberty. The times were
taken on this machine while other work ran, which is why they spread.

Edges
-----

A one-cell DRC does not see a neighbour, so each side of the cell will be held to what a neighbour can rely on. The
side must show the template's met1 and li1 rails and its nwell, and its implants must join one of the three kit
edges. These differ. Logic cells switch from nsdm to psdm at 1.66 um and fill cells at 1.655 um, while the tap cell
has psdm from 0.19 um to 1.275 um, no implant up to 2.04 um and nsdm from there to 3.14 um. Any other shape within
half of its layer's spacing rule of the side is a finding. The rule needs only the GDS and the template, so once
the inputs are read it will always run.

Pairs
-----

No deck builds the pairs, so the rule will build them. The ordered pairs are those of the library under check, and
for hushqa_hs also each of our cells with the kit's tap, fill and logic cells. Each pair will be placed side by side
in an N row and in an FS row, and stacked across a shared rail. At each junction the merged layout must have
continuous rails and nwell, no nsdm over psdm, all diffusion inside its own implant, and no virtual rail of either
cell meeting a shape of the other.

Side-by-side pairs will be judged by edge class. Two cells whose sides hold the same rails, nwell and implants
within 0.2 um of the side behave alike at a junction, so one class pair stands for all of its cell pairs. The
design review of the plan counted 33 left and 17 right classes among the 390 hs cells, about 561 class pairs in
place of 152,100 ordered pairs in each arrangement (Design review, case 10). No command in this repository repeats
that count yet, and the kit's summary will print it. A per-pair row will be written only for a failing class, and
a cell with any other shape near its side will be checked pair by pair.

Stacked pairs can't be classed by their sides, because the sides say nothing about the shared rail. Consider a cell
with an nwell notch at its top, from x = 2.0 um to 3.3 um and y = 3.0 um to 3.52 um. It is legal alone, since the
notch is 1.3 um wide against the 1.27 um nwell spacing. Stacked under an FS cell whose nwell starts at y = 3.14 um,
it leaves a closed gap 0.14 um high. ``python3 benches/study/review_geometry.py`` finds no nwell spacing marker on
the notched cell alone and two, around one closed hole, under the FS cell. Its sides are a plain cell's, so a side
class would let the plain cell stand in for it. A stacked pair will therefore be classed by the whole top edge
(across VPWR) or bottom edge (across VGND) of each cell, to a depth of 1.27 um, which is the nwell spacing and the
largest spacing rule of the layers involved. Stacked cells can also meet at any site offset, so each class pair
will be checked at all offsets at which the two cells overlap. srinv_1 and slpinv_1, which ``hushqa draw`` reports
at 9 and 24 sites, overlap at 32 offsets.

The virtual-rail part will be listed as not run for a pair of kit cells, which have no virtual rails. A cell whose
width is not a whole number of sites has no defined offsets, so its stacked pairs will be listed as not run with
that reason.

Rails
-----

The virtual rails VVPWR and VVGND must not join VPWR or VGND, and no other tool knows which nets they are. The rule
will extract each cell with klayout.db's LayoutToNetlist on the sky130 stack with its MOS device extraction, so a
transistor's source and drain are separate nets (diff minus poly). Taps connect on their own, poly reaches li1
through licon and li1 reaches met1 through mcon. A net that carries two labels is named after both
(``VGND,VVGND``), which is why the rule will read all labels of all nets instead of looking a net up by name. A
look-up by name returns nothing for such a net and would pass the short it is meant to catch.

A net that carries a virtual rail of the manifest together with VPWR or VGND will fail, and so will a rail or
virtual rail of the manifest that labels no net. In a clean srinv_1, VVPWR and VVGND each label a separate net. A
cell without a manifest entry (any hs cell) will be listed as not run, because its virtual rails are unknown.

Taps
----

Our cells are tapless, so the latch-up rule can only be judged once the block is placed. ``tapcell -distance 14``
places sky130_fd_sc_hs__tapvpwrvgnd_1 in a checkerboard, 27.84 um apart in inner rows and staggered by 13.92 um
from row to row, and 13.92 um apart in the end rows. The rule will read the placed block and measure each diffusion
against the nearest tap of the same well, with a limit of 15 um. The design review of the plan put the worst
distance in a clean block at about 14.1 um (Design review, case 4), and the tap fault is to remove enough taps from
the placed block to leave some diffusion about 22 um from a tap. Neither distance has been measured on a placed
block yet, because there is none. Without a placed block the rule will be listed as not run with that reason.

Second opinion
--------------

The pairs rule will judge junctions by edge class, so we hold it against a tool that knows nothing of classes, the
PDK's KLayout deck (sky130A_mr, release 2024.2.11_01.09). ``PYTHONPATH=. .venv/bin/python
benches/study/pairs_deck.py`` draws 40 hs cells with ``random.Random(12).sample`` from the 390 sorted cell names
of the platform GDS and sorts them, so the draw starts with a2111o_1, a2111oi_4 and a211oi_1. Every ordered pair
of these cells, each cell with itself included, is placed side by side in an N row and in an FS row, which gives
1,600 pairs in each arrangement. In an FS row both cells are mirrored about the middle of the row. The pairs go
into one GDS in ``build/pairs_deck/`` that places the hs cells from the platform GDS as cell references.

Each pair gets a slot of 33.6 um by 9.99 um, so the bounding boxes of two pairs stay at least 3.27 um apart in x
and y. That is 2 um plus the nwell spacing (nwell.2a, 1.27 um), which the script reads from the deck's rule text
as the largest spacing rule of the layers the cells draw. The deck runs in batch mode on one thread
(``-rd thr=1``) with its front-end, back-end and off-grid groups switched on and its floating-metal and seal-ring
groups off, because neither applies to a row cell.

A deck marker is a junction marker when it reaches within 1.27 um of the junction line of its pair, on either
side, and neither cell alone shows it. To find what the cells show alone, the script runs the deck a second time
on the 40 cells, each alone in an N row and in an FS row, and a marker in a pair counts as the cell's own when the
same rule marks the same box relative to that cell in the same arrangement. A marker away from every junction
that the cells alone don't show is listed on its own, because it would mean the window is too narrow.

============================================  ==================================
result                                        figure
============================================  ==================================
deck markers on the 40 cells alone            0
deck markers on the 3,200 pairs               0
junction markers in N rows, FS rows           0, 0
failing ordered pairs                         0
deck wall time on the pairs, one thread       17.1 s (15.2 s by the deck's log)
deck wall time on the cells alone             5.2 s
============================================  ==================================

The deck's own time is its last ``Total elapsed`` line, and the rest of the wall time is KLayout starting and
reading the deck. The wall time also depends on the load of the machine, which other jobs share.
``benches/study/pairs_deck.txt`` holds the report of the run in the table.

A clean array could also come from a deck that never sees the junctions, so the script builds a control array
with a 0.1 um gap between the two cells of every pair and fails when the deck finds nothing there. On the control
the deck gives 22,088 junction markers in all 3,200 pairs (li.3 and m1.2 6,400 each, nsdm.1 and psdm.1 3,200 each
and npc.2 2,888), and no marker lands away from a junction. Note that the deck sees these broken rails only
because the gap is narrower than the li1 and met1 spacing. A rail cut wider than the spacing rule gives no deck
marker at all, which is why the pairs rule will check rail continuity itself.

The junction markers are written with their pair, arrangement and rule to
``build/pairs_deck/junction_markers.json``. ``compare`` in the script takes the kit's failing ordered pairs as
(first, second, arrangement) and returns the markers whose pair is among them and those whose pair is not, and
every marker of the second kind is a junction the kit misses. The comparison with the kit's pair classes is to be
run once the pairs rule exists. With no junction marker from the deck on these 40 cells, it can show no miss on
them.

``tests/test_pairs_deck.py`` doesn't run the PDK's deck. It builds the array of three made-up cells (nine pairs in
each arrangement at their places, every two pairs at least the clearance apart, FS cells mirrored), places markers
just inside and just outside a junction window of a pair in both orders, draws the 40 cells from the platform GDS
and names the first three, runs ``compare`` on made-up markers and pairs, and reads a missing, a garbled, a text and
an empty marker database, each of which must fail. A deck that stops, or a log without its ``Total elapsed`` line,
also fails the run.

Tests
-----

Each of the four cell rules has a case just past each of its limits, unequal values in both orders wherever it
picks a worst or counts, and a missing or garbled input, which must fail. The readers are tested on a missing and a
garbled GDS, LEF, CDL and Liberty, on a cell absent from one view, and on a template naming the kit nokit, each of
which stops the run with one line naming the file. Each kind of count or distance that these rules report is
compared at one point with a hand calculation (the width of srinv_1 in sites, a count of off-grid vertices, the area
of srinv_1 and the landing of its A). The rules still to come will get the same cases, and the notched cell stacked
under an FS cell of the Pairs section will become a test input that must fail pairs.

The fault of a pin moved off its li1 track in the GDS but not in the LEF is a ``[[fault]]`` entry of the sign-off
configuration. Its build step (``tests/faults/move_pin.py``) moves the li1 and label of srinv_1's A one li1 pitch
(0.48 um) to the left in ``build/gds``, and ``make qa`` must then fail on the views rule. The access rule reads the
GDS alone and still finds a landing for the moved pin, so it passes.
