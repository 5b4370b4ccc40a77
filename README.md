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

VPB and VNB are the nwell and substrate ports. They are labelled on the wells and have no metal, so the LEF has no
PIN for them (a PIN on the rail's met1, as the kit draws it, would lie on another net's metal).

SLP low and SLPB high is the active mode, SLP high and SLPB low is deep sleep, in which Y floats. The two other
pairs are the retention modes of srinv_1. The sizes come from two schematic studies, the slpinv_1 swing study and
the srinv_1 sizing study (`doc/`), whose benches also run on the extracted netlists
(`make extract && python3 benches/study/extracted_check.py`). The open items are in `signoff/pending`.

## Layout

| folder | what it holds |
|---|---|
| `template/sky130hs.toml` | the row template: height, site, grid, tracks, rails, wells, the kit's three edge profiles, tap policy, layers |
| `hushqa/draw/` | device primitives (gdstk), the two-row cell generator and the LEF writer |
| `cells/FAMILY/` | each family's recipe and hand-written schematics; `cells/library.toml` is the manifest |
| `views/` | committed LEF and Verilog views, compared with fresh builds by the sign-off |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `benches/study/` | the sizing studies (ngspice, one process a case) |
| `doc/` | studies, the design review table and the kit's rules |

## Commands

On a fresh machine of the project's kind, from the project's root:

    make                  # builds the layouts and LEF, runs the sign-off and prints the pending list
    bash .ci/run          # installs what CI uses and runs `make test`: pytest, the build and the sign-off

Nothing else needs to be typed. The Makefile makes the project's Python environment in `.venv` from
`pyproject.toml` on first use (with `python3.11`, or `python3` where there is no 3.11) and runs every step with
it. `.ci/run` also installs `make` and `rsync` from Debian's packages and starts from a fresh `.venv` and `build`.

| target | what it does | where the outputs land |
|---|---|---|
| `all` (the default) | `signoff`, then `pending` | as for those targets |
| `venv` | makes the Python environment from `pyproject.toml` | `.venv/` |
| `gds`, `lef` | draws every cell of `cells/library.toml` and writes its LEF, all or none | `build/gds/CELL.gds`, `build/lef/CELL.lef` |
| `extract` | `signoff extract signoff/hushqa.toml`, the netlists that the benches simulate | `build/extracted/CELL.spice` |
| `kitref` | extracts the kit's inv_1, inv_2, xor2_1 and xnor2_1 from the platform GDS with Magic, as references for the benches (the kit ships no netlist of its hs cells) | `build/kitref/CELL.spice` |
| `views` | copies the built LEF over the committed copies, after a layout change | `views/lef/` |
| `signoff` | `signoff run signoff/hushqa.toml` | `build/signoff/hushqa/` (report.json and each tool's log) |
| `pytest` | the unit tests | none |
| `pending` | prints `signoff/pending` | none |
| `test` | `pytest`, `signoff` and `pending`; this is the test command that CI calls | as above |
| `clean` | removes `build/` | none |

Each step prints its wall time. Each built layout and LEF is a target of its own, so a missing or empty one is
drawn again. A draw that fails for any cell leaves no `build/gds` or `build/lef` behind, so no older layout can be
signed off in its place.

The project needs the machine's `signoff` command, which judges the drawn cells (DRC, LVS, extraction, LEF,
abutment, originality), their models and the specification. Only a last line of `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason. The build also needs
Magic, Netgen, KLayout and ngspice on PATH, and two folders in the environment:

| variable | what it must hold |
|---|---|
| `PDK_ROOT` | `sky130A` with its `libs.tech` (the set-up of Magic and Netgen, and the combined ngspice models in `libs.tech/combined/sky130.lib.spice`) |
| `FLOW_HOME` | OpenROAD-flow-scripts' `flow` folder with `platforms/sky130hs` (`config.mk`, the technology and merged LEF, `make_tracks.tcl`, `tapcell.tcl`, the layer map and `gds/sky130_fd_sc_hs.gds`) |
