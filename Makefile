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

.PHONY: all install cells lef extract lib verilog views test unit signoff clean

all: cells lef extract lib verilog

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
# Tests
# ==============================================================================

test: all unit signoff

unit: $(VENV)/.installed
	$(PYTHON) -m pytest -q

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
