Drawing
=======

Every cell of hushqa_hs is drawn by the two-row generator in ``hushqa/draw/rowcell.py`` from a recipe in
``cells/FAMILY/recipe.py``. The n row of diffusion hangs from y = 1.05 um and the p row stands on y = 1.87 um,
and both rows share one grid of contact columns. A net that stands in both rows of one column gets one li1
strip, a net named in ``joins`` is joined in met1 on the track that the recipe gives, and a net named in
``channel`` is handed to the channel router described below.

Channel router
--------------

The router (``hushqa/draw/router.py``) joins the terminals of a net in li1 between the two rows. Each net gets
one horizontal trunk on a channel track, and each of its terminals gets a vertical branch in its own contact
column from the terminal's li1 to that trunk. Everything is li1, so the router draws no contact of its own.
The net already reaches diffusion through the terminals' licons, and a gate net reaches poly through its
poly contact, which the router takes as one more terminal of the net.

A recipe names its routed nets in a tuple:

.. code-block:: python

   Recipe(name="hushqa_hs__probe_1", n=[...], p=[...], pads={...}, channel=("P", "Q"))

A recipe without ``channel`` draws exactly as before.

Tracks
~~~~~~

The tracks lie one li1 pitch (0.34 um) apart. The lowest one is the first met1 track whose trunk clears the n
row, so that an output on it can take an mcon, and the others follow as long as the trunk stays below the p
row. The sky130hs row gives two tracks:

=====  ==============  ======================
track  centre (um)     trunk li1 (um)
=====  ==============  ======================
1      1.295           1.21 to 1.38
2      1.635           1.55 to 1.72
=====  ==============  ======================

``test_tracks_by_hand`` in ``tests/test_router.py`` holds these positions. A trunk on track 1 needs the n-row
li1 of every column that it passes to end at 1.04 um or below, and a trunk on track 2 needs the p-row li1 to
start at 1.89 um or above. This holds beside the 0.42 um nfets and the 0.55 um to 1.13 um pfets of srinv_1,
but not beside the 0.68 um sleep nfets of slpinv_1, whose li1 ends at 1.045 um, nor where the contacts just
fill the diffusion (0.63 um, with li1 from 1.07 um in the n row and from 1.85 um in the p row). The router then
names the terminal that the trunk would touch. ``test_terminals_that_a_trunk_passes`` holds these edges.

Assigning the tracks
~~~~~~~~~~~~~~~~~~~~

Because branches and trunks share one layer, a branch blocks its column on one side of its own trunk. A net
whose branch climbs from the n row must therefore lie below every other trunk that crosses that column, and a
net whose branch comes down from the p row must lie above. These vertical constraints are collected first, and
a cycle among them is an error. The tracks are then filled from the top, each one by the left-edge rule: the
nets whose upper neighbours are all placed are taken in order of their left ends, and a net goes on the track
when its trunk keeps the li1 spacing from every trunk already there and its trunk and branches keep it from
every other net's li1. The result depends only on the geometry, so the order of the names in ``channel``
changes nothing.

An output among the channel nets is labelled where an mcon on a met1 track fits inside its routed li1, on the
met1 track nearest its trunk.

What it refuses
~~~~~~~~~~~~~~~

The router either draws every channel net or raises ``DrawError`` naming the cell and the net, and the cell
then gets no layout at all. It refuses:

- a net that finds no free track, for example three nested nets in a channel of two tracks;
- a cycle of vertical constraints, such as two nets that each climb through the other's trunk;
- a trunk that would come within 0.17 um of another net's li1, such as a poly contact in its span (a poly
  contact sits across both tracks, so a trunk never passes one of another net);
- a channel net without a terminal, or with terminals in one column only;
- a supply, a name that is not a string, a net also named in ``joins``, and a ``channel`` that is not a tuple;
- a terminal outside the cell or more than one li1 pitch from the channel, and a box that is garbled, empty,
  narrower than li1 or off the 0.005 um grid.

Tests
~~~~~

The router's tests build their channels by code, and a small test cell of their own (``hushqa_hs__probe_1``,
which is not in the library) runs them through the generator. They cover a channel that fits exactly, one that
needs a third track, swapped nets, the li1 spacing just at and 5 nm inside its limit, a cycle, a poly contact
in a trunk's way and every refused input. Run them with::

    .venv/bin/python -m pytest -q tests/test_router.py
