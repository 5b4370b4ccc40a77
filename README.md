# hushqa

hushqa is a QA kit for SKY130 standard cells on the 3.33 um high-speed row of the sky130hs platform (site
`unit`), together with `hushqa_hs`, our own library of power-gated inverters and XOR-type cells that the kit is
proved on. Every cell sits between two virtual rails, VVPWR and VVGND, which sleep devices on SLP and SLPB join to
VPWR and VGND. The sleep network follows "Novel Sleep Transistor Techniques for Low Leakage Power Peripheral
Circuits" (Rajani and Kulkarni), sections 3.2 and 4.

## Cells

| cell | function | sites | sleep network |
|---|---|---|---|
| hushqa_hs__slpinv_1 | Y = !A, reduced swing | 24 | sixteen lvt nfet fingers VPWR to VVPWR on SLPB, three lvt pfet fingers VVGND to VGND on SLP, and an inverter of one 0.42 um nfet and two 0.55 um pfet fingers |
| hushqa_hs__srinv_1 | Y = !A | 9 | an nfet and a pfet on each side, two pfet header fingers, a long hvt pfet footer (four modes) |
| hushqa_hs__srinv_2 | Y = !A | 10 | srinv_1 at twice the drive: two fingers of each logic device, four pfet header fingers and two nfet footer fingers (four modes) |
| hushqa_hs__srxor2_1 | Y = A ^ B | 17 | the network of srinv_1, feeding two input inverters and a four-plus-four XOR stage |
| hushqa_hs__srxnor2_1 | Y = !(A ^ B) | 17 | the network of srinv_1, feeding two input inverters and a four-plus-four XNOR stage |

VPB and VNB are the nwell and substrate ports. They are labelled on the wells and have no metal, so the LEF has no
PIN for them (a PIN on the rail's met1, as the kit draws it, would lie on another net's metal).

SLP low and SLPB high is the active mode, SLP high and SLPB low is deep sleep, in which Y floats. The two other
pairs are the retention modes of every cell but slpinv_1. Retain 1 keeps VVPWR strong and VVGND weak, and retain 0
the reverse, so Y holds only the level that the strong rail drives. The manifest's `retention` says how each cell
gets there: srinv_1 and srinv_2 follow A to it, and the XOR cells keep it only as they entered it from the active
mode, while the inputs stay. In a retention mode the Verilog views give x wherever Y holds no such level, and
slpinv_1's view gives x in both pairs, because one of its virtual rails is cut there and Y no longer follows A. The
sizes come from two schematic studies, the slpinv_1 swing study and the srinv_1 sizing study (`doc/`), whose
benches also run on the extracted netlists (`make extract && python3 benches/study/extracted_check.py`). The open
items are in `signoff/pending`.

## Liberty

Each cell is characterised after extraction, with RC parasitics, at the two corners that the locked limits name
(tt_025C_1v80 and ss_100C_1v60). The libraries follow the kit's hs Liberty in units and thresholds, with delays
from 50 % to 50 % of the supply and slews from 20 % to 80 %. slpinv_1 never reaches 20 % or 80 %, so it has a
library of its own, `hushqa_hs_rs`, with slews from 30 % to 60 %. The manifest gives each cell its library.
The library is characterised, and its levels are stated, at tt_025C_1v80 and ss_100C_1v60 only. At a slow corner
at -40 C and 1.6 V, slpinv_1 fails its stated swing 10 ns after an edge.

| library | cells | slews between |
|---|---|---|
| `hushqa_hs__CORNER.lib` | srinv_1 and every later cell | 20 % and 80 % |
| `hushqa_hs_rs__CORNER.lib` | slpinv_1 | 30 % and 60 % |

One ngspice session characterises one cell at one corner, and the sessions run side by side on the free cores
(`hushqa char --workers N`). Inputs are straight ramps. Every measured edge comes at least 10 ns after the
opposite change, and exactly `step_ns` after it where the manifest gives one, so slpinv_1 is read as its
datasheet and the sign-off read it. Every side state of an arc is simulated at every entry of its table, and the
entry holds the slowest of them, so the tables of an XOR input take the other input's slower level wherever
that is. An input's capacitance is taken in the side state that gives the most. Tables start as 5 by 5 over the
index range of the kit's inv_1, and a middle point joins the index wherever linear interpolation along the first
or last row or column misses it by over 3 % (of the figure plus a quarter of the input slew). Rows and columns
inside the table are not tested, and there OpenSTA can read the table fast (see `signoff/pending`). Where a curve
steps rather than bends, `hushqa char` prints a note instead. slpinv_1's loads stop at
`max_load_pf` of the manifest, beyond which its output does not cross its thresholds within its step.

Y is a three-state output that floats in deep sleep, and its pin states its capacitance with the driver off.
OpenSTA adds that capacitance to the net that Y drives, so the load index of every table is the whole net's
capacitance, Y's own included, as in the kit's three-state cells: an entry simulated with a capacitor C stands at
C plus Y's capacitance, and the first index point is Y alone. Y's max_capacitance is the net at which its slowest
logic edge, driven at the tables' slowest input slew, reaches the inputs' max_transition. The header of each
library says how its energies, disable delays, capacitances and leakage are defined. `hushqa char` prints its
transient count and wall time, and a failed measurement leaves no library behind.

## Layout

| folder | what it holds |
|---|---|
| `template/sky130hs.toml` | the row template: height, site, grid, tracks, rails, wells, the kit's three edge profiles, tap policy, layers |
| `hushqa/draw/` | device primitives (gdstk), the two-row cell generator, the li1 channel router and the LEF writer (Drawing, in `doc/`) |
| `hushqa/char/` | the characteriser, `hushqa char`, which writes the Liberty libraries from the extracted netlists |
| `cells/FAMILY/` | each family's recipe and hand-written schematics; `cells/library.toml` is the manifest |
| `views/` | committed LEF, Liberty and Verilog views, compared with fresh builds by the sign-off |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `benches/` | the sign-off benches, one ngspice deck a cell (`benches/slpinv_1.sp`, `benches/srinv_1.sp`) |
| `benches/leakage.sp` | the leakage session: every cell in each mode beside the kit's inv_1 and xor2_1, written from the manifest by `python3 -m hushqa.leakage write` |
| `benches/study/` | the sizing studies (ngspice, one process a case) |
| `hushqa/check/` | the kit, `hushqa check`: its input readers, rules, runner and reports |
| `tests/faults/` | the build steps that plant the specification's faults in a copy of the project for the sign-off |
| `doc/` | studies, the design review table and the kit's rules |

## Commands

On a fresh machine of the project's kind, from the project's root:

    make                  # builds the layouts, LEF, Liberty and block, runs the kit and the sign-off, prints the pending list
    bash .ci/run          # installs what CI uses and runs `make test`: pytest, the build, the kit and the sign-off

Nothing else needs to be typed. The Makefile makes the project's Python environment in `.venv` from
`pyproject.toml` on first use (with `python3.11`, or `python3` where there is no 3.11) and runs every step with
it. `.ci/run` also installs `make` and `rsync` from Debian's packages and starts from a fresh `.venv` and `build`.

| target | what it does | where the outputs land |
|---|---|---|
| `all` (the default) | `qa`, `qa-hs`, `signoff`, then `pending` | as for those targets |
| `venv` | makes the Python environment from `pyproject.toml` | `.venv/` |
| `gds`, `lef` | draws every cell of `cells/library.toml` and writes its LEF, all or none | `build/gds/CELL.gds`, `build/lef/CELL.lef` |
| `extract` | `signoff extract signoff/hushqa.toml`, the netlists that the benches simulate | `build/extracted/CELL.spice` |
| `kitref` | extracts the kit's inv_1, inv_2, xor2_1 and xnor2_1 from the platform GDS with Magic, as references for the benches (the kit ships no netlist of its hs cells) | `build/kitref/CELL.spice` |
| `lib` | `hushqa char`: characterises every cell at every corner of the locked limits from the extracted netlists, all libraries or none | `build/lib/LIBRARY__CORNER.lib` |
| `verilog` | writes each cell's Verilog model, with its function and modes from the manifest and its `specify` delays from every table of the tt_025C_1v80 Liberty in `build/lib/`, all read at one slew and load for each cell (the middle entry of its first input's cell_rise table), which the model names | `build/verilog/CELL.v` |
| `block` | checks the netlist of the routed block and simulates it over all 256 words with Icarus Verilog, places and routes it with OpenROAD (at most `BLOCK_THREADS`, default 4), streams its GDS with KLayout, lists its masters and times it with OpenSTA at both corners (Routed block, in `doc/`) | `build/block/` (`placed.odb`, `placed.def`, `block.odb`, `block.def`, `block.gds`, `block.spef`, the logs and the timing reports) |
| `views` | copies the built LEF, Liberty and Verilog models over the committed copies, after a change to a layout or a model | `views/lef/`, `views/lib/`, `views/verilog/` |
| `qa` | `hushqa check` on hushqa_hs: the kit's rules (grid, sites, views, access, edges, rails, pairs) on every cell and pair with the kit's tap, fill and inv_1, and taps on the routed block; any finding fails (Kit rules, in `doc/`) | `build/hushqa/hushqa_hs/` (a report and a KLayout marker database a cell, `pairs.txt`, `block.txt`, `summary.txt`) |
| `qa-hs` | `hushqa check` on all 390 cells and 152,100 ordered pairs of the platform's sky130_fd_sc_hs; findings are counted | `build/hushqa/sky130_fd_sc_hs/` |
| `signoff` | `signoff run signoff/hushqa.toml`, after `block` | `build/signoff/hushqa/` (report.json and each tool's log) |
| `pytest` | the unit tests | none |
| `pending` | prints `signoff/pending` | none |
| `test` | `pytest`, `qa`, `qa-hs`, `signoff` and `pending`; this is the test command that CI calls | as above |
| `clean` | removes `build/` | none |

Each step prints its wall time. Each built layout and LEF is a target of its own, so a missing or empty one is
drawn again. A draw that fails for any cell leaves no `build/gds` or `build/lef` behind, so no older layout can be
signed off in its place.

The project needs the machine's `signoff` command, which judges the drawn cells (DRC, LVS, extraction, LEF,
abutment, originality), their models and the specification. Only a last line of `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason. The build also needs
Magic, Netgen, KLayout and ngspice on PATH, for the block also OpenROAD, OpenSTA (`sta`), Yosys and Icarus Verilog
(`iverilog`, `vvp`), and two folders in the environment:

| variable | what it must hold |
|---|---|
| `PDK_ROOT` | `sky130A` with its `libs.tech` (the set-up of Magic and Netgen, and the combined ngspice models in `libs.tech/combined/sky130.lib.spice`) |
| `FLOW_HOME` | OpenROAD-flow-scripts' `flow` folder with `platforms/sky130hs` (`config.mk`, the technology and merged LEF, `make_tracks.tcl`, `tapcell.tcl`, the layer map and `gds/sky130_fd_sc_hs.gds`) |
