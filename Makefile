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

.PHONY: all cells test tests signoff pending clean study set_report test_phases test_tests test_signoff
.DELETE_ON_ERROR:
.SECONDARY:

all: cells set_report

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

# Test and sign off with each phase timed
# The project's tests run beside signoff run, so make -j shares the cores between them. Each phase
# prints its ngspice runs, wall time and CPU time, and the pending list comes last.
PHASE := tclsh tests/phase.tcl

test:
	@$(PHASE) cells -- $(MAKE) --no-print-directory cells
	@$(MAKE) --no-print-directory test_phases; status=$$?; \
		echo "[signoff] pending rows:"; grep -v '^\#' signoff/pending | grep -v '^$$'; \
		$(PHASE) summary cells tests signoff; exit $$status

test_phases: test_tests test_signoff

test_tests:
	@$(PHASE) tests -- tclsh tests/all.tcl

test_signoff:
	@$(PHASE) signoff --logs build/signoff/gatedsampling -- signoff run $(CONFIG)

# Run the CI grid of the SET benches and report it
# signoff sim exits 1 when a row is missed, which signoff run judges, so the maps are checked in
# its place. Each bench runs at the corners of its rows.
SET_MAPS := $(foreach run,dsff_set/tt dsff_set/ss sdff_set/tt dfxtp_set/tt,build/study/ci/spec/$(run)/errormap.csv)
SET_SOURCES := benches/set.tcl benches/waveform.tcl study/errormap.tcl study/worker.tcl \
	$(CONFIG) signoff/gatedsampling.limits.toml

build/study/ci.done: $(GDS) $(SET_SOURCES)
	@echo "[study] signoff sim dsff_set sdff_set dfxtp_set"
	@mkdir -p build/study && rm -f $@
	@signoff sim $(CONFIG) dsff_set sdff_set dfxtp_set --out build/study/ci \
		|| echo "[study] signoff sim exited non-zero, see its lines above"
	@for map in $(SET_MAPS); do \
		test -f $$map || { echo "[study] signoff sim left no $$map"; exit 1; }; \
	done
	@touch $@

set_report: build/study/ci.done
	@tclsh study/report.tcl all build/doc/study/set.rst $(SET_MAPS)

# Run the SET study over every node
# The prepare step writes a make fragment with a target for each job, so that make -j shares the
# cores among them. STUDY_CELLS, STUDY_CORNERS, STUDY_NODES, STUDY_CHARGES and STUDY_TIMES
# restrict it. The report takes the searched figures from the CI grid's maps where make left them.
STUDY_OPTIONS = --cells "$(STUDY_CELLS)" --corners "$(STUDY_CORNERS)" --nodes "$(STUDY_NODES)" \
	--charges "$(STUDY_CHARGES)" --times "$(STUDY_TIMES)"

study: cells
	@tclsh study/study.tcl prepare $(STUDY_OPTIONS)
	@$(MAKE) --no-print-directory -f build/study/jobs.mk jobs
	@tclsh study/study.tcl merge
	@tclsh study/pictures.tcl build/study/pictures $$(cat build/study/maps.txt)
	@tclsh study/report.tcl study build/doc/study/set.rst $$(cat build/study/maps.txt) $(wildcard $(SET_MAPS))

clean:
	rm -rf build
