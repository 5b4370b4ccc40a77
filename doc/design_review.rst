Design review
=============

The plan went through a design review before any design work, and each of its eleven findings came with a small
failing case and a fix that the hushqa architecture now carries. A second review of the plan added three more
cases, numbered S1 to S3. The table follows each case to the test or run that holds it in the project, or says
what is still missing.

The figures in the failing cases are the ones that the reviews found. Where the project has since reproduced a
figure, the last column names the command that did it. No command in this repository reproduces the others: the
levels of cases 1 and 2, the OpenROAD results of cases 3 and 4 (the resizer messages, the 14.1 um tap distance and
the placement of the stand-ins for srwldrv_1), the pin count of case 5 (561 of 1,630 at x = 0, for a rule that is not the one built), the 390 off-grid cells of case 8, the run
times and sizes of cases 9 and 10, and the load and leakage of case S1.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With 2 um low-threshold sleep devices and four slpinv_1 inputs as load, slpinv_1 settles 10 ns after an
       edge at 0.408 V low and 1.270 V high at tt (0.379 V and 1.087 V at ss). Neither level reaches the 20 % and
       80 % slew thresholds, and even 8 um devices stop at 76 %.
     - high
     - slpinv_1 gets a separate Liberty file at each corner, with slew thresholds at 30 % and 60 %. The
       characteriser fails when an output does not cross a threshold.
     - ``make lib`` writes slpinv_1 into its own library, hushqa_hs_rs, with slew thresholds at 30 % and 60 %.
       ``signoff run signoff/hushqa.toml`` passes the logic and liberty items of slpinv_1 at both corners. Its
       arcs check reads the load index without Y's own capacitance, and misses one leakage state at its gmin,
       both open items with their reasons in the pending list. The bench stage holds slpinv_1's tables to
       ngspice through OpenSTA at both corners, with its 30 % and 60 % slews. The spec rows of slpinv_1 pass
       at both corners.
       ``tests/test_char.py`` holds the characteriser to a failure when an output reaches 79.9 % of an 80 %
       threshold and to a pass at 80.1 %.
   * - 2
     - At ss the low of slpinv_1 is 0.431 V (0.27 of the supply) 6 ns after the edge, failing the 0.25 row, and
       0.379 V at 10 ns. At DC the high climbs to 1.50 V, so the verdict depends on when Y is read.
     - high
     - Levels are read 10 ns after the input edge in the bench, the characteriser and sign-off (``step_ns = 10``),
       and the read time is stated with the limits. The sleep devices are sized with margin at ss.
     - ``python3 benches/study/slpinv_swing.py`` reads the levels 10 ns after the edge and sizes the cell for
       0.03 of margin at both corners. On the RC-extracted netlist the drawn size reads 0.214 low and 0.691 high
       at ss in both the shared and the split bench (``make extract && python3 benches/study/extracted_check.py``),
       so both levels keep at least 0.03 of margin (Swing study of slpinv_1, section Chosen sizes). Sign-off's
       logic check on slpinv_1 runs with ``step_ns = 10`` and the stated levels (0.25 and 0.65 of the supply),
       and the sign-off bench ``benches/slpinv_1.sp`` reads 0.214 low and 0.691 high at ss
       (``signoff sim signoff/hushqa.toml slpinv_1 --corner ss_100C_1v60``).
   * - 3
     - With all hs cells set dont_use, ``buffer_ports``, ``repair_design`` and ``repair_timing`` stop with
       RSZ-0022 (no buffers) and clock tree synthesis stops with RSZ-0110. With the hs cells allowed,
       ``buffer_ports`` inserts sky130_fd_sc_hs__buf_1, which has no netlist for LVS of the routed block.
     - high
     - Our own OpenROAD script without resizer or clock tree steps. It uses the platform's tracks, tapcell and pdn
       scripts, and KLayout streams the GDS.
     - ``make block`` routes the parity block with ``block/flow.tcl`` and lists its masters with
       ``python -m hushqa.block masters``, which fails on any hs cell other than tap and fill and on any of our
       cells that is missing (``tests/test_block.py`` has both cases on small databases).
       ``signoff run signoff/hushqa.toml --only routed`` passes routed with all five first-release cells
       (Routed block, section Figures).
   * - 4
     - ``tapcell -distance 14`` places taps 27.84 um apart in inner rows, staggered by 13.92 um, and 13.92 um
       apart in the end rows. No placeable cell then has diffusion more than about 14.1 um from a tap, so the tap
       fault could not fail. A 72-site stand-in for srwldrv_1 fails detailed placement (DPL-0036), a 56-site one
       places, and the planned driver needed about 66 sites.
     - high
     - The template states the checkerboard and the widest cell (57 sites, 28 in the end rows), and srwldrv_1 is
       sized to fit. The taps rule reads the placed block, and the tap fault removes taps from that block.
     - ``.venv/bin/python -m pytest tests/test_template.py`` has the sites cases at 57 sites (fits) and 58 sites
       (fails), and reads the tap policy back from ``tapcell.tcl`` (27.84 um inner pitch, 13.92 um stagger and
       end-row pitch, and 57 and 28 sites widest). The taps rule of ``hushqa check`` reads the routed block with
       its fill (``build/block/block.def``), because before fill a cell that does not abut a tap has an nwell of
       its own with no n-tap. The clean block's worst diffusion lies 11.540 um from a tap of its own well
       (slpinv_1's u_odd_rs to a p-tap, 16.475 − 4.935 um). The 14.1 um of the case is the most that the tap
       pattern allows any cell, and our cells sit nearer. The tap fault takes out one tap and leaves 22.650 um
       (u_pair1 to an n-tap, √(22.58² + 1.78²)). ``tests/test_check_taps.py`` holds both figures to these hand
       calculations, and in the sign-off run of ``bash .ci/run`` that closes this work the fault's entry fails
       ``make qa`` on taps. srwldrv_1 is not built yet, and no work is planned for it yet.
   * - 5
     - Met1 crossings at x = 0.185 + 0.37 j never meet a li1 track at 0.24 + 0.48 i (in 5 nm units
       74 j − 96 i = 11, whose left side is always even), so no 0.17 um li1 pin holds a centred mcon on a
       crossing. 561 of the 1,630 hs li1 signal pins fail at x = 0, and the verdict moves with the placement
       column.
     - medium
     - Access is judged on the horizontal met1 tracks only (y = 0.185 + 0.37 k, from 0.555 um to 2.775 um) at
       any x on the grid, with the landing clear of other met1.
     - The template holds the access range 0.555 um to 2.775 um, which
       ``.venv/bin/python -m pytest tests/test_template.py`` reads back. The access rule of ``hushqa check``
       judges the horizontal tracks only, at any x on the grid. ``tests/test_check_access.py`` passes
       sky130_fd_sc_hs__inv_1, fails a pin 5 nm short of holding a centred mcon on its track and passes one that
       just fits, and compares srinv_1's A landing (2.390 um, 1.295 um) with the hand figure. ``make qa-hs``
       fails 45 of the hs signal pins in 43 cells, 44 of them because they are labelled on met1 only, a limit
       of the rule that stands on the pending list (Kit rules, section The hs library).
   * - 6
     - Joining diff through licon to li1 makes the VPWR and VVPWR contacts of one sleep device a single net.
       The rails rule then fails each clean cell and can't tell the strap fault apart.
     - medium
     - MOS device extraction in LayoutToNetlist, with source and drain as diff minus poly and the taps connected
       on their own.
     - The rails rule of ``hushqa check`` extracts with LayoutToNetlist and its MOS4 device extractor.
       ``tests/test_check_rails.py`` gives a single sleep device two nets, which passes, and fails the strap fault
       on every one of our cells. In the sign-off run of ``bash .ci/run`` that closes this work, the fault's two
       ``[[fault]]`` entries fail ``make qa`` on rails and sign-off's lvs.
   * - 7
     - A strap labelled VGND and VVGND extracts as one net named ``VGND,VVGND``. ``net_by_name`` of either name
       returns None, so a look-up by name passes the very short it must catch, and passes a missing label too.
     - high
     - All labels of all nets are read. A net that carries a virtual rail and VPWR or VGND fails, and so does a
       rail of the manifest that labels no net.
     - The rails rule walks the texts of every net. ``tests/test_check_rails.py`` fails a strap labelled VVGND
       and VGND, on which ``net_by_name`` of either name gives nothing, fails a cell without its VVGND label,
       and passes the clean srinv_1. The generator labels each virtual rail in met1 on its join bar, and the
       LEF writer and the views rule leave those labels out of the ports.
   * - 8
     - The hs tap cell has psdm from 0.19 um to 1.275 um, no implant up to 2.04 um and nsdm from there to
       3.14 um, while fill cells switch at 1.655 um and logic cells at 1.66 um. An edge that must equal the
       template therefore fails any cell beside a tap. The hs GDS also has no 235/4 boundary and its bounding
       box includes the nwell overhang, which puts all 390 cells off the site grid.
     - medium
     - Implants are judged on the merged pair (no nsdm over psdm, all diffusion inside its own implant). All
       three kit edges are kept and paired with each cell, and the outline comes from areaid.sc.
     - ``template/sky130hs.toml`` keeps the three kit edges and the areaid.sc outline, and
       ``.venv/bin/python -m pytest tests/test_template.py`` reads them back (logic split at 1.66 um, fill
       split at 1.655 um, tap psdm from 0.19 um to 1.275 um, no implant up to 2.04 um, nsdm from 2.04 um to
       3.14 um). The abutment
       check of ``signoff run signoff/hushqa.toml`` passes srinv_1 and slpinv_1 beside
       sky130_fd_sc_hs__tapvpwrvgnd_1, fill_1 and inv_1. The kit's pairs rule judges implants on the merged pair,
       and ``tests/test_check_pairs.py`` passes srinv_1 beside tapvpwrvgnd_1 and fill_1 in N and FS, fails 5 nm
       of implant overlap at a side and passes an exact abutment. The sites rule reads the width from areaid.sc
       and finds no width or height finding among the 390 hs cells (Kit rules, section The hs library).
   * - 9
     - 13 by 20 tables over 36 side states plus the three-state arcs come to about 35,000 transients. At 0.65 s
       each and 5.4 s of model loading per process, that is 48 min on 8 cores and 3.2 h on 2.
     - high
     - One ngspice session per cell and corner that loops with ``alterparam`` under ``set num_threads=1``, on
       the 5 by 5 grid with points added only where a curve bends. The plan surveyed side states at the middle
       point and ran the full table only for the slowest. That left the XOR tables up to 38 % fast at the
       1.5 ns slew, where the other side state is the slower one, so every side state now runs at every entry.
     - ``hushqa char`` (``make lib``) prints its run count and wall time. With every side state at every entry,
       the five cells at both corners took 6,271 transients and 56 operating points in 10 sessions, in 738 s on
       8 cores. An XOR cell at one corner takes about 1,000 transients, twice what the middle survey took, and
       its sessions start first. The sign-off bench ``sides`` holds the XOR tables and input capacitances to
       every side state at the 1.5 ns slew.
   * - 10
     - The 152,100 ordered hs pairs in four arrangements make 608,400 junctions (about 681 CPU-s at 1.12 ms
       each) and about 120 MB of rows, and each fault command repeats the run.
     - medium
     - Pairs are judged by edge class on the template layers (33 left and 17 right classes, about 561 class
       pairs per arrangement). Per-pair rows are written only for failing classes, and the fault commands run on
       hushqa_hs alone.
     - The pairs rule judges side-by-side pairs by edge class and stacked pairs by top and bottom edge class,
       and the summary of ``hushqa check`` prints the class and pair counts. On the hs library it finds 22 left
       and 13 right side classes (33 and 17 when met1 away from the rails also makes a class, as the review
       counted), 33 top and 56 bottom classes, and builds 15,193 junctions for the 152,100 ordered pairs. The
       whole kit on all hs cells and pairs took 9.3 s on 8 cores and 14.1 s on two
       (``.venv/bin/python -m hushqa.cli check --library sky130_fd_sc_hs``, with ``taskset -c 0,1`` for two).
       ``tests/test_check_pairs.py`` judges a side whose nwell changes near it pair by pair, and holds the class
       search to building every junction one by one on a fixed-seed draw. Fault commands run on hushqa_hs alone.
   * - 11
     - No rule reads the CDL or the Liberty, so a garbled CDL or a Liberty file missing a pin passes the kit.
     - medium
     - The views rule holds the port sets of the GDS labels, LEF, CDL and Liberty equal, and the Liberty area
       to the LEF's. An unreadable file stops the run with its name.
     - The views rule of ``hushqa check`` holds the port sets of the GDS labels, the LEF, the CDL and every
       Liberty file equal, and the Liberty area to the LEF's within 0.0001 um2. ``tests/test_check_views.py``
       fails a Liberty missing a pin and a CDL missing a port, and ``tests/test_check_inputs.py`` and
       ``tests/test_check_readers.py`` stop the run, naming the file, on a missing or garbled GDS, LEF, CDL and
       Liberty.
   * - S1
     - The retention rows read Y 10 ns after the mode change and can't tell a driven level from stored charge.
       srinv_1 at ss with Y at 1.6 V and about 8 fF of load, put into deep sleep instead of retain 1, stays near
       the full supply for those 10 ns. Its off devices leak far less than the 130 nA that a 0.16 V drop (the
       0.9 row) would take, so the row passes a cell that holds nothing.
     - high
     - After the 10 ns reading a short current pulse pulls Y 30 % of the supply off its rail and is released.
       Y is read again once the rails have settled, and the worse of the two readings is reported. This only
       tightens the locked rows.
     - ``python3 benches/study/retention_disturb.py`` runs the case on the schematic at ss. Deep sleep entered
       from Y high reads 1.056 of the supply 10 ns after entry and 0.758 twenty ns after the pulse, so the
       pulse turns the false pass into a miss. Retain 1 reads 1.000 and recovers to 1.000 after the pulse. The
       same run puts the floating Y at 9.69 fF with Y high and 8.67 fF with Y low, and gives both directions
       (Sizing of srinv_1, section Retention disturbance). The sign-off bench ``benches/srinv_1.sp`` applies the
       pulse after extraction. Deep sleep keeps 0.299 of the supply of the shift at tt, so it floats, and both
       retention modes read 1.000 and 0.000 after the pulse at both corners
       (``signoff sim signoff/hushqa.toml srinv_1 --corner CORNER``).
   * - S2
     - Stacked pairs are judged by their left and right edge classes, which say nothing about the shared rail.
       A cell with an nwell notch at its top (x from 2.0 um to 3.3 um, y from 3.0 um to 3.52 um) is legal alone,
       because the notch is 1.3 um wide against the 1.27 um nwell spacing. Under an FS cell whose nwell starts
       at y = 3.14 um it leaves a closed gap 0.14 um high. Its sides equal a plain cell's, so the plain cell
       stands in for it, and stacked cells can also meet at any site offset.
     - high
     - Stacked pairs are classed by the whole top or bottom edge to the depth of the largest spacing rule
       (the nwell spacing, 1.27 um) and checked at each site offset at which the two cells overlap.
     - The pairs rule classes stacked pairs by the whole top or bottom edge and judges every site offset. The
       nwell band reaches 1.46 um from the rail, because the flipped neighbour's nwell reaches 0.19 um past it,
       so a notch floor 1.43 um down would close to a 1.24 um hole. ``tests/test_check_pairs.py`` passes the
       review's notched cell alone, fails it under an FS cell, and holds the class to a notch 0.005 um inside
       and outside the band. The nwell notch fault cuts such a notch into slpinv_1, and in the sign-off run of
       ``bash .ci/run`` that closes this work its entry fails ``make qa`` on pairs.
       ``python3 benches/study/review_geometry.py`` finds no nwell spacing marker on the notched cell alone and
       two, around one closed hole, under the FS cell.
   * - S3
     - li1 pins A and B, 0.17 um wide and 0.17 um apart, can each hold an mcon on one track only
       (y = 1.295 um), with the mcon centres 0.34 um apart. The narrowest met1 landings (0.23 um wide) leave
       0.11 um between them against the 0.14 um met1 spacing, yet the access rule passes each pin alone.
     - medium
     - Access requires one choice of landings, one per signal pin, that keep met1 spacing to each other as well
       as to the rest of the cell's met1.
     - The access rule of ``hushqa check`` looks for one choice of landings, one per signal pin.
       ``tests/test_check_access.py`` fails the two pins 0.17 um apart and passes them 0.20 um apart, where the
       pads leave exactly 0.14 um. ``python3 benches/study/review_geometry.py`` finds one met1 spacing marker
       between the two landings of the failing case. No hs cell fails for pins that can't be placed together
       (``make qa-hs``).

Review of the kit
-----------------

Once the kit's rules stood, one reviewer who had not worked on them read the plan, the first review, the kit's
code and documents and a complete build, and hunted failure cases in a scratch copy of the project. Its seven
cases are numbered K1 to K7. The reviewer ran no ``signoff run``, so the fault figures of the last column come from
the sign-off run of CI named there.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K1
     - ``make qa`` failed on a clean copy, because the runner called the pairs rule before its module was merged,
       so every fault whose command is ``make qa`` would fail sign-off's clean run.
     - high
     - A rule joins the runner with its module.
     - The pairs rule is merged, and ``make qa`` passes hushqa_hs with no finding and no verdict not run (the run
       of ``bash .ci/run`` that closes this work).
   * - K2
     - A fault's build step rewrote a built GDS, which made ``make qa`` remake the extraction, the Liberty and the
       block from the damaged cell before the kit ran. The moved pin leaves A on a lone li1 island, so the
       characteriser, not the kit, would have stopped.
     - high
     - Each build step keeps the time stamp of the file that it damages, so ``make`` takes it as built.
     - ``tests/faults/move_pin.py``, ``strap_vvgnd.py`` and ``nwell_notch.py`` restore the time stamp, and
       ``remove_taps.py`` damages ``block.def``, on which nothing is built. ``signoff run signoff/hushqa.toml``
       in CI runs the four fault entries whose command is ``make qa``.
   * - K3
     - The rails rule trusted the labels. srinv_1 with its two virtual-rail bars strapped together, with the VVGND
       label on the VVPWR bar, or with the two labels swapped, passed the rule.
     - high
     - Each virtual rail must be the far side of a transistor from its own rail (the one whose name it ends
       with), and two virtual rails on one net fail.
     - ``tests/test_check_rails.py`` fails the three damaged copies of srinv_1 (the swap in both orders) and
       passes our five cells.
   * - K4
     - The views rule excused from the LEF any port labelled on a well alone, so srinv_1 with A labelled on
       pwell.label and no PIN A in the LEF passed.
     - medium
     - Only a supply (of the manifest, a Liberty power pin, or a LEF pin of USE POWER or GROUND) labelled on a
       well alone is a body port.
     - ``tests/test_check_views.py`` fails A on a well with no PIN, and fails VPB and VNB when neither the
       manifest nor a Liberty file names them as supplies.
   * - K5
     - This table claimed fault catches that no sign-off run had shown.
     - medium
     - A catch is claimed only once a sign-off run has shown it.
     - Rows 4 and 6 name the CI run that passes the fault entries.
   * - K6
     - The kit's output, its document and the pending list lagged behind the code: the block was called placed
       while the rule read the routed block, and edges and rails were called unbuilt.
     - low
     - The wording follows the code.
     - ``hushqa check`` reports "taps on the block", and Kit rules and the pending list name every rule as built.
   * - K7
     - The pin fault moves A by exactly one li1 pitch, so A stays reachable and the access rule passes it. Only
       views catches it, while the plan's table names both rules.
     - low
     - The document names views alone.
     - Kit rules, section Tests, says that only views catches the fault.

Review of the characterisation and the views
--------------------------------------------

After the Liberty came to hold every side state at every entry and to count Y's own capacitance in its load
index, after the Verilog views came to give x where a retention mode holds Y on a weak rail, and after the benches
sides, modes and stage joined the sign-off, one reviewer who had not worked on them read the plan, both earlier
review tables, the README, the datasheet, the pending list, the help of ``signoff``, the characteriser and the
code of the three benches and the Verilog writer. It built the project in a scratch copy, set OpenSTA against
ngspice at 590 points off the benches' grid, ran the XOR views through 220 sequences of retention entries that
race an input edge, runts, short wakes and re-entries at tt and ss, and ran the project's benches on altered
copies of the Liberty. Its seven cases are numbered D1 to D7. It ran no ``signoff run``, no ``make block`` and no
corner other than tt and ss, and read the energy tables and disable arcs in the code only. The retention
sequences found no view that gives a level which the extracted cell does not hold.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - Between the index points OpenSTA read the Liberty up to 14.6 % fast: srinv_2's A rise at 800 ps and 2 fF
       on Y reads 121.3 ps in ngspice and 103.6 ps in OpenSTA at ss. The bend test looks only along the first
       and last row and column of each table. At 2.32 fF srinv_1's A rise misses by 2.0 % on the 10 ps row,
       which the test reads, and by 7.1 % and 7.0 % on the 131.7 ps and 444.5 ps rows, which it does not.
     - high
     - Not fixed. A trial characteriser that tested every row and column, and dropped the quarter of the input
       slew for slews, took 13,460 transients in 2,231 s on 8 cores against 6,271, and still left srinv_2's
       enabling rise 14.6 % fast at ss, so it was not kept. The README states which rows and columns are tested.
     - The bench stage reads points between the index points, and its row ``sta_stage_between_points`` reads
       13.3 % at tt and 14.6 % at ss (``signoff sim signoff/hushqa.toml stage --corner CORNER``). The row
       stays in the pending list with the trial's figures. ``tests/test_char.py`` keeps a bend inside a table
       that adds no point as a listed miss.
   * - D2
     - The bench stage, which stands in for sign-off's arcs check of delays and slews, reads 9 of the 35
       entries of a table. A copy of the Liberty with 46 of srinv_1's A delays 40 % fast (at 39.0 ps and
       444.5 ps, and from 46.14 fF up) gave the same stage figures as the clean one.
     - high
     - The bench stage also reads four points between the index points of every table (250 ps and 800 ps, 2 fF
       and 13 fF). It still reads no entry at most index points.
     - The rows ``hushqa:arcs:*/delay/*`` and ``*/slew/*`` of the pending list name the points that the benches
       read, and say that an entry elsewhere is read by neither.
   * - D3
     - CI does not fit in 60 minutes on two cores. ``make lib`` alone took 3,064 s on cores 0 and 1.
     - high
     - Not fixed.
     - On two cores (``taskset -c 0,1``) ``bash .ci/run`` on a clean clone took 5,216 s, of which ``make lib``
       3,064 s, pytest 524 s and ``signoff run`` 1,517 s, before the benches modes and stage grew. The pending
       list holds the budget.
   * - D4
     - max_capacitance was the largest load index, where srxor2_1's output slew is 4.57 ns at tt and 8.06 ns
       at ss against the inputs' max_transition of 1.5 ns. The kit's inv_1 and xor2_1 stop near 1.1 ns.
     - medium
     - max_capacitance is the net at which the slowest logic edge, driven at the tables' slowest input slew,
       reaches the inputs' max_transition. Enabling edges are left out, because slpinv_1's pass 1.5 ns at
       every load.
     - ``make lib`` gives srxor2_1 81.1 fF at tt and 48.8 fF at ss, and slpinv_1 19.2 fF and 13.9 fF.
       ``tests/test_char.py`` holds the limit to hand figures, just inside and past the last load, with two
       edges in both orders, and ``tests/test_max_capacitance.py`` simulates srinv_1 at its limit at tt in the
       stage bench's deck, where its slower slew reads 1.497 ns.
   * - D5
     - Each Verilog model reads its delays at the middle of its own first table, which moves as points are
       added. srxor2_1's lies at 54.9 fF and srxnor2_1's at 27.9 fF, so a gate-level simulation shows srxor2_1
       the slower, though it is the faster at a fan-out of four.
     - low
     - Not fixed. Each model names the slew and load that its delays are read at.
     - The pending list holds the point.
   * - D6
     - The bench modes can't catch a view that gives x too often. A view that is x in every retention mode
       passes it, and the committed XOR views give x at 28 and 27 of 38 readings where the cell is within
       10 % of a rail.
     - low
     - Not fixed. An x view is pessimistic but never wrong.
     - ``signoff sim signoff/hushqa.toml modes --corner CORNER`` prints each cell's count of x readings, and the
       pending list holds the missing bound.
   * - D7
     - The bench sides passed an input capacitance at the mean of two side states (3.8 % low) within its 5 %.
     - low
     - A row of its own holds each XOR input's capacitance within 1 % of the side state that gives the most.
     - The row ``xor_input_capacitance`` reads 0.53 % at tt and 0.43 % at ss
       (``signoff sim signoff/hushqa.toml sides --corner CORNER``). ``tests/test_tables.py`` fails a B
       capacitance at the mean of 4.84 fF and 5.22 fF and passes one at the larger.

