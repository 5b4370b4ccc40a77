Routed block
============

The block is where our cells have to place, route and time like any other row cells. Its first form,
``hushqa_parity8``, is the 8-bit parity of the parity and compare unit, built from the five first-release cells
of hushqa_hs. The core cells (srxor3_1, srcmpgt2_1 and srwldrv_1) and the compare half of the unit join it when
they are drawn.

Function
--------

Seven XOR-type cells reduce ``d[7:0]`` in a tree of three levels. The pair of ``d[6]`` and ``d[7]`` is an
srxnor2_1, so that stage is inverted, and the srxnor2_1 of the second level takes the inversion back out. srinv_1
drives ``even`` and the inputs of the two output cells, srinv_2 drives ``odd``, and slpinv_1 drives ``odd_rs``.
slpinv_1 never reaches either rail, and a full-swing gate fed by it draws static current, so it drives its port
and nothing else. ``make block`` refuses a netlist in which a reduced-swing output reaches any cell input.

=========  =========  ===================================================================
port       direction  function
=========  =========  ===================================================================
d[7:0]     input      data word
slp        input      SLP of every cell, low in the active mode
slpb       input      SLPB of every cell, high in the active mode
odd        output     high for an odd number of ones in ``d`` (srinv_2)
even       output     the complement of ``odd`` (srinv_1)
odd_rs     output     ``odd`` at slpinv_1's reduced swing, for an off-block load only
=========  =========  ===================================================================

In deep sleep (``slp`` high, ``slpb`` low) every output floats. The retention modes are not used at the block
level, and the timing holds the block in the active mode.

The testbench ``block/parity8_tb.v`` runs the netlist over the cells' Verilog models beside the behavioural
model ``block/parity8_model.v``. It checks all 256 words in the active mode and two words in deep sleep, where
the cell models and the behavioural model both give Z on every output.

Flow
----

``make block`` writes everything into ``build/block/``. It runs these steps in order, and any of them that fails
stops the build:

===========  ==========================================================================================
step         what it does
===========  ==========================================================================================
netlist      Yosys reads the netlist over the cells' models (an unknown cell or port fails), then every
             cell must be ours with all pins connected, SLP and SLPB on the block's ``slp`` and ``slpb``,
             and each reduced-swing output on one output port alone
bench        Icarus Verilog runs the testbench, which must print one verdict and no mismatch
flow         OpenROAD runs ``block/flow.tcl``
stream       KLayout writes ``block.gds`` from the DEF, our cells' GDS and the platform's GDS
masters      lists the masters of ``block.odb``, and fails on any kit cell other than the tap and fill
             cells and on any cell of the manifest without an instance
timing       OpenSTA runs ``block/timing.tcl`` at each corner of the locked limits
===========  ==========================================================================================

The OpenROAD script reads the platform's technology and merged LEF and our LEF, and takes the tap master, the
fill cells, the routing layers and the site from the platform's ``config.mk``. It then runs the floorplan at 25 %
utilisation with a 2 um margin, the platform's ``make_tracks.tcl``, pin placement on met2 and met3,
``tapcell.tcl`` and ``pdn.tcl``, global placement at a target density of 0.6, detailed placement and
``check_placement``, ``fastroute.tcl``, global and detailed route, fill cells and a second ``check_placement``.
It writes ``placed.odb`` (after placement, with the taps, for the taps rule), ``block.odb``, ``block.def``,
``block.v`` and ``block.spef``. The script fails if detailed route leaves a violation. It has no resizer and no
clock tree step, because none of our cells is a buffer and a kit buffer has no netlist for the routed LVS.
OpenROAD takes at most ``BLOCK_THREADS`` threads (4 by default).

The utilisation is low because ``pdn.tcl`` needs a core at least 28.8 um wide for its met4 straps (their offset
of 13.6 um and total width of 15.2 um). At 40 % the core is 24.96 um wide, and ``pdngen`` stops with PDN-0185.

The platform's technology file for KLayout names its LEF and DEF layer suffixes in a form that this KLayout
does not read, so ``block/stream.py`` sets them itself. Without them every routed shape lands on a made-up
layer, and LVS finds the routing open.

Taps
----

The script places the taps with the platform's ``tapcell.tcl``, whose checkerboard (27.84 um in inner rows,
staggered by 13.92 um, and 13.92 um in the first and last rows) is the row template's tap policy, read back by
``tests/test_template.py``. ``placed.odb`` keeps the placed block with its taps for the taps rule.

Timing
------

``block/parity8.sdc`` times the ports against a virtual clock of 10 ns, with zero input and output delay, the
middle input slew of the kit's tables (131.7 ps) and four srinv_1 inputs (7.7 fF) on each output. SLP and
SLPB are held at the active mode by case analysis. The parasitics are OpenRCX's, from the platform's
``rcx_patterns.rules``, and the same SPEF is read at both corners.

``block/timing.tcl`` fails when an instance has no Liberty cell, or when any data pin of any instance or any
data port lies on no timed path. A cell whose Liberty lacks an arc therefore fails the build instead of leaving
its fan-out unconstrained. It also fails on a negative slack.

Figures
-------

These are the figures of one run of ``make block`` on this machine, which prints each of them. The instance
count and the utilisation are from OpenROAD's log (``build/block/flow.log``), and the paths from the timing
reports (``build/block/timing_CORNER.rpt``).

=================================  ====================================================================
figure                             value
=================================  ====================================================================
instances                          105: 10 of ours, 11 taps and 84 fill cells
die and core                       36.185 um square, core 31.68 um by 29.97 um (9 rows of 66 sites)
utilisation                        27.3 % of the core for our cells, 29 % with the taps
detailed-route violations          14, 5, 2 and 0 after passes 0 to 3
worst path at tt_025C_1v80         d[4] to odd_rs, 1.543 ns, slack 8.457 ns against 10 ns
worst path at ss_100C_1v60         d[4] to odd_rs, 2.577 ns, slack 7.424 ns against 10 ns
wall time, 8 cores                 3.9 s (``/usr/bin/time make block``, with the library built)
wall time, two cores               5.2 s (``/usr/bin/time taskset -c 0,1 make block``), 3.7 s of it in OpenROAD
=================================  ====================================================================

The worst path at both corners runs through srxor2_1 (``u_pair2``), srxnor2_1 (``u_quad1``), srxor2_1 again
(``u_parity``), srinv_1 and slpinv_1. slpinv_1 alone takes 0.72 ns of it at ss, because its reduced swing is slow
to cross half the supply.

``signoff run signoff/hushqa.toml --only routed`` passes routed on this block: every cell of the library is
used as now drawn, 160 devices match in LVS, and neither Magic nor KLayout finds a DRC violation.
