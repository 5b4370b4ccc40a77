# hushqa: build the library's views, run the sign-off and the tests.
VENV = .venv
PYTHON = $(VENV)/bin/python
BASE_PYTHON := $(shell command -v python3.11 || command -v python3)
HUSHQA = $(PYTHON) -m hushqa.cli
TIMED = scripts/timed
CONFIG = signoff/hushqa.toml

CELLS := $(shell sed -n 's/^name = "\(hushqa_hs__[A-Za-z0-9_]*\)".*/\1/p' cells/library.toml)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
VERILOG := $(CELLS:%=build/verilog/%.v)
VERILOG_CORNER = tt_025C_1v80
VERILOG_LIBS := $(patsubst %,build/lib/%__$(VERILOG_CORNER).lib,hushqa_hs hushqa_hs_rs)
KITREF := $(patsubst %,build/kitref/sky130_fd_sc_hs__%.spice,inv_1 inv_2 xor2_1 xnor2_1)
SOURCES := $(wildcard cells/*/recipe.py hushqa/*.py hushqa/draw/*.py) cells/library.toml template/sky130hs.toml
SCHEMATICS := $(wildcard cells/*/*.spice)

.PHONY: all venv gds lef extract kitref verilog views signoff test pytest pending clean FORCE
.DELETE_ON_ERROR:

all: signoff pending

# The project's own environment, made from pyproject.toml on first use.
$(VENV)/.installed: pyproject.toml
	rm -rf $(VENV)
	$(TIMED) venv $(BASE_PYTHON) -m venv $(VENV)
	$(TIMED) pip $(VENV)/bin/pip install -q --disable-pip-version-check -e ".[test]"
	touch $@

venv: $(VENV)/.installed

# One draw writes every layout and LEF, or none of them. An empty file left by an interrupted copy is drawn
# again even when it is newer than its sources.
$(GDS) $(LEF) &: $(SOURCES) | $(VENV)/.installed
	$(TIMED) draw $(HUSHQA) draw --out build

$(shell find build/gds build/lef -type f -empty 2>/dev/null): FORCE

gds: $(GDS)
lef: $(LEF)

$(EXTRACTED) &: $(GDS) $(SCHEMATICS) $(CONFIG)
	$(TIMED) extract signoff extract $(CONFIG)

extract: $(EXTRACTED)

# The kit ships no netlist of its hs cells, so the reference cells are extracted from the platform GDS.
$(KITREF) &: scripts/kitref.tcl
	mkdir -p build/kitref
	cd build/kitref && $(CURDIR)/$(TIMED) kitref magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $(CURDIR)/scripts/kitref.tcl > magic.log 2>&1
	@for netlist in $(KITREF); do grep -q '^X' $$netlist || { echo "$$netlist holds no transistor" >&2; exit 1; }; done

kitref: $(KITREF)

# The models take their function from the manifest and their specify delays from the typical corner's Liberty.
$(VERILOG) &: $(VERILOG_LIBS) cells/library.toml $(wildcard hushqa/views/*.py) | $(VENV)/.installed
	$(TIMED) verilog $(HUSHQA) verilog --lib build/lib --corner $(VERILOG_CORNER) --out build/verilog

verilog: $(VERILOG)

# copy the built abstracts and models over the committed ones, after a change to a layout or a model
views: $(LEF) $(VERILOG)
	cp $(LEF) views/lef/
	cp $(VERILOG) views/verilog/

signoff: $(GDS) $(LEF) $(VERILOG)
	$(TIMED) signoff signoff run $(CONFIG)

pytest: | $(VENV)/.installed
	$(TIMED) pytest $(PYTHON) -m pytest -q

pending:
	@echo "== signoff/pending: open items"
	@cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build

FORCE:
