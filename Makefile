# gatedsampling build

CELLS := gs_inv_1 gs_tap gs_fill_1 gs_sdff_1 gs_dsff_1
PDK_ROOT ?= /opt/pdk
PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
TECH := $(wildcard tech/*.tcl) tech/finish_gds.py
CONFIG := signoff/gatedsampling.toml

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)

.PHONY: all cells test tests signoff pending clean
.DELETE_ON_ERROR:
.SECONDARY:

all: cells

cells: $(GDS) $(LEF)

# Draw a cell in its own run folder
.SECONDEXPANSION:
build/run/%/done: cells/%/layout.tcl cells/$$*/$$*.spice $(TECH)
	@echo "[magic] drawing $*"
	@rm -rf build/run/$* && mkdir -p build/run/$*
	@cd build/run/$* && $(MAGIC) $(CURDIR)/tech/build_cell.tcl $(CURDIR)/cells/$* . . > magic.log 2>&1 \
		|| { tail -20 magic.log; echo "[magic] $* failed, see build/run/$*/magic.log"; exit 1; }
	@touch $@

# Add implant bands and the cell marker
build/gds/%.gds: build/run/%/done
	@mkdir -p build/gds
	@$(PYTHON) tech/finish_gds.py tech/template.tcl build/run/$*/$*.magic.gds $@ $*

# Finish the abstract
build/lef/%.lef: build/run/%/done
	@mkdir -p build/lef
	@tclsh tech/finish_lef.tcl build/run/$*/$*.lef $@

# Run the project's tests
tests:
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
