# ivdividerlabs -- two commands:
#   make        build, simulate and grade every lab's reference (full form),
#               then print the spec table with measured figures
#   make test   the test suite (short forms of the benches, known-bad cases);
#               it holds the hand-over datasheet against the rows it measured
#   make datasheet  the hand-over datasheet, from the rows the last make test saved
#   make release  tag a version: only with spec/open.tcl empty and make test green
# All output goes to build/ (git-ignored).

SHELL := /bin/bash
TCLSH ?= tclsh
export PDK_ROOT ?= /opt/pdk
LABS := $(sort $(wildcard labs/lab*/grade.tcl))

.PHONY: all test setup spec datasheet release clean

all: setup
	@rm -rf build/results
	@echo "=== Lab 1 hand analysis (figures; regenerates labs/lab1-delaycell/hand-analysis.md)"
	@$(TCLSH) labs/lab1-delaycell/hand_analysis.tcl -md labs/lab1-delaycell/hand-analysis.md
	@for g in $(LABS); do \
	  d=$$(dirname $$g); echo "=== $$d (full form)"; \
	  l=$$(basename $$d); \
	  IVDL_FORM=full $(TCLSH) $$g -save build/results/$${l%%-*}.rows $$d/reference || true; \
	done
	@echo "=== labs/lab2-ilfd benches: the swept bench held against the fine one (tt and the four bounding points; 1.8/2.0/2.2 GHz and each edge +- 20 MHz)"
	@$(TCLSH) tools/ilfd_bench_study.tcl -compare -name make -netlist build/grade/lab2/reference/layout/magic/rc/ilfd_rc.spice \
	  -points "tt 1.8 27 ss 1.62 125 ff 1.98 -40 sf 1.62 125 fs 1.98 -40" -fins "1.8 2.0 2.2" || true
	@echo "=== labs/lab3-prescaler layout: DRC, LVS, RC extraction; bench on the extracted netlist (tt + two extremes, full form)"
	@IVDL_FORM=full $(TCLSH) labs/lab3-prescaler/layout_flow.tcl -save build/results/lab3_layout.rows \
	  -bench full -bench_save build/results/lab3_rc.rows || true
	@echo "=== the whole divider: layout of the three blocks + top wiring, DRC (Magic, KLayout), LVS, RC extraction vs C-only"
	@IVDL_FORM=full $(TCLSH) labs/lab5-handover/divider_flow.tcl -save build/results/lab5_divider.rows || true
	@echo "=== the full form's datasheet (build/datasheet/datasheet.md; the hand-over one is make test's: make datasheet)"
	@$(TCLSH) labs/lab5-handover/datasheet.tcl -form full -out build/datasheet/datasheet.md || true
	@$(MAKE) --no-print-directory spec

# The hand-over datasheet (labs/lab5-handover/reference/datasheet.md, its
# inputs file datasheet.rows and PNG plots), generated from the rows `make test`
# saved under build/results/ (the short form of the benches) and the Lab 5
# grader's sequences and LEF views: the figures every landing measures again
# and holds the committed datasheet against (tests/test_datasheet.tcl).
datasheet:
	@$(TCLSH) labs/lab5-handover/datasheet.tcl -form short

# The spec table, every row with the brief's figure and what was measured;
# then the open list (spec/open.tcl), held against the saved rows.
spec:
	@$(TCLSH) spec/print_table.tcl
	@$(TCLSH) spec/print_open.tcl -rows "$(wildcard build/results/*.rows)" || true

# A version tag, refused while spec/open.tcl holds a row (it prints the list)
# or make test fails.  RELEASE_FLAGS=-dry-run: check the list, tag nothing.
release:
	@$(TCLSH) spec/release.tcl $(RELEASE_FLAGS)

test: setup
	@IVDL_FORM=short bash tests/run_split.sh

# Install what is missing (Debian packages) and check the tools and the PDK.
setup: build/.setup-done

build/.setup-done: tools/setup.sh
	@bash tools/setup.sh
	@mkdir -p build && touch $@

clean:
	rm -rf build
