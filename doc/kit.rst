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

Six rules judge one cell at a time (grid, sites, views, access, edges and rails), the pairs rule judges every
ordered pair of the library, and on our own library the taps rule judges the routed block. ``make qa`` runs all of
them on hushqa_hs, and ``make qa-hs`` runs all but taps on the hs library.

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
grid, sites, views, access,       ``hushqa/check/RULE.py``                              ``tests/test_check_RULE.py``
edges, rails, taps
pairs                             ``hushqa/check/pairs.py`` and ``junction.py``         ``tests/test_check_pairs.py``
faults                            ``tests/faults/``, entries of the sign-off            ``tests/test_check_*.py``
                                  configuration
second opinion of the pairs       ``benches/study/pairs_deck.py``                       ``tests/test_pairs_deck.py``
================================  ====================================================  ==============================

The read-back compares every number of the template with what the platform's files give (the technology LEF,
``make_tracks.tcl``, ``tapcell.tcl``, the layer map, and the kit's tap, fill and logic cells), so a wrong number
fails ``.venv/bin/python -m pytest tests/test_template.py``. Every figure of the row template on this page (rails,
tracks, implant edges, tap pitches, the widest cell, the access numbers and the spacings) is read back by that run.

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
verdicts not run by rule, groups the reasons for not running, gives the class and pair counts of the pairs rule
and the taps verdict of the block, lists the cells with findings, and gives the wall time of each stage on the
number of jobs used. ``pairs.txt`` has one row for each failing class pair, naming a representative pair, its
arrangement, the number of ordered pairs it stands for and the places. On our library ``block.txt`` gives the
taps verdict with its worst distance, and ``block.lyrdb`` holds its places on the block's GDS. The cells and the
junctions are checked side by side, one process a free core. ``hushqa check`` exits with 1 on any finding or
verdict not run in hushqa_hs and prints one line for each failing rule of each cell (``hushqa check:
hushqa_hs__srinv_1 fails views``), and the console shows the first 20 cells of the list.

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
edges     The left and right edges, in N and FS, show the template's rails and nwell, implants that
          join one of the three kit edges without overlap or gap, and nothing else within half a spacing of
          the side.
pairs     Each ordered pair, side by side in N and FS rows and stacked across a shared rail at each
          overlapping site offset, has continuous rails and nwell, no nsdm over psdm, all diffusion inside its
          own implant, and no virtual rail meeting a shape of the other cell.
rails     No extracted net carries both a virtual rail and VPWR or VGND, and each rail and virtual
          rail of the manifest labels some net.
taps      In a placed block, all diffusion lies within 15 um of a tap of the same well.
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

``make qa-hs`` runs every rule but taps on all 390 cells of sky130_fd_sc_hs and on their 152,100 ordered pairs.
Our five cells give no finding in ``make qa``. The kit's cells give these findings
(``build/hushqa/sky130_fd_sc_hs/summary.txt``, from ``.venv/bin/python -m hushqa.cli check --library
sky130_fd_sc_hs`` at the commit that added this table).

======  ======  ======  ========  =======
rule    passed  failed  findings  not run
======  ======  ======  ========  =======
grid    390     0       0         0
sites   390     0       0         0
views   0       386     1970      4
access  332     43      45        15
edges   277     113     240       0
rails   0       0       0         390
pairs   390     0       0         0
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
edges: psdm starts above 1.66 um at a side   218   In 107 cells a psdm notch at a corner starts psdm between 1.68 um
                                                   and 2.165 um, leaving the side without implant just above 1.66 um
                                                   (a2111o_2, right side, psdm from 1.71 um). An oddity of the kit's
                                                   cells.
edges: fill-like split with psdm at 1.705     12   dlymetal6s2s_1 and two more cells end nsdm at 1.655 um and start
                                                   psdm at 1.705 um across the whole cell. An oddity of the kit's
                                                   cells.
edges: psdm only under VPWR                    8   conb_1 and diode_2 have no pfet and draw psdm only from 3.14 um. An
                                                   oddity of the kit's cells.
edges: psdm broken along the side              2   einvp_1 has a psdm hole from 2.715 um to 3.105 um at its left side.
                                                   An oddity of the kit's cell.
==========================================  =====  ====================================================================

Every edges finding is counted once in N and once in FS, because the rule mirrors the cell and the template
together. None of these sides fails a junction, since no diffusion lies in the part of the side that has no
implant, so the pairs rule finds no failing class pair among the hs cells (0 of 1,404 class pairs in N and in FS,
1,089 stacked across VPWR and 3,136 across VGND, built as 15,193 junctions). The side classes come to 22 left and
13 right, with 30 left and 14 right sides judged alone, and the stacked classes to 33 top and 56 bottom.

The CDL comparison of the views rule was not run on any hs cell, because the platform ships no CDL for
sky130_fd_sc_hs, and the Liberty comparisons were not run on its 13 spacer and tap cells. Four tap cells have no
other views finding, so their views verdict is not run. The access rule was not run on the 15 decap, fill,
fill_diode and tap cells, which have no signal pins. The rails rule was not run on any hs cell, because a kit cell
has no manifest entry and so its virtual rails are unknown. Grid read 284,156 GDS vertices and 127,016 LEF
coordinates of the hs library and found none off the grid. Labels are not judged, and 1,554 of the 5,248 hs labels
lie 3 nm off the grid in y, at the middle of the rail pins.

The whole kit on all hs cells and pairs took 9.3 s of wall time on 8 cores (2.0 s to read the views, 1.0 s for the
cell rules and 6.0 s for the pairs) and 14.1 s on two (``taskset -c 0,1``), against the plan's 60 s on 8 cores.
The times were taken on this machine while other work ran.

Edges
-----

A one-cell DRC does not see a neighbour, so the edges rule holds each side of the cell to what a neighbour can
rely on. The rule is ``hushqa/check/edges.py`` and its tests are in ``tests/test_check_edges.py``. It reads the GDS
and the row template only. The left side is the left edge of the areaid.sc outline and the right side its right
edge, and each is judged in N and in FS. FS is the cell mirrored about the middle of the row (y = 1.665 um) and
judged against the template mirrored the same way, so the VPWR rail lies at y = 0 and the nwell from -0.19 um to
1.67 um. A side must show:

* the met1 rails (0.49 um) and li1 rails (0.17 um) of the template at full width from the side inwards, to a depth
  of half the layer's spacing,
* the nwell from y = 1.66 um to 3.52 um, over the 0.635 um next to the side and over the 0.19 um overhang beyond it,
* nsdm and psdm whose spans along the side equal one of the three kit edges, drawn up to the side and not past it,
* and no other shape within half of its layer's spacing of the side.

Two neighbours that each keep half a spacing from the shared side keep the whole spacing between them, so a shape
exactly half a spacing from the side passes. The spacings are the ``[spacing]`` section of the row template, read
back from the rule lines of the PDK's KLayout deck (sky130A_mr.drc) by ``tests/test_template.py``.

===========  ===========  =======  ==========  ===============================================================
key          layers       spacing  deck rule   at the side
===========  ===========  =======  ==========  ===============================================================
nwell        nwell        1.27     nwell.2a    the template's well and overhang, nothing else within 0.635 um
nsdm, psdm   nsdm, psdm   0.38     nsdm.1,     spans of a kit edge, up to the side, no island within 0.19 um
                                   psdm.1
npc          npc          0.27     npc.2       anything up to the side, no piece within 0.135 um
met1         met1         0.14     m1.2        the rails, nothing else within 0.07 um
li1          li1          0.17     li.3        the rails, nothing else within 0.085 um
difftap      diff, tap    0.27     difftap.3   nothing within 0.135 um
poly         poly         0.21     poly.2      nothing within 0.105 um
licon1       licon1       0.17     licon.2     nothing within 0.085 um
mcon         mcon         0.19     ct.2        nothing within 0.095 um
lvtn         lvtn         0.38     lvtn.2      nothing within 0.19 um
hvtp         hvtp         0.38     hvtp.2      nothing within 0.19 um
===========  ===========  =======  ==========  ===============================================================

These are the layers of the template with a spacing rule in the deck. The deck also has spacings for dnwell, hvi,
hvntm, tunm, ncm, rpm, urpm, ldntm, thkox, capm, nsm, pad, the vias and the metals above met1. Neither the hs cells
nor ours draw any of them, and the template does not name them, so the rule does not read them. The areaid, label
and pin layers draw no mask and have no spacing.

A few layers need a word. Each of the 376 hs cells that has npc draws it up to a side, at heights that differ
from cell to cell, and the deck's npc.2 rule asks for npc closer than 0.27 um to be merged. We therefore accept npc that
reaches the side at any height and fail only npc that stops short of it within 0.135 um or reaches past it. An mcon
on a rail is not exempt. The template's rail contacts sit on a 0.48 um pitch from x = 0.24 um, 0.155 um from the
side, so every mcon within 0.095 um of the side is off that pitch and can meet the neighbour's. An nwell overhang
longer than 0.19 um passes, because between 1.66 um and 3.52 um it lies over the neighbour's own nwell.

The implants of a side are read along a line 1 nm inside it. In N the spans must equal one of these edges of the
template, and in FS the same edges mirrored.

======  ===============================  ====================================================
edge    nsdm (y, um)                     psdm (y, um)
======  ===============================  ====================================================
logic   -0.19 to 1.66                    1.66 to 3.52
fill    -0.19 to 1.655                   1.655 to 3.52
tap     -0.19 to 0.19, 2.04 to 3.14      0.19 to 1.275, 3.14 to 3.52
======  ===============================  ====================================================

An implant that stops short of the side leaves a gap to the neighbour's, and one that reaches past the side lies
over the neighbour. A piece of implant that stops short is reported on its own and is left out of the spans, so the
side usually fails its edge as well.

The report lines name the edge that each side matched in each orientation, for example ``left N: logic kit edge``,
or ``no kit edge``. Each finding is placed on the part of the shape (or of the missing template shape) near the
side, in the cell's own coordinates, and the note names the side, the orientation and the layer.

=================================  ================================================================================
finding                            note (example)
=================================  ================================================================================
rail not full width                ``left N: met1 VPWR rail lacks 0.070 x 0.005 um of its 0.49 um width within
                                   0.070 um of the side``
nwell missing near the side        ``left N: nwell lacks 0.300 x 0.520 um of the template's well within 0.635 um
                                   of the side``
nwell overhang short               ``right N: nwell lacks 0.005 x 1.860 um of the template's 0.19 um overhang
                                   beyond the side``
nwell outside the template's well  ``left N: nwell outside the template's well reaches 0.190 um past the side``
implant or npc past the side       ``left N: nsdm reaches 0.005 um past the side, over the neighbour``
implant or npc short of the side   ``left N: psdm stops 0.005 um short of the side, within 0.190 um, and leaves a
                                   gap to the neighbour``
implants match no kit edge         ``left N: nsdm at y -0.190 to 1.660 and psdm at nothing along the side match
                                   none of the kit edges (logic, fill, tap)``
other shape near the side          ``right N: poly lies 0.095 um from the side, within half of its 0.21 um spacing
                                   (0.105 um)``
other shape past the side          ``left N: difftap reaches 0.005 um past the side``
=================================  ================================================================================

N and FS of one side are the same check, because the cell and the template are mirrored together and every test
of the rule is a distance or an equality of shapes, which a mirror keeps. No cell can differ between the two, so
every finding appears once in N and once in FS at the same place of the cell, and the tests assert this on every
case. At most 50 places are listed, and the count covers them all. A cell without a single areaid.sc box has no
known sides, and the rule is then listed as not run with that reason.

``tests/test_check_edges.py`` builds its cells in klayout.db. A 1.44 um cell with the template's rails, mcons,
nwell and logic implants passes. On each layer that must keep clear (diff, tap, poly, licon1, li1, mcon, met1,
lvtn, hvtp, and nwell below the well), a square 0.005 um inside half the spacing of either side fails and one
0.005 um outside passes. The other cases are an implant 0.005 um short of the side
and 0.005 um past it, an implant island 0.185 um and 0.19 um from the side, an nwell overhang 0.005 um short on
either side, an nwell starting 0.005 um low or high, each rail 0.005 um narrower for the first 0.2 um of the cell,
the three kit edges in both orders of left and right, a finding on one side in both orders, the cap on places, a
cell with no outline or two, and a template without a spacing. The poly case gives a hand check of a distance: poly
from x = 1.175 um to 1.345 um in the 1.44 um cell lies 1.440 - 1.345 = 0.095 um from the right side, under
0.21 / 2 = 0.105 um. Our five cells are read from ``build/gds``, and each passes with a logic edge on both sides in
both orientations. The test is skipped with that reason when the folder is missing.

``make qa-hs`` runs the rule on the 390 hs cells. It fails 113 cells with 240 findings, all of one kind: implants
that match no kit edge, on 120 sides, each in N and FS. The six tap cells match the tap edge, the four fill cells
with decap_4 and decap_8 match the fill edge, and 1272 of the 1560 sides in N and FS match the logic edge. No hs
cell has a rail, nwell, overhang or clear-band finding. Run alone, the rule took 1.8 s on one core for the 390
cells, after 2.7 s to read the platform's views.

================================  =====  =====  =============================================================
implants along the side           sides  cells  example and what it is
================================  =====  =====  =============================================================
nsdm to 1.66 um, psdm from 1.68   109    107    a2111o_2 right, 4.610 to 4.800 by -0.190 to 3.520. psdm
to 2.165 um                                     has a notch 0.465 um wide at the corner and starts at 1.71 um
                                                there, so the side has no implant from 1.66 um to 1.71 um.
                                                No diffusion lies in the gap.
nsdm to 1.655 um, psdm from       6      3      the dlymetal6s cells, for example dlymetal6s2s_1 left, 0.000
1.705 um                                        to 0.190 by -0.190 to 3.520. nsdm ends at 1.655 um as in
                                                the fill edge, and psdm starts at 1.705 um across the cell.
psdm from 3.14 um only            4      2      conb_1 and diode_2, for example conb_1 left, 0.000 to 0.190
                                                by -0.190 to 3.520. These cells have no pMOS and draw psdm
                                                only under the VPWR rail.
psdm broken along the side        1      1      einvp_1 left, 0.000 to 0.190 by -0.190 to 3.520. psdm has a
                                                hole from 2.715 um to 3.105 um at the side.
================================  =====  =====  =============================================================

Each of these is an oddity of the kit's cells rather than a limit of the rule. The side leaves an implant gap over
the nwell that none of the three kit edges has. No diffusion of the 113 cells lies outside nsdm and psdm, so
each cell is clean alone, and the pairs rule finds no failing junction among the hs pairs, so the gap does not
matter beside any hs cell. The KLayout deck was not run on such a cell beside a logic edge, apart from the cells
that the second opinion draws.

Pairs
-----

No deck builds the pairs, so the rule in ``hushqa/check/pairs.py`` builds them, with the geometry of a junction in
``hushqa/check/junction.py``. The ordered pairs are those of the library under check (390 x 390 for the hs
library). For hushqa_hs they are our cells with each other and with the kit's tap, fill and logic cells of the
template's ``[edges]`` sections (tapvpwrvgnd_1, fill_1 and inv_1, read from the platform's hs GDS), both ways round,
which makes 25 + 2 x 15 = 55 ordered pairs. Each pair is placed in four arrangements, with the first cell at the
origin.

==================  ================================================================================================
arrangement         placement of A and B
==================  ================================================================================================
N                   A in an N row, B to its right, abutting at A's outline
FS                  the same pair in an FS row, both cells mirrored about the middle of the row
stacked VPWR        A in an N row, B in the FS row above, sharing VPWR, B shifted by a whole number of sites
stacked VGND        A in an N row, B in the FS row below, sharing VGND, B shifted by a whole number of sites
==================  ================================================================================================

The stacked arrangements are built at every offset at which the two outlines overlap in x, from -(sites of B - 1)
to sites of A - 1. srinv_1 (9 sites) over slpinv_1 (24 sites) has 9 + 24 - 1 = 32 offsets. A row reads, for
example, ``stacked VPWR offset 3 sites``.

At each junction the merged layout of the two cells must hold these rules. Each finding is a place in the frame of
the pair, with a note that names the layer and the cell.

==============================  ====================================================================================
finding                         what fails
==============================  ====================================================================================
rail gap                        The met1 or li1 rail band (0.49 um and 0.17 um wide) is not covered across the
                                junction, from 0.2 um left to 0.2 um right of it, or along the whole shared rail
                                where stacked cells overlap.
nwell                           The merged nwell has a space or notch under 1.27 um that neither cell has alone.
                                The spacing markers of the pair are compared with those of each cell by itself.
implant overlap                 nsdm of one cell overlaps psdm of the other. Abutment is not an overlap.
diffusion in the other implant  Diffusion (diff or tap) covered by nsdm alone lies under the other cell's psdm, or
                                the same with psdm and nsdm.
diffusion outside its implant   Part of a diffusion lies outside its own implant in both cells, for example a
                                diffusion that crosses the side where the neighbour draws no implant.
virtual rail                    li1 or met1 of a net that the manifest lists in ``virtual_rails`` meets, or comes
                                within the li1 (0.17 um) or met1 (0.14 um) spacing of, a shape of the other cell
                                on that layer.
==============================  ====================================================================================

A diffusion's own implant is the one that covers it when the cell stands alone. A diffusion under both implants or
under neither has no implant of its own, and it is left to the per-cell DRC. The virtual rails are the li1 and met1
polygons that hold a label of their names on li1.label or met1.label, followed through mcon until the net stops
growing. The hs cells have no virtual rails, so for the hs library the last row is not judged. A cell of ours
whose GDS labels none of the shapes of a virtual rail that the manifest names can't be judged, and its verdict is
not run with that reason.

The spacing rules come from the template's ``[spacing]`` section (nwell 1.27 um, li1 0.17 um, met1 0.14 um and the
rest of the deck's numbers). Until the template holds it, the rule uses a fallback table with the same numbers.

Side-by-side classes
~~~~~~~~~~~~~~~~~~~~

One junction is built for each pair of edge classes rather than for each pair of cells. A side's class is the set
of shapes within 0.2 um of it on the layers that a junction reads: nwell, nsdm, psdm, the rail bands of met1 and
li1, and diffusion split by its own implant (and, for our cells, all li1 and met1 with the virtual rails). The
shapes are taken in side coordinates, so cells of different widths share a class. Two cells of one class look the
same to any neighbour, so one junction decides every pair of cells of that class pair, and a failing class pair
lists every ordered pair that it stands for.

The class is exact because of how far a neighbour's shapes reach. In the hs library no shape reaches more than
0.19 um past a side (the nwell overhang), and implants and diffusion do not reach past it at all. The rule reads
these reaches from the cells it checks, and the depths follow from them.

===================================  ==================  ===========================================================
layers                               depth of the class  why
===================================  ==================  ===========================================================
nsdm, psdm                           0.2 um              a neighbour's implant or diffusion reaches at most 0.2 um
diffusion by implant                 as far as implants  it can only meet a neighbour's implant
                                     reach (0 in hs)
met1 and li1 rail bands              0.2 um              the rail gap is judged 0.2 um either side of the junction
nwell                                0.2 um, then        the neighbour's nwell reaches 0.19 um, and a marker needs
                                     straight to 1.46    another edge within 1.27 um of it
li1, met1 (our cells)                0.2 um, then        as far as the neighbour's li1 or met1 reaches past the
                                     straight to the     side, plus the 0.17 um or 0.14 um spacing
                                     reach plus spacing
===================================  ==================  ===========================================================

Behind the 0.2 um class, nwell (and li1 and met1 for our cells) must run straight across the band, as the
cross-section at 0.2 um drawn inward. A side where it does not is judged alone: it is a class of its own, and its
junctions are built with its own shapes to the full depth. Narrow cells (fill, tap, diode) and cells with a step in
the nwell near a side are judged alone in this way. The tests move an nwell notch from 1.455 um to 1.465 um from
the side, which takes the side from alone to its plain class.

The design review of the plan counted 33 left and 17 right classes among the 390 hs cells (Design review, case
10). That count takes every met1 shape within 0.2 um of the side, pins included. Met1 away from the rails changes
no verdict of this rule, and with the rail bands only the same count gives 26 left and 14 right classes. The rule
then sets aside the 30 left and 14 right sides whose nwell does not run straight to 1.46 um, which leaves 22 left
and 13 right classes.

Stacked classes
~~~~~~~~~~~~~~~

Stacked pairs can't be classed by their sides, because the sides say nothing about the shared rail. Consider a cell
with an nwell notch at its top, from x = 2.0 um to 3.3 um and y = 3.0 um to 3.52 um. It is legal alone, since the
notch is 1.3 um wide against the 1.27 um nwell spacing. Stacked under an FS cell whose nwell starts at y = 3.14 um,
it leaves a closed gap 0.14 um high. ``python3 benches/study/review_geometry.py`` finds no nwell spacing marker on
the notched cell alone and two, around one closed hole, under the FS cell. The rule reports the hole as one place
from (2.0, 3.0) to (3.3, 3.14) um, widened by 1 nm.

A stacked pair is therefore classed by the band along the whole top edge (across VPWR) or bottom edge (across
VGND) of each cell. The band is 1.46 um deep for nwell, which is the 1.27 um nwell spacing plus the 0.19 um that
the other cell's nwell reaches past the rail. A depth of 1.27 um alone would miss a notch whose floor lies 1.43 um
below the rail, which the flipped neighbour closes to a hole 1.24 um high. The other layers need less, because a
shape deeper than the following depths can't meet the other cell at all.

======================  ===========================================================================
layers                  depth below the shared rail
======================  ===========================================================================
nwell                   1.27 um spacing plus the nwell reach past the rail (0.19 um), 1.46 um
nsdm, psdm, diffusion   the largest reach of implants and diffusion past the rail (0.19 um)
met1 and li1            the rail band only, or for our cells the reach plus the layer's spacing
======================  ===========================================================================

A notch from the top of the well with its floor 0.005 um above 1.87 um fails under a plain FS cell (a hole of 3.14 -
1.875 = 1.265 um) and one with its floor 0.005 um below passes (1.275 um). A notch rising from the foot of the well
changes the top class when it reaches 1.875 um and leaves it as it is at 1.865 um.

With every offset of every pair, the hs library has 3,945,240 stacked junctions across each rail, too many to
build. Most
bands run straight across their cell (the nwell from -0.19 um to the width plus 0.19 um, and the implants from
edge to edge), and the rule uses that in two searches, both exact.

* Implants and diffusion are judged by overlap alone. Each band is cut into boxes, and box p of the lower cell and
  box q of the upper one, shifted by t, overlap exactly when p.left - q.right < t < p.right - q.left and their spans
  in y overlap. This gives every failing offset of a pair at once, without building a junction.
* For nwell, a band that runs straight across its cell is drawn again from its profile at any width. Between two
  consecutive cell ends, a stretch that lies within no cell of a band that changes along x holds only straight
  bands, and its middle is further than 1.46 um from both of its ends, so it is cut to 8 sites (3.84 um, more than
  twice 1.46 um) when it is longer. Pairs whose cut-down junction is the same share one junction.

Pairs whose bands are not boxes, whose rails do not cover the band, whose diffusion is not inside its own implant,
or which have virtual rails are built at every offset one by one. For the hs library the two searches leave 12,724
distinct stacked junctions to build. ``test_class_wide_search_agrees_with_every_junction`` draws cells with a fixed
seed and checks that the searches fail exactly the pairs and offsets that building every junction fails.

A cell whose width is not a whole number of sites has no offsets. Its stacked pairs are not run, and its verdict
and those of its partners are not run with that reason.

Verdicts, rows and counts
~~~~~~~~~~~~~~~~~~~~~~~~~

``pairs.run(source, jobs)`` gives a verdict for each cell of the library, a row for each failing class pair, the
counts and the wall time. A cell fails when any pair that it takes part in fails. Its places are in its own
coordinates with the arrangement and the other cell in the note, and its lines name each failing class pair (for
example ``R3/L5`` side by side, or ``T1/T2`` stacked) with the number of cells that it fails with. A row names a
representative pair, its arrangement, the class pair, the number of ordered pairs that fail in it and the places in
um in the frame of the pair. The outcome also gives every failing ordered pair as (A, B, arrangement). The
junctions are shared among the processes in a fixed order (process i of n takes junctions i, i + n and so on).

The hs library and our cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from ``pairs.run`` on ``inputs.platform_source`` for sky130_fd_sc_hs and on
``inputs.own_source`` for hushqa_hs, run at the commit that added this section.

=================================  ===============  ===========
count                              sky130_fd_sc_hs  hushqa_hs
=================================  ===============  ===========
left classes, sides judged alone   22, 30           4, 2
right classes, sides judged alone  13, 14           4, 2
top classes, bottom classes        33, 56           8, 8
ordered pairs                      152,100          55
class pairs N and FS (each)        1,404            27
class pairs stacked VPWR, VGND     1,089, 3,136     55, 55
junctions built                    15,193           2,508
failing class pairs                0                0
=================================  ===============  ===========

No pair of the hs library and no pair of our cells with the kit's cells fails. Our cells label both virtual rails
on their met1 join bars, so every part of the rule runs on them. The whole kit on the hs library (views read, cell
rules and pairs) took 9.4 s of wall time on 8 cores, of which pairs took 6.6 s, and 15.9 s to 16.6 s in two runs on
two (``taskset -c 0,1``), of which pairs took 9.7 s to 10.3 s. Most of the pairs time is the one process that reads
the cells and sorts the pairs into classes.

The tests are in ``tests/test_check_pairs.py``. They build their cells in klayout.db and cover the review's notch,
the notch on either side of the 1.46 um depth, two cells of one edge class with a third that differs at its top
edge only, 5 nm of implant overlap against exact abutment from either cell, diffusion under the other implant and
outside its own, a virtual rail at 0, 0.165 and 0.17 um from the neighbour's li1 (labelled on li1 or on a met1 bar),
a cell that is not a whole number of sites, missing and garbled GDS, and one process against two. srinv_1 beside
tapvpwrvgnd_1 and fill_1 in N and FS, and our five cells with the kit's partners, are read from ``build/gds``.

The nwell notch fault is a build step, ``tests/faults/nwell_notch.py``, that cuts a notch 1.3 um wide from
y = 3.0 um to the top of the well into a built GDS, at least 1.5 um from each side and 0.18 um clear of every
diffusion. On slpinv_1 it lands at x = 1.5 to 2.8 um. The cell alone keeps the nwell spacing, and every pair that
fails is stacked across VPWR, where the flipped neighbour closes the notch. The test runs the step on a copy of
``build/gds`` and checks that the copy fails pairs and the clean cells do not.

Rails
-----

The virtual rails VVPWR and VVGND must not join VPWR or VGND. LVS sees such a short only as a netlist that differs
from the schematic, so the rails rule (``hushqa/check/rails.py``) names it. It extracts the cell with klayout.db's
LayoutToNetlist, flat, on the template's layers, and reads every label of every net.

=========  ==========================================================================================
conductor  what it is and what it joins
=========  ==========================================================================================
sd         diff less poly, so the source and drain of a transistor are two shapes; joins licon1
ntap       tap inside nwell; joins licon1 and nwell
ptap       tap outside nwell; joins licon1 and the substrate
poly       joins licon1
licon1     joins li1
li1        joins mcon; carries the li1.label texts
met1       joins mcon; carries the met1.label texts
nwell      carries the nwell.label texts (VPB)
substrate  the cell's extent outside nwell; carries the pwell.label texts (VNB)
=========  ==========================================================================================

Transistors come from ``DeviceExtractorMOS4Transistor``. A gate is poly over diff, an nfet where nsdm covers it
and a pfet where psdm does, with the substrate and the nwell as their bodies. A transistor never joins its source
to its drain, so a sleep device between a VPWR li1 and a VVPWR li1 gives two nets. Take the poly away and the two
licons sit on one diffusion, which joins the li1 strips into one net. The tests build both cases.

Our cells draw no pwell and label VNB on pwell.label. We take the substrate as the part of the cell's extent that
the nwell leaves, so VNB labels the substrate net, which is also the body of the nfets and joins any p tap. In a
tapless cell of ours VNB is a net of its own, and in a tapped cell it joins the net of its p taps. The substrate
above the nwell (from 3.52 um to the top of the bounding box at 3.575 um) is a separate piece that nothing reaches.
The rule judges VPWR and VGND against the virtual rails only, so the body nets are listed and never a finding.

A net that carries two labels is named after both, and a look-up by name finds neither. A met1 strap off the VGND
rail that holds a VVGND label extracts as ``VGND,VVGND``, and ``net_by_name`` returns None for ``VGND`` and for
``VVGND``, which the tests show. The rule therefore walks the texts attached to the shapes of each net. A text that
lies on no shape of its layer belongs to no net, and a rail whose only label lies so is reported at the label.

==================================================  ========================================================
finding                                             place
==================================================  ========================================================
one net carries a virtual rail of the manifest      the shapes that join the two labels (see below), with
and VPWR or VGND                                    each rail and virtual rail label of the net and its
                                                    position
a rail or virtual rail labels no net, with its      the label, one grid step around its point
label off its layer's shapes
a rail or virtual rail labels no net, with no       the bounding box of the cell
label of that name
poly over diff under neither nsdm nor psdm          the gate, because no device is extracted there
==================================================  ========================================================

The short has no single place, because every shape between the two labels carries it. The rule takes the shortest
chain of touching shapes from a shape labelled VPWR or VGND to one labelled with a virtual rail and places the
finding on the shapes between the two ends. When the ends touch, it places the finding where they overlap or abut.
For the strap fault on srinv_1 (below) the chain is the VGND rail, the strap and the VVGND bar, so the place is the
strap itself, 1.905 um to 2.045 um in x and 0 to 0.555 um in y.

The virtual rails are those of the manifest's ``virtual_rails``. An entry without that list, a list with an empty
or non-text name, or one that names VPWR or VGND fails, because the rule can't know what to look for. A kit cell has
no manifest entry, so the rule is not run on it with the reason that its virtual rails are unknown, and all 390 hs
cells are listed that way. The report lines give the number of nfets, pfets and nets, and each net that carries a
rail or a virtual rail with all its labels. For srinv_1 these are 3 nfets, 4 pfets and 11 nets, which are the
schematic's ten nets and the substrate piece above the nwell.

The generator labels each virtual rail of the manifest with a met1.label text in the middle of its met1 join bar
(the 0.555 um track for VVGND and the 2.775 um track for VVPWR), and refuses to draw a cell whose virtual rail has
no bar to carry the label. The LEF writer and the views rule leave these labels out of the ports. All five of our
cells pass, each with VVPWR and VVGND on a net of its own, and a copy with the two labels taken out fails.

The strap fault's build step (``tests/faults/strap_vvgnd.py``) draws a 0.14 um met1 strap in a built GDS from the
VGND rail up to the met1 bar on the 0.555 um track, at the first end of the bar (left, then right) where it keeps
0.14 um from every other met1 shape. In our cells that bar joins VVGND, so the strap shorts VVGND to VGND, and
sign-off's LVS must fail as well. The LEF is left as it is, so the views rule also fails the damaged srinv_1, on the
strap's met1 and on the bar that now belongs to the VGND pin. ``tests/test_check_rails.py`` runs the build step on
copies of our cells. A damaged copy fails the rails rule on the VGND and VVGND net alone, while the clean copy
passes. Its two ``[[fault]]`` entries of the sign-off configuration require ``make qa`` to fail on rails and
sign-off's lvs to fail.

Taps
----

Our cells are tapless, so latch-up can only be judged in a placed block. The block flow places
sky130_fd_sc_hs__tapvpwrvgnd_1 with ``tapcell -distance 14`` in a checkerboard, 27.84 um apart in inner rows and
staggered by 13.92 um from row to row, and 13.92 um apart in the end rows. It writes the placed block as
``build/block/placed.def`` next to ``placed.odb``, with its taps and before fill. The rule is ``check_block`` in
``hushqa/check/taps.py``, and it takes the DEF of a block, the row template and the GDS file of each master.
``masters`` builds that mapping from every top cell of a list of GDS files, which for hushqa_parity8 are our cells
in ``build/gds`` and the platform's ``sky130_fd_sc_hs.gds`` for the tap and fill cells.

The DEF gives UNITS, DIEAREA and the COMPONENTS, each with its master, its placement and any of the eight DEF
orientations. A placement is of the LEF box, which for our cells and the kit's is the areaid.sc outline of the GDS.
The cell is turned by its orientation about the origin and then shifted until the lower left corner of the turned
outline lies on the DEF point, as OpenROAD does it. An FS instance at (x, y) is therefore the cell mirrored about
the x axis and moved up by the row height of 3.33 um. The tests check all eight orientations against the pin
positions that OpenROAD gives for sky130_fd_sc_hs__inv_1.

The nwell of all instances is merged, and each merged polygon is one well. A diffusion (diff, 65/20) inside nwell is
p-type and needs an n-tap (tap, 65/44, inside nwell) of the same well. A diffusion outside nwell is n-type and needs
a p-tap anywhere in the block, because the substrate is one. A diffusion that crosses the nwell edge is split there.
The distance of a diffusion is the greatest distance from any point of it to the nearest tap of its own well, and it
must not exceed the template's latch-up distance of 15 um.

The greatest distance need not lie at a corner of the diffusion. Between two taps it lies where the two distances
are equal. The distance to one convex tap is a convex function of the point, so over a convex piece of diffusion it
is greatest at a corner, and the least of these corner maxima over all taps bounds the distance to the nearest tap
from above. The rule splits each diffusion into boxes, largest bound first, until no box can beat the best corner by
more than 0.5 nm, so every distance is known to a tenth of the 5 nm grid. A search that needs more than 200,000
boxes for one diffusion fails the rule as undecided.

=============================================================  ==================================================
finding                                                        place and note
=============================================================  ==================================================
diffusion beyond 15 um from every tap of its own well          the diffusion, with the instance, the distance and
                                                               the nearest tap
p-type diffusion in a well without an n-tap                    the diffusion, with the instance
n-type diffusion in a block without a p-tap                    the diffusion, with the instance
search undecided                                               the diffusion
=============================================================  ==================================================

Places are given in um on the block, worst first, and at most 50 are listed. The report lines give the worst
distance with its instance, master, point and tap, the number of diffusions and taps read, and for each side of the
nwell edge the number of diffusions and taps, the number of wells, the worst distance and how many lie beyond the
limit. A block that places no diffusion is not run. A DEF that is missing or can't be parsed (no UNITS, DIEAREA or
COMPONENTS, a count that differs from the components listed, an unplaced component or a coordinate off the nm
grid), a master that no GDS holds and a missing GDS stop the run with one line naming the file.

``tests/test_check_taps.py`` builds a tap cell like the kit's and small logic cells with klayout.db, and writes each
DEF in the test. A diffusion 14.995 um from its n-tap passes and one at 15.005 um fails. The cases keep the wells
apart (an n-tap next to an n-type diffusion, a p-tap next to a p-type one, and an n-tap in an nwell that does not
touch the diffusion's), mirror cells in FS and FN rows, find the greatest distance between two taps away from the
corners and from the middle of the diffusion, and put the worst diffusion first and last in the DEF. The distance in
the FS case is worked by hand: the far corner (14.88, 4.96) lies sqrt(14.555^2 + 1.95^2) = 14.685 um from the
n-tap's corner (0.325, 3.01). Missing and garbled DEF files, a master that no GDS holds and a search cut short
must all fail.

The hushqa_parity8 block of a complete build gives these results with
``.venv/bin/python -m pytest -q tests/test_check_taps.py``, where the two DEF files are read from
``build/block``.

=========================  ======  ================  ================================================================
block                      wells   verdict           worst diffusion
=========================  ======  ================  ================================================================
placed (``placed.def``)    11      fail              4 p-type diffusions of u_pair2 lie in a well without an n-tap,
                                                     and the worst n-type diffusion is 11.540 um from a p-tap
routed (``block.def``)     5       pass, 11.540 um   u_odd_rs, n-type, at (4.935, 24.360) from the p-tap of
                                                     TAP_TAPCELL_ROW_6_7
tap fault (``block.def``)  5       fail, 22.650 um   u_pair1, p-type, at (7.815, 11.860) from the n-tap of
                                                     TAP_TAPCELL_ROW_3_4
=========================  ======  ================  ================================================================

The worst distance of the routed block follows from the placements. u_odd_rs (slpinv_1, N at 4.8, 23.31) places its
n-type diffusion at x = 4.935 to 12.315 and y = 23.68 to 24.36. The p-tap of TAP_TAPCELL_ROW_6_7 (N at 16.32,
23.31) starts at x = 16.475 and spans y = 23.63 to 24.455, so the far end of the diffusion is 16.475 - 4.935 =
11.540 um away. The design review of the plan expected about 14.1 um (Design review, case 4). That figure bounds any
placeable cell, while our ten cells sit nearer to the taps.

The placed block fails because the nwell before fill is only what the instances draw. u_pair2 (FS at 20.64,
13.32) has its nwell from x = 20.45 to 28.99 um, and no tapped nwell reaches it. The fill cells placed after routing
close every gap, so the routed block has one well for each pair of rows that share VPWR (rows 0 and 1, 2 and 3, 4
and 5, 6 and 7) and one for row 8. The test that expects the placed block to pass is kept as a listed miss, and the
rule does not assume the fill to come. ``make qa`` therefore gives the rule the routed block with its fill
(``build/block/block.def``), which is the block that is streamed to GDS and signed off.

The tap fault is a build step, ``tests/faults/remove_taps.py``, which removes TAP_TAPCELL_ROW_2_3 (N at 16.32, 9.99)
from the DEF files it is given, and its ``[[fault]]`` entry gives it ``build/block/block.def``, on which ``make qa``
must then fail taps. In the routed block the nearest n-tap of u_pair1's
well is then TAP_TAPCELL_ROW_3_4 (FS at 30.24, 13.32), whose n-tap starts at (30.395, 13.64). From the diffusion's
corner at (7.815, 11.86) that is sqrt(22.58^2 + 1.78^2) = 22.650 um, and 8 diffusions of u_pair1 and u_quad0 lie
beyond 15 um. In the placed block the fault leaves u_pair1 and u_quad0 in a well without an n-tap, which fails as
well, but the clean placed block fails too, so that test is also a listed miss. The whole test file, which reads
the masters' GDS once and checks the block seven times, took 1.8 s to 2.5 s of wall time on two cores
(``time taskset -c 0,1 .venv/bin/python -m pytest -q tests/test_check_taps.py``).

Second opinion
--------------

The pairs rule judges junctions by edge class, so we hold it against a tool that knows nothing of classes, the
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
deck wall time on the pairs, one thread       20.2 s (18.1 s by the deck's log)
deck wall time on the cells alone             5.2 s
============================================  ==================================

The deck's own time is its last ``Total elapsed`` line, and the rest of the wall time is KLayout starting and
reading the deck. The wall time also depends on the load of the machine, which other jobs share.
``benches/study/pairs_deck.txt`` holds the report of the run in the table, whose markers were read again with
``--reuse`` once the kit's comparison was added. An earlier run of the deck on the same array took 17.1 s.

A clean array could also come from a deck that never sees the junctions, so the script builds a control array
with a 0.1 um gap between the two cells of every pair and fails when the deck finds nothing there. On the control
the deck gives 22,088 junction markers in all 3,200 pairs (li.3 and m1.2 6,400 each, nsdm.1 and psdm.1 3,200 each
and npc.2 2,888), and no marker lands away from a junction. Note that the deck sees these broken rails only
because the gap is narrower than the li1 and met1 spacing. A rail cut wider than the spacing rule gives no deck
marker at all, which is why the pairs rule checks rail continuity itself.

The junction markers are written with their pair, arrangement and rule to
``build/pairs_deck/junction_markers.json``. ``compare`` in the script takes the kit's failing ordered pairs as
(first, second, arrangement) and returns the markers whose pair is among them and those whose pair is not, and
every marker of the second kind is a junction the kit misses. The script then runs the kit's pairs rule on the same
40 cells in one process and compares. The kit fails no side-by-side pair of these cells and the deck marks no
junction, so nothing is covered or missed, and the comparison can show no miss on this draw.

The kit's pairs rule took 1.06 s for the 1,600 ordered pairs, about 19 times less than the deck's 20.2 s on the
side-by-side array, and it also builds the stacked arrangements that the array leaves out (3,598 junctions in all).
The plan's goal of 100 times is not met, and the pending list holds it.

``tests/test_pairs_deck.py`` doesn't run the PDK's deck. It builds the array of three made-up cells (nine pairs in
each arrangement at their places, every two pairs at least the clearance apart, FS cells mirrored), places markers
just inside and just outside a junction window of a pair in both orders, draws the 40 cells from the platform GDS
and names the first three, runs ``compare`` on made-up markers and pairs, and reads a missing, a garbled, a text and
an empty marker database, each of which must fail. A deck that stops, or a log without its ``Total elapsed`` line,
also fails the run.

Tests
-----

Each rule has a case just past each of its limits, unequal values in both orders wherever it picks a worst or
counts, and a missing or garbled input, which must fail. The readers are tested on a missing and a garbled GDS,
LEF, CDL and Liberty, on a cell absent from one view, and on a template naming the kit nokit, each of which stops
the run with one line naming the file. Each kind of count or distance that the kit reports is compared at one point
with a hand calculation: the width of srinv_1 in sites, a count of off-grid vertices, the area of srinv_1, the
landing of its A, the class pairs and offsets of srinv_1 with slpinv_1, and the worst tap distances of the block.
The notched cell of the Pairs section fails stacked under an FS cell, and the two pins 0.17 um apart fail access.

Four faults of the specification are ``[[fault]]`` entries of the sign-off configuration, each planted by a build
step in ``tests/faults/`` that damages a built file in a copy of the project and keeps its time stamp, so that
``make`` takes the file as built and remakes nothing from it before the kit reads it.

================================  ===========================================================  ===================
fault                             damaged copy                                                 caught by
================================  ===========================================================  ===================
pin off its li1 track in the GDS  ``move_pin.py`` moves the li1 and label of srinv_1's A one   ``make qa`` (views)
but not in the LEF                li1 pitch (0.48 um) to the left in ``build/gds``
nwell notch shown only when       ``nwell_notch.py`` cuts a notch 1.3 um wide into the top of  ``make qa`` (pairs)
flipped beside another cell       slpinv_1's nwell, from 3.0 um up
virtual-rail strap to VGND        ``strap_vvgnd.py`` draws a met1 strap from srinv_1's VVGND   ``make qa`` (rails)
                                  bar to the VGND rail                                         and sign-off's lvs
tap beyond the latch-up distance  ``remove_taps.py`` takes TAP_TAPCELL_ROW_2_3 out of          ``make qa`` (taps)
                                  ``build/block/block.def``
================================  ===========================================================  ===================

The access rule reads the GDS alone and still finds a landing for the moved pin, so only views catches that fault.
The fifth fault, SLP and SLPB swapped in the comparator, waits for srcmpgt2_1.
