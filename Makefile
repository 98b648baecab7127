# ----------------------------------------------------------------------------
# Makefile    builds, tests and signs off the Cladomo library
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
BUILD   := build
CELLS   := clTAP clTIE clINV_2 clDAND2 clFILL_1 clFILL_2 clFILL_4 clFILL_8

GDS     := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF     := $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/clCoreSite.lef
SOURCES := $(wildcard cladomo/*.py cladomo/*/*.py) template/cladomo_row.toml

.PHONY: all views gds lef extract test signoff check update-lef clean

# ------------------------------------------------------------------ views

all: views

views: gds lef

gds: $(GDS)

lef: $(LEF)

$(GDS) &: $(SOURCES)
	$(PYTHON) -m cladomo.cells.build --out $(BUILD)/gds $(CELLS)

$(LEF) &: $(GDS) $(wildcard cells/*.cdl)
	$(PYTHON) -m cladomo.lef --gds $(BUILD)/gds --cdl cells --out $(BUILD)/lef $(CELLS)

extract: views
	$(SIGNOFF) extract signoff/cladomo.toml

# Committed LEF is refreshed only on purpose; signoff's rebuilt check holds it equal.
update-lef: lef
	cp $(BUILD)/lef/*.lef lef/

# ------------------------------------------------------------------ checks

test: views
	$(PYTHON) -m pytest -q tests

signoff: views
	$(SIGNOFF) run signoff/cladomo.toml

check: test signoff

clean:
	rm -rf $(BUILD)
