# ----------------------------------------------------------------------------
# Makefile    builds, tests and signs off the Cladomo library
# ----------------------------------------------------------------------------

PYTHON   ?= python3
SIGNOFF  ?= signoff
KLAYOUT  ?= klayout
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
CORNERS   := typ_1p20V_25C slow_1p08V_125C
LIB       := $(CORNERS:%=$(BUILD)/lib/cladomo_%.lib)
CHARACTERISER := $(wildcard cladomo/characterise/*.py) cladomo/ngspice.py char/cladomo.toml signoff/cladomo.limits.toml
TYPICAL   := $(BUILD)/lib/cladomo_typ_1p20V_25C.lib
VERILOG   := $(CELLS:%=$(BUILD)/verilog/%.v)
LIMITS    := signoff/cladomo.limits.toml
DATASHEET := $(CELLS:%=$(BUILD)/doc/%.md)
PICTURE   := $(CELLS:%=$(BUILD)/doc/%.png)

.PHONY: all views gds lef extract lib verilog models datasheets compare template setup-bench constraint-bench tables-bench tie-bench test signoff \
        results check update-lef update-lib update-verilog update-datasheets platform block block-timing \
        discipline clean

# ------------------------------------------------------------------ views

all: views extract models datasheets block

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

# ------------------------------------------------------------------ models

lib: $(LIB)

$(LIB) &: $(EXTRACTED) $(CHARACTERISER)
	$(PYTHON) -m cladomo.characterise --out $(BUILD)/lib --work $(BUILD)/char

verilog: $(VERILOG)

$(VERILOG) &: $(TYPICAL) cladomo/verilog.py cladomo/libparse.py
	$(PYTHON) -m cladomo.verilog --lib $(TYPICAL) --out $(BUILD)/verilog $(CELLS)

models: lib verilog

# ------------------------------------------------------------------ datasheets

# The datasheets read only the Liberty, the LEF and the locked limits, so they
# exist before sign-off. The pictures are drawn from the GDS and not committed.
datasheets: $(DATASHEET) $(PICTURE)

$(DATASHEET) &: $(LIB) $(LEF) $(LIMITS) cladomo/datasheet.py cladomo/libparse.py cladomo/verilog.py
	$(PYTHON) -m cladomo.datasheet --lib $(LIB) --lef-dir $(BUILD)/lef --site-lef $(BUILD)/lef/clCoreSite.lef \
		--limits $(LIMITS) --out $(BUILD)/doc $(CELLS)

$(PICTURE) &: $(GDS) cladomo/picture.py cladomo/gds.py
	$(PYTHON) -m cladomo.picture --gds $(BUILD)/gds --out $(BUILD)/doc $(CELLS)

# The page of the last sign-off run, named by the commit checked out when it is written.
results:
	@commit=$$(git describe --always --dirty) || { echo "make: results needs the git checkout of the run" >&2; exit 1; }; \
	$(PYTHON) -m cladomo.results --signoff $(BUILD)/signoff --configs signoff --commit "$$commit" \
		--out $(BUILD)/doc/results.md

compare: $(LIB)
	for corner in $(CORNERS); do $(PYTHON) -m cladomo.compare --corner $$corner || exit 1; done

# Committed views are refreshed only on purpose; signoff's rebuilt check holds them equal.
update-lef: lef
	cp $(BUILD)/lef/*.lef lef/

update-lib: lib
	mkdir -p lib
	cp $(LIB) lib/

update-verilog: verilog
	mkdir -p verilog
	cp $(VERILOG) verilog/

update-datasheets: $(DATASHEET)
	mkdir -p doc/cells
	cp $(DATASHEET) doc/cells/

# ------------------------------------------------------------------ routed block

# The flow reads the cells' LEF, GDS and typical Liberty from build/ and runs
# afresh in its own folder each time. No placement step reads a Liberty
# figure (no repair, no timing-driven placement), so a new Liberty alone does
# not re-run it.
BLOCK          := and8
BLOCK_OUT      := $(BUILD)/block
FLOW_WORK      := $(BLOCK_OUT)/flow
FLOW_RESULTS   := $(FLOW_WORK)/results/cladomo/$(BLOCK)/base
PLATFORM_GEN   := $(BUILD)/platform/template.tcl $(BUILD)/platform/template.mk
PLATFORM_FILES := $(wildcard platform/cladomo/*) $(PLATFORM_GEN)
BLOCK_FILES    := $(filter-out %/timing.tcl,$(wildcard blocks/$(BLOCK)/*))

platform: $(PLATFORM_GEN)

$(PLATFORM_GEN) &: $(TEMPLATE) cladomo/platform.py cladomo/template.py
	$(PYTHON) -m cladomo.platform --template $(TEMPLATE) --out $(BUILD)/platform

block: $(BLOCK_OUT)/6_final.odb

$(BLOCK_OUT)/6_final.odb $(BLOCK_OUT)/6_final.gds &: $(GDS) $(LEF) $(PLATFORM_FILES) $(BLOCK_FILES) | $(LIB)
	@test -f "$(FLOW_HOME)/Makefile" || { echo "make: FLOW_HOME must name the OpenROAD flow scripts' flow folder" >&2; exit 1; }
	rm -rf $(FLOW_WORK) $(BLOCK_OUT)/6_final.*
	$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=blocks/$(BLOCK)/config.mk \
		WORK_HOME=$(FLOW_WORK) finish
	for kind in odb gds def v sdc spef; do cp $(FLOW_RESULTS)/6_final.$$kind $(BLOCK_OUT)/ || exit 1; done

# OpenSTA at both corners with the routed block's SPEF.
block-timing: $(BLOCK_OUT)/6_final.odb $(LIB)
	$(PYTHON) -m cladomo.blocktiming --lib-dir $(BUILD)/lib --output $(BUILD)/doc/$(BLOCK)_timing.md

# No Liberty form makes STA refuse an input that falls while CK is high, so the
# final netlist's structure is checked against the block's own SDC.
discipline: $(BLOCK_OUT)/6_final.odb $(TYPICAL)
	$(PYTHON) -m cladomo.discipline --netlist $(BLOCK_OUT)/6_final.v --design $(BLOCK) \
		--sdc blocks/$(BLOCK)/$(BLOCK).sdc --lib $(TYPICAL)

# ------------------------------------------------------------------ checks

# The deck takes the template's values as -rd arguments and types none of them.
# Given TEMPLATE_NETLIST (signoff's bench passes its own), it judges the layouts
# of the subcircuits in that netlist instead of every registry cell.
TEMPLATE_DECK    := rules/cladomo_template.lydrc
TEMPLATE_NETLIST ?=
TEMPLATE_CELLS   := $(if $(TEMPLATE_NETLIST),$(shell $(PYTHON) -m cladomo.cells.registry --netlist $(TEMPLATE_NETLIST)),$(CELLS))
TEMPLATE_GDS     ?= $(TEMPLATE_CELLS:%=$(BUILD)/gds/%.gds)
TEMPLATE_REPORT  ?= $(BUILD)/template/cladomo_template.lyrdb

template: $(TEMPLATE_GDS) $(TEMPLATE_DECK)
	@mkdir -p $(dir $(TEMPLATE_REPORT))
	@values=$$($(PYTHON) -m cladomo.template $(TEMPLATE)) || exit 1; \
	$(KLAYOUT) -b -r $(TEMPLATE_DECK) $$values -rd gds="$(TEMPLATE_GDS)" -rd report=$(TEMPLATE_REPORT)

# The bench tests read the extracted netlists, and the discipline tests the routed and8.
test: views extract models block
	$(PYTHON) -m pytest -q tests

signoff: views extract models datasheets block
	$(SIGNOFF) run signoff/cladomo.toml

# The setup bench alone on the built Liberty. signoff runs it within the bench
# constraint, because its arcs check finds no input falling near the CK rise.
setup-bench: extract lib
	$(PYTHON) benches/setup/setup_bench.py --lib-dir $(BUILD)/lib --netlist $(BUILD)/extracted/clDAND2.spice

# The constraint bench (setup, late rise and minimum CK low) at one corner
# through signoff, as the sign-off runs it on the committed Liberty.
constraint-bench: extract
	$(SIGNOFF) sim signoff/cladomo.toml constraint --corner $(or $(CORNER),typ_1p20V_25C)

# OpenSTA's table figures against ngspice at one corner, through signoff on the
# committed Liberty.
tables-bench: extract
	$(SIGNOFF) sim signoff/cladomo.toml tables --corner $(or $(CORNER),typ_1p20V_25C)

# The tie deck at one corner, by hand. CORNER takes a corner name or its process (tt, ss).
tie-bench: extract
	$(PYTHON) benches/tie/tie_bench.py --corner $(or $(CORNER),typ_1p20V_25C) \
		--netlist $(BUILD)/extracted/clTIE.spice --work $(BUILD)/tie

check: test signoff results block-timing discipline

clean:
	rm -rf $(BUILD)
