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
# one Liberty file a library and corner: the library's own and those that cells name, at the locked corners
LIBRARIES := hushqa_hs $(shell sed -n 's/^liberty = "\(.*\)"$$/\1/p' cells/library.toml | sort -u)
CORNERS := $(shell awk '/^\[\[corner\]\]/ {corner = 1} corner && /^name = / {gsub(/"/, "", $$3); print $$3; corner = 0}' signoff/hushqa.limits.toml)
LIBS := $(foreach library,$(LIBRARIES),$(CORNERS:%=build/lib/$(library)__%.lib))
# the Liberty reader and the function parser, which no layout depends on
SHARED := hushqa/liberty.py hushqa/function.py
SOURCES := $(wildcard cells/*/recipe.py hushqa/draw/*.py) hushqa/cli.py hushqa/manifest.py hushqa/template.py \
  cells/library.toml template/sky130hs.toml
SCHEMATICS := $(wildcard cells/*/*.spice)
CHAR_SOURCES := $(wildcard hushqa/char/*.py) $(SHARED) hushqa/cli.py hushqa/manifest.py cells/library.toml \
  signoff/hushqa.limits.toml

.PHONY: all venv gds lef extract kitref lib verilog views block qa qa-hs signoff test pytest pending clean FORCE
.DELETE_ON_ERROR:

all: qa qa-hs signoff pending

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

$(shell find build/gds build/lef build/lib -type f -empty 2>/dev/null): FORCE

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

# the leakage session and its tests simulate the kit's cells from build/kitref
signoff: $(KITREF)
pytest: $(KITREF) $(GDS)

# Every library is written at once from the extracted netlists, or none of them.
$(LIBS) &: $(EXTRACTED) $(CHAR_SOURCES) | $(VENV)/.installed
	$(TIMED) lib $(HUSHQA) char --out build/lib

lib: $(LIBS)

# The models take their function from the manifest and their specify delays from the typical corner's Liberty.
$(VERILOG) &: $(VERILOG_LIBS) cells/library.toml $(wildcard hushqa/views/*.py) $(SHARED) | $(VENV)/.installed
	$(TIMED) verilog $(HUSHQA) verilog --lib build/lib --corner $(VERILOG_CORNER) --out build/verilog

verilog: $(VERILOG)

# copy the built abstracts, libraries and models over the committed ones, after a change to a layout or a model
views: $(LEF) $(LIBS) $(VERILOG)
	cp $(LEF) views/lef/
	cp $(LIBS) views/lib/
	cp $(VERILOG) views/verilog/

# The routed block: netlist and function first, then OpenROAD, the GDS, the masters and the timing at each
# corner. OpenROAD takes at most BLOCK_THREADS threads.
BLOCK = build/block
BLOCK_TOP = hushqa_parity8
BLOCK_THREADS ?= 4
PLATFORM_DIR = $(FLOW_HOME)/platforms/sky130hs
BLOCK_FILES := $(BLOCK)/block.odb $(BLOCK)/block.def $(BLOCK)/block.spef $(BLOCK)/placed.odb $(BLOCK)/placed.def \
  $(BLOCK)/block.gds
BLOCK_SOURCES := $(wildcard block/*) hushqa/block.py cells/library.toml template/sky130hs.toml

$(BLOCK_FILES) &: $(BLOCK_SOURCES) $(LEF) $(GDS) $(LIBS) $(VERILOG) | $(VENV)/.installed
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)
	$(TIMED) block-netlist $(PYTHON) -m hushqa.block netlist block/parity8.v --top $(BLOCK_TOP) --models build/verilog
	$(TIMED) block-bench $(PYTHON) -m hushqa.block bench --bench block/parity8_tb.v --netlist block/parity8.v \
	  --model block/parity8_model.v --models build/verilog --work $(BLOCK)/bench
	cd $(BLOCK) && PLATFORM_DIR=$(PLATFORM_DIR) BLOCK_OUT=. BLOCK_TOP=$(BLOCK_TOP) BLOCK_THREADS=$(BLOCK_THREADS) \
	  BLOCK_LEFS="$(abspath $(LEF))" BLOCK_NETLIST=$(CURDIR)/block/parity8.v BLOCK_UTILIZATION=25 BLOCK_DENSITY=0.6 \
	  $(CURDIR)/$(TIMED) block-flow openroad -no_init -no_splash -exit $(CURDIR)/block/flow.tcl > flow.log 2>&1 \
	  || { tail -20 flow.log; exit 1; }
	@grep -h "Number of violations" $(BLOCK)/flow.log | awk '{sub(/\.$$/, "", $$NF); print "detailed route, pass " NR - 1 ": " $$NF " violations"}'
	@grep -h "utilization\|detailed-route violations" $(BLOCK)/flow.log
	$(TIMED) block-stream $(PYTHON) block/stream.py --def $(BLOCK)/block.def --top $(BLOCK_TOP) \
	  --tech $(PLATFORM_DIR)/sky130hs.lyt --lef $(PLATFORM_DIR)/lef/sky130_fd_sc_hs.tlef \
	  --lef $(PLATFORM_DIR)/lef/sky130_fd_sc_hs_merged.lef $(LEF:%=--lef %) \
	  --gds $(PLATFORM_DIR)/gds/sky130_fd_sc_hs.gds $(GDS:%=--gds %) --out $(BLOCK)/block.gds
	$(TIMED) block-masters $(PYTHON) -m hushqa.block masters $(BLOCK)/block.odb
	for corner in $(CORNERS); do \
	  $(TIMED) block-timing-$$corner $(PYTHON) -m hushqa.block timing --corner $$corner \
	    $(LIBRARIES:%=--lib build/lib/%__$$corner.lib) --netlist block/parity8.v --top $(BLOCK_TOP) \
	    --sdc block/parity8.sdc --spef $(BLOCK)/block.spef --report $(BLOCK)/timing_$$corner.rpt || exit 1; \
	done

block: $(BLOCK_FILES)

# the taps tests read the placed block
pytest: $(BLOCK_FILES)

# The kit's rules on our library, from the built layouts, the committed views and the routed block, where every
# finding fails, and on the platform's hs library, where findings are counted. Reports go to build/hushqa/LIBRARY/.
qa: $(GDS) $(BLOCK_FILES) | $(VENV)/.installed
	$(TIMED) qa $(HUSHQA) check --library hushqa_hs --block $(BLOCK)/block.def --block-gds $(BLOCK)/block.gds \
	  --block-top $(BLOCK_TOP)

qa-hs: | $(VENV)/.installed
	$(TIMED) qa-hs $(HUSHQA) check --library sky130_fd_sc_hs

signoff: $(GDS) $(LEF) $(LIBS) $(VERILOG) $(BLOCK_FILES)
	$(TIMED) signoff signoff run $(CONFIG)

pytest: | $(VENV)/.installed
	$(TIMED) pytest $(PYTHON) -m pytest -q

pending:
	@echo "== signoff/pending: open items"
	@cat signoff/pending

test: pytest qa qa-hs signoff pending

clean:
	rm -rf build

FORCE:
