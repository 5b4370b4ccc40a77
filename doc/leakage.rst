Leakage session
===============

The leakage figures of the specification come from one ngspice session a corner, which holds every cell of
the library in each of its modes beside the kit's sky130_fd_sc_hs__inv_1 and sky130_fd_sc_hs__xor2_1. Each
instance holds one mode and one input vector. It has its own source on VPWR and VPB, its output is open, and
VGND and VNB are at ground. A figure is the current drawn from that source, in pA, averaged over the vectors
of its mode.

The inputs, SLP and SLPB included, come from two sources (low and high) that all instances share. Their
current is not counted. The session reads it anyway and fails if it reaches 0.1 pA. ``make signoff`` logs
it in ``command.log`` of each corner's run, under 1e-4 pA in all at both corners, because the combined
models carry no gate current.

==========  ===  ====  ======================================================
mode        SLP  SLPB  input vectors
==========  ===  ====  ======================================================
active      0    1     every vector
deep_sleep  1    0     every vector
retain1     0    0     the vectors that give a high output in the active mode
retain0     1    1     the vectors that give a low output in the active mode
==========  ===  ====  ======================================================

A retention mode holds the level that the cell drove when the mode was entered, so it is read only with the
inputs that drive that level (for srinv_1, retain 1 with A low and retain 0 with A high). The kit cells are
read in the active mode only.

Operating points
----------------

Each instance is read at an operating point, which is the settled state. A transient would have to run for
a long time, because the virtual rails move slowly after a mode change. When srinv_1 enters retain 0 from
the active mode with Y low, its VVPWR is still more than 30 mV above its settled level 1 us later and
reaches it within 1 ms (``tests/test_leakage.py``, on the schematic at tt). The cells are static, so every
input vector has one operating point. Each Y has a ``.nodeset`` at its active level, which only starts the
solver from the state that the mode is entered from. A test starts every Y at the other rail and reads the
same figures.

ngspice falls back to a short transient when gmin and source stepping both fail, and takes its end as the
operating point. The session fails when that happens, since such a point is not settled.

gmin
----

ngspice's default gmin (1e-12 S) puts a conductance from every node to ground, and an extracted cell has
dozens of nodes in its RC network. At 1e-12 S slpinv_1 reads 67.7 pA in the active mode at tt, against
1.61 pA at 1e-18 S. The session therefore reads every instance at 1e-18 S, and again at 1e-15 S. gmin's
current grows in step with gmin, so the difference between the two readings, divided by 999, is gmin's
share of the first one. The session fails when that share is over 1 % of a reading of 1 pA or more.

The two readings themselves do not always agree within 1 %. slpinv_1 with A high reads 3.185 pA at
1e-18 S and 3.252 pA at 1e-15 S at tt (``leakage.log`` of the tt run of ``make signoff``), as gmin at
1e-15 S draws 0.067 pA through the nodes of its RC network. gmin's share of the first reading is then
7e-5 pA.

Readings under 0.1 pA are at the numerical floor. They are printed as they come, and only their being
small is meaningful.

Figures
-------

The figures in pA, from ``make signoff`` (``build/signoff/hushqa/spec/values.csv``), on the extracted
netlists with RC parasitics:

=======================  ============  ============
figure                   tt_025C_1v80  ss_100C_1v60
=======================  ============  ============
hs_inv_1                 146.4         892.8
hs_xor2_1                232.6         1716
slpinv_1_active          1.602         33.72
slpinv_1_sleep           0.0080        20.17
srinv_1_active           103.3         692.5
srinv_1_sleep            0.043         6.791
srinv_1_retain1          0.0071        7.444
srinv_1_retain0          6.064         251.8
=======================  ============  ============

The slpinv_1 sleep and srinv_1 sleep and retain1 figures at tt are at the floor.

The srinv_1 comparison bench of "Sizing of srinv_1" (section Comparison bench) reads the same states with
its own deck. ``python3 benches/study/srinv_compare.py --extracted`` gives srinv_1 103 pA and 693 pA in the
active mode, inv_1 146 pA and 893 pA, and srinv_1 under 0.1 pA and 6.79 pA in deep sleep, at tt and ss.
Its retention figures differ, because it averages them over both levels of A.

The 1e-12 S figure above comes from the tt session with its second operating point moved to that gmin::

    cd build/signoff/hushqa/spec/leakage/tt_025C_1v80
    sed 's/gmin=1e-15/gmin=1e-12/' leakage.sp > gmin12.sp && ngspice -b gmin12.sp

Running the session
-------------------

``benches/leakage.sp`` is written from the manifest by ``python3 -m hushqa.leakage write``, and the session
refuses to run when the committed deck differs from a fresh one. The deck includes the sign-off header, the
sign-off netlist of our cells and the two kit netlists of ``make kitref``.

signoff holds no netlist of the kit's hs cells, and stops any bench that names one. The leakage bench is
therefore a command bench (``.venv/bin/python -m hushqa.leakage run``) that lists our cells for
``$SIGNOFF_NETLIST`` and includes the kit netlists itself. It checks that each subcircuit has the port
order that the deck uses, runs ngspice in ``$SIGNOFF_DIR`` (``leakage.sp`` and ``leakage.log`` stay
there), and prints the figures as ``name = value``. ``make signoff`` builds ``build/kitref`` first.

To add a cell, add it to ``cells/library.toml``, write the deck again, and add its name to the ``cell``
list of the leakage bench in ``signoff/hushqa.toml``. The rows of cells that are not built yet are reported
as not measured.

Checks
------

``tests/test_leakage.py`` holds the session to second simulations at ss on the schematics:

- inv_1 with A high reads what its pfet reads alone with the supply across it, and with A low what its
  nfet reads, within 1 %, and its figure is the mean of the two.
- srinv_1's readings in each mode equal those of the comparison bench's deck within 1 %.
- Starting every Y at the other rail gives the same readings above the floor.
