# gatedsampling build

CELLS := gs_inv_1 gs_tap gs_fill_1 gs_sdff_1 gs_dsff_1
PDK_ROOT ?= /opt/pdk
PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
DRAW_TECH := tech/build_cell.tcl tech/magic.tcl tech/geometry.tcl tech/stages.tcl tech/template.tcl
GDS_TECH := tech/finish_gds.py tech/template.tcl
LEF_TECH := tech/finish_lef.tcl
CONFIG := signoff/gatedsampling.toml

RUNS := $(CELLS:%=build/run/%/done)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)

.PHONY: all cells test tests signoff pending clean
.DELETE_ON_ERROR:
.SECONDARY:

all: cells

cells: $(GDS) $(LEF)

# Draw a cell in its own run folder
# Name each cell and tech file, so that a deleted source stops the build instead of leaving
# the old views in place.
.SECONDEXPANSION:
$(RUNS): build/run/%/done: cells/%/layout.tcl cells/$$*/$$*.spice $(DRAW_TECH)
	@echo "[magic] drawing $*"
	@rm -rf build/run/$* && mkdir -p build/run/$*
	@cd build/run/$* && $(MAGIC) $(CURDIR)/tech/build_cell.tcl $(CURDIR)/cells/$* . . > magic.log 2>&1 \
		|| { tail -20 magic.log; echo "[magic] $* failed, see build/run/$*/magic.log"; exit 1; }
	@touch $@

# Add implant bands and the cell marker
$(GDS): build/gds/%.gds: build/run/%/done $(GDS_TECH)
	@mkdir -p build/gds
	@$(PYTHON) tech/finish_gds.py tech/template.tcl build/run/$*/$*.magic.gds $@ $*

# Finish the abstract
$(LEF): build/lef/%.lef: build/run/%/done cells/$$*/$$*.spice $(LEF_TECH)
	@mkdir -p build/lef
	@tclsh tech/finish_lef.tcl build/run/$*/$*.lef cells/$*/$*.spice $@

# Run the project's tests
# The flip-flop suites extract from build/gds, so the cells come first.
tests: cells
	@echo "[tests] running tcltest suites"
	@tclsh tests/all.tcl

# Sign off the whole library and list what is open
SIGNOFF_RUN = echo "[signoff] signoff run $(CONFIG)"; \
	signoff run $(CONFIG); status=$$?; \
	echo "[signoff] pending rows:"; grep -v '^\#' signoff/pending | grep -v '^$$'; exit $$status

signoff: cells
	@$(SIGNOFF_RUN)

test: cells tests
	@$(SIGNOFF_RUN)

clean:
	rm -rf build
