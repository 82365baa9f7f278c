# CRUBS build and test entry points
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
TCLSH ?= tclsh
MAGIC_SKY130 := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# a Python with KLayout's module, for the floorplan picture
PYTHON_EXE ?= python3

# the leaf cells of the sky130 op-amp, each drawn alone from the sizes file
SKY130_LEAVES := input_pair cascode_n mirror booster_n booster_p second_stage bias cap_unit cgb_n cgb_p
SKY130_CELLS := $(SKY130_LEAVES)
# the tile that places and wires them, drawn when every leaf cell is
SKY130_TILE := $(if $(filter-out $(SKY130_CELLS),$(SKY130_LEAVES)),,boosted_opamp)
SIGNOFF_CONFIGS := signoff/boosted_opamp_sky130.toml signoff/boosted_opamp_sg13g2.toml

# the sizer's ngspice runs at once, one thread each
JOBS ?= $(shell nproc 2>/dev/null || echo 2)

.PHONY: all layout tile test unit signoff pending lock tables sizing tables-present schematic

all: layout sizing schematic pending

# every cell script runs from layout/sky130 and writes its .mag into
# build/layout/sky130, where the parents find their subcells
LAYOUT_SCRIPTS := $(CURDIR)/layout/sky130
LAYOUT_BUILD := $(CURDIR)/build/layout/sky130

layout:
	@mkdir -p $(LAYOUT_BUILD)
	@for cell in $(SKY130_CELLS); do \
	  rm -f $(LAYOUT_BUILD)/$$cell.mag; \
	  if ! grep -qE "^cell[[:space:]]+$$cell([[:space:]]|$$)" sizer/boosted_opamp.topology; then \
	    echo "layout: sky130 $$cell is no cell of the topology table, not drawn"; continue; fi; \
	  echo "layout: sky130 $$cell into build/layout/sky130"; \
	  (cd $(LAYOUT_BUILD) && $(MAGIC_SKY130) $(LAYOUT_SCRIPTS)/$$cell.tcl > $$cell.log 2>&1 < /dev/null) \
	    || { echo "layout: $$cell.tcl failed, see build/layout/sky130/$$cell.log"; exit 1; }; \
	  test -s $(LAYOUT_BUILD)/$$cell.mag || { grep -h "^layout error:" $(LAYOUT_BUILD)/$$cell.log; \
	    echo "layout: $$cell.mag was not written, see build/layout/sky130/$$cell.log"; exit 1; }; \
	done
	$(call draw_tile,$(SKY130_TILE))

# only the tile, from the leaf cells that make layout has built: the build of
# a fault that changes the tile's placements or wiring and no leaf cell
tile:
	$(call draw_tile,boosted_opamp)

# the tile of the leaf cells already built in build/layout/sky130, and its
# floorplan picture
define draw_tile
	@for cell in $(1); do \
	  echo "layout: sky130 $$cell tile into build/layout/sky130"; \
	  rm -f $(LAYOUT_BUILD)/$$cell.mag; \
	  (cd $(LAYOUT_BUILD) && $(MAGIC_SKY130) $(LAYOUT_SCRIPTS)/tile.tcl > $$cell.log 2>&1 < /dev/null) \
	    || { echo "layout: tile.tcl failed, see build/layout/sky130/$$cell.log"; exit 1; }; \
	  test -s $(LAYOUT_BUILD)/$$cell.mag || { grep -h "^layout error:" $(LAYOUT_BUILD)/$$cell.log; \
	    echo "layout: $$cell.mag was not written, see build/layout/sky130/$$cell.log"; exit 1; }; \
	  echo "layout: sky130 $$cell floorplan into build/layout/sky130"; \
	  $(PYTHON_EXE) tools/floorplan.py $(LAYOUT_BUILD)/$$cell.mag $(LAYOUT_BUILD)/$${cell}_floorplan.svg \
	    || { echo "layout: tools/floorplan.py failed on $$cell.mag"; exit 1; }; \
	done
endef

build:
	@mkdir -p build

# the kits that make tables characterises, and those that make sizing and
# make schematic serve; a fault's build may name one (make schematic
# SIZED_KITS=sg13g2) when its patch leaves the other kit's views unbuildable
KITS := sky130 sg13g2
SIZED_KITS := sky130 sg13g2

# gm/ID tables of each kit at every locked corner, into build/tables/KIT
tables:
	@for kit in $(KITS); do \
	  $(TCLSH) sizer/crubs.tcl characterise --kit $$kit --jobs $(JOBS) || exit 1; \
	done

# characterise a sized kit first when the run that writes its tables has not finished
tables-present:
	@for kit in $(SIZED_KITS); do \
	  test -s build/characterise/$$kit/summary.txt \
	    || $(TCLSH) sizer/crubs.tcl characterise --kit $$kit --jobs $(JOBS) || exit 1; \
	done

# the default op-amp of each sized kit, into build/sizing/KIT, with the report's summary
sizing: tables-present
	@for kit in $(SIZED_KITS); do \
	  echo "sizing: $$kit"; \
	  $(TCLSH) sizer/crubs.tcl size --kit $$kit --spec spec/boosted_opamp.spec || exit 1; \
	done

# each sized kit's schematic and leaf cells' schematics from the committed
# sizes and the topology table, into build/schematic/KIT; it never runs the
# sizer
schematic:
	@for kit in $(SIZED_KITS); do \
	  $(TCLSH) sizer/crubs.tcl netlist --kit $$kit || exit 1; \
	done

# own tests first, then the whole sign-off of both kits; either failing fails the target
test: layout sizing schematic | build
	@status=0; $(TCLSH) tests/run.tcl || status=1; \
	for config in $(SIGNOFF_CONFIGS); do \
	  report=build/signoff_$$(basename $$config .toml).txt; \
	  signoff run $$config > $$report 2>&1; code=$$?; cat $$report; \
	  case "$$(tail -n 1 $$report)" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "signoff: $$config did not end in PASS or OPEN (exit $$code)"; status=1;; \
	  esac; \
	done; exit $$status

unit: | build
	@$(TCLSH) tests/run.tcl

pending:
	@echo "signoff/pending, what is not met or not built yet:"
	@cat signoff/pending

# for a developer after the locked limits change; CI never runs this
lock:
	rsync -rl --exclude pending ../shared/lock/ .
