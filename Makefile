# ------------------------------------------------------------------------------
# Makefile         build and test of the egret library
# ------------------------------------------------------------------------------

PYTHON_BASE ?= python3.11
VENV        := .venv
PYTHON      := $(VENV)/bin/python
CELLS       := egret__tlff_1 egret__inv_1 egret__tap_1
SITE        := egret12t
GDS         := $(CELLS:%=build/gds/%.gds)
LEF         := $(CELLS:%=build/lef/%.lef) build/lef/$(SITE).lef
EXTRACTED   := $(filter-out build/extracted/egret__tap_1.spice,$(CELLS:%=build/extracted/%.spice))
KIT_CELLS   := sky130_fd_sc_hd__and4_1 sky130_fd_sc_hd__dfxtp_1
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)
SOURCES     := $(wildcard egret/*.py egret/cells/*.py)

.PHONY: all install cells lef extract views test unit signoff clean

all: cells lef extract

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

# committed copies; CI never runs this
views: lef
	mkdir -p lef
	cp $(LEF) lef/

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

clean:
	rm -rf build
