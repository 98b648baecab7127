# ----------------------------------------------------------------------------
# Makefile    builds, tests and signs off the Cladomo library
# ----------------------------------------------------------------------------

PYTHON   ?= python3
SIGNOFF  ?= signoff
BUILD    := build
TEMPLATE := template/cladomo_row.toml
CELLS    := $(shell $(PYTHON) -m cladomo.cells.registry)

ifeq ($(strip $(CELLS)),)
ifneq ($(MAKECMDGOALS),clean)
$(error the cell registry printed no cells; run $(PYTHON) -m cladomo.cells.registry to see why)
endif
endif

GDS       := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF       := $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/clCoreSite.lef
EXTRACTED := $(CELLS:%=$(BUILD)/extracted/%.spice)
SOURCES   := $(wildcard cladomo/*.py cladomo/*/*.py) $(TEMPLATE)

.PHONY: all views gds lef extract test signoff check update-lef clean

# ------------------------------------------------------------------ views

all: views

views: gds lef

gds: $(GDS)

lef: $(LEF)

$(GDS) &: $(SOURCES)
	$(PYTHON) -m cladomo.cells.build --out $(BUILD)/gds --template $(TEMPLATE) $(CELLS)

$(LEF) &: $(GDS) $(wildcard cells/*.cdl)
	$(PYTHON) -m cladomo.lef --gds $(BUILD)/gds --cdl cells --out $(BUILD)/lef --template $(TEMPLATE) $(CELLS)

extract: $(EXTRACTED)

$(EXTRACTED) &: $(GDS) $(wildcard cells/*.cdl) signoff/cladomo.toml
	$(SIGNOFF) extract signoff/cladomo.toml

# Committed LEF is refreshed only on purpose; signoff's rebuilt check holds it equal.
update-lef: lef
	cp $(BUILD)/lef/*.lef lef/

# ------------------------------------------------------------------ checks

# The bench tests read the extracted netlists.
test: views extract
	$(PYTHON) -m pytest -q tests

signoff: views
	$(SIGNOFF) run signoff/cladomo.toml

check: test signoff

clean:
	rm -rf $(BUILD)
