# ------------------------------------------------------------------------------
# Makefile         build and test of the egret library
# ------------------------------------------------------------------------------

PYTHON_BASE ?= python3.11
VENV        := .venv
PYTHON      := $(VENV)/bin/python
CELLS       := egret__tlff_1 egret__inv_1 egret__tap_1
CELLS       += egret__lutmux4_1 egret__buf_1 egret__tie_1
CELLS       += egret__fill_1 egret__fill_2 egret__fill_4 egret__fill_8
CELLS       += egret__cfglat_1
NO_DEVICES  := egret__tap_1 egret__fill_1 egret__fill_2 egret__fill_4 egret__fill_8
SITE        := egret12t
GDS         := $(CELLS:%=build/gds/%.gds)
LEF         := $(CELLS:%=build/lef/%.lef) build/lef/$(SITE).lef
EXTRACTED   := $(filter-out $(NO_DEVICES:%=build/extracted/%.spice),$(CELLS:%=build/extracted/%.spice))
KIT_CELLS   := sky130_fd_sc_hd__and4_1 sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dlxtp_1
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)
SOURCES     := $(wildcard egret/*.py egret/cells/*.py)
CORNERS     := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
TYPICAL     := tt_025C_1v80
CHAR_CELLS  := $(filter-out $(NO_DEVICES),$(CELLS))
CHAR        := $(foreach corner,$(CORNERS),$(CHAR_CELLS:%=build/char/$(corner)/%.json))
LIB         := $(CORNERS:%=build/lib/egret__%.lib)
VERILOG     := $(CELLS:%=build/verilog/%.v)

.PHONY: all install cells lef extract lib verilog views block test unit hvtp signoff clean

all: cells lef extract lib verilog block

# ==============================================================================
# Environment
# ==============================================================================

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet --upgrade pip
	$(PYTHON) -m pip install --no-cache-dir --quiet -e '.[test]'
	touch $@

# ==============================================================================
# Views
# ==============================================================================

cells: $(GDS)

$(GDS) &: $(SOURCES) $(CELLS:%=cells/%.spice) $(VENV)/.installed
	$(PYTHON) -m egret.build $(CELLS)

lef: $(LEF)

$(LEF) &: $(GDS) $(CELLS:%=cells/%.spice) $(CELLS:%=cells/%.v) egret/lef.py
	$(PYTHON) -m egret.lef $(CELLS)

extract: $(EXTRACTED) $(KIT_EXTRACTED)

$(EXTRACTED) &: $(GDS) $(LEF) $(CELLS:%=cells/%.spice) signoff/egret.toml
	signoff extract signoff/egret.toml $(patsubst build/extracted/%.spice,%,$(EXTRACTED))

# the kit path that the TLFF is timed against
$(KIT_EXTRACTED) &: signoff/egret.toml
	signoff extract signoff/egret.toml $(KIT_CELLS)

# ==============================================================================
# Characterisation
# ==============================================================================

lib: $(LIB)

$(CHAR) &: $(EXTRACTED) egret/spice.py $(filter-out egret/char/liberty.py,$(wildcard egret/char/*.py))
	$(PYTHON) -m egret.char $(CHAR_CELLS)

# the tap and the fillers have no JSON and are listed from their LEF and schematic
$(LIB) &: $(CHAR) $(LEF) $(CELLS:%=cells/%.spice) egret/char/liberty.py egret/char/function.py
	$(PYTHON) -m egret.char.liberty $(CORNERS) --cells $(CELLS)

verilog: $(VERILOG)

$(VERILOG) &: build/lib/egret__$(TYPICAL).lib $(CELLS:%=cells/%.v) egret/verilog.py egret/char/liberty.py
	$(PYTHON) -m egret.verilog --cells $(CELLS) --lib build/lib/egret__$(TYPICAL).lib

# committed copies; CI never runs this
views: lef lib verilog
	mkdir -p lef lib verilog
	cp $(LEF) lef/
	cp $(LIB) lib/
	cp $(VERILOG) verilog/

# ==============================================================================
# Block
# ==============================================================================

FLOW_HOME      ?= /opt/orfs/flow
BLOCK          := le4
BLOCK_DIR      := build/block
BLOCK_RESULTS  := $(BLOCK_DIR)/orfs/results/egret12t/$(BLOCK)/base
PLATFORM_VIEWS := build/platform/egret12t.tlef build/platform/egret12t_cells.lef
BLOCK_SOURCES  := $(addprefix block/,$(BLOCK).v $(BLOCK).sdc config.mk keep.tcl) $(wildcard platform/egret12t/*) \
                  lib/egret__$(TYPICAL).lib

block: $(BLOCK_DIR)/6_final.odb $(BLOCK_DIR)/6_final.gds $(BLOCK_DIR)/report.txt $(BLOCK_DIR)/function.txt \
       $(BLOCK_DIR)/$(BLOCK).png

$(PLATFORM_VIEWS) &: $(LEF) egret/platform.py
	$(PYTHON) -m egret.platform $(CELLS)

# ORFS runs single-threaded from a clean folder, so its result is the same on every run
$(BLOCK_DIR)/6_final.odb $(BLOCK_DIR)/6_final.gds &: $(PLATFORM_VIEWS) $(GDS) $(BLOCK_SOURCES)
	rm -rf $(BLOCK_DIR)
	mkdir -p $(BLOCK_DIR)
	@start=$$(date +%s); \
	MAKEFLAGS= $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	    WORK_HOME=$(CURDIR)/$(BLOCK_DIR)/orfs EGRET_ROOT=$(CURDIR) EGRET_CELLS="$(CELLS)" \
	    OPENROAD_EXE=$$(command -v openroad) YOSYS_EXE=$$(command -v yosys) \
	    > $(BLOCK_DIR)/flow.log 2>&1 || { tail -40 $(BLOCK_DIR)/flow.log; exit 1; }; \
	echo "block $(BLOCK) placed and routed in $$(( $$(date +%s) - start )) s"
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.v $(BLOCK_DIR)/

$(BLOCK_DIR)/report.txt: $(BLOCK_DIR)/6_final.odb block/report.py $(CORNERS:%=lib/egret__%.lib)
	EGRET_ROOT=$(CURDIR) BLOCK_ODB=$< BLOCK_SDC=$(BLOCK_RESULTS)/6_final.sdc \
	    BLOCK_SPEF=$(BLOCK_RESULTS)/6_final.spef BLOCK_REPORT=$@ \
	    openroad -python -no_init -exit block/report.py > $(BLOCK_DIR)/report.log 2>&1 \
	    || { tail -20 $(BLOCK_DIR)/report.log; exit 1; }
	cat $@

$(BLOCK_DIR)/$(BLOCK).png: $(BLOCK_DIR)/6_final.gds block/picture.py
	$(PYTHON) block/picture.py $< $@

# the routed netlist, fillers and taps included, on the cells' functional models
$(BLOCK_DIR)/function.txt: $(BLOCK_DIR)/6_final.odb block/le4_tb.v egret/blockcheck.py $(CELLS:%=cells/%.v)
	$(PYTHON) -m egret.blockcheck $(BLOCK_DIR)/6_final.v $(CELLS:%=cells/%.v) > $@.part \
	    || { cat $@.part; exit 1; }
	mv $@.part $@
	cat $@

# ==============================================================================
# Tests
# ==============================================================================

test: all unit hvtp signoff

unit: $(VENV)/.installed
	$(PYTHON) -m pytest -q

# hvtp.3, which neither of signoff's decks checks, on the cells, the gallery and the block
hvtp: cells gallery block
	$(PYTHON) -m egret.hvtp $(GDS) $$(sed 's|.*|build/gds/&.gds|' $(GALLERY)) $(BLOCK_DIR)/6_final.gds

signoff: all
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	signoff run signoff/egret.toml

# ==============================================================================
# PCell gallery
# ==============================================================================

GALLERY_CASES := tests/cases/gallery.toml
GALLERY       := build/gallery/cells.txt

.PHONY: gallery
all: gallery
gallery: $(GALLERY)

# layouts in build/gds and schematics in build/gallery, both from the list
$(GALLERY): $(GALLERY_CASES) $(SOURCES) $(VENV)/.installed
	$(PYTHON) -m egret.gallery $(GALLERY_CASES)

clean:
	rm -rf build
