# udon-rings: steps of the flow. Generated output goes to build/ (never committed).
TCL ?= tclsh

# blocks with a layout generator cells/<block>/layout.tcl (lib/layout.tcl: the contract)
LAYOUT_BLOCKS := $(patsubst cells/%/layout.tcl,%,$(wildcard cells/*/layout.tcl))
SIGNOFFS := $(addprefix signoff-,$(LAYOUT_BLOCKS))

.PHONY: all refs sim core core2 mc mc-core2 drc lvs pex signoff faults grade datasheet test clean $(SIGNOFFS)

all: grade

# reference documents, copied unchanged from ../shared/references (the folder is emptied first:
# a document renamed or withdrawn there leaves no stale copy here)
refs:
	test -d ../shared/references
	rm -rf docs/references
	mkdir -p docs/references
	cp ../shared/references/* docs/references/

# every block's benches and sign-off, the spec table (what CI runs as the datasheet test)
sim datasheet:
	$(TCL) lib/datasheet.tcl build/datasheet

# the core alone: 5 corners, seeds mc1-5, start-up states (rows of other blocks printed, not judged)
core:
	$(TCL) lib/datasheet.tcl build/core --only core

# core v2 alone (cells/core2, a candidate block): its figures beside today's core's (the core's
# simulated ones print "-" here: it does not run), its phase map, the unmet list's v2 misses
core2:
	$(TCL) lib/datasheet.tcl build/core2 --only core2

# the core's full Monte Carlo: 50 seeds, report cells/core/mc-report.md (committed)
mc:
	$(TCL) cells/core/bench/mc.tcl 50 build/mc

# the same 50 seeds at the same bias condition on core v2 (cells/core2/core2.spice with the
# bench-only wiring allowance cells/core2/bench/wiring.spice): report cells/core2/mc-report.md
mc-core2:
	$(TCL) cells/core/bench/mc.tcl -block core2 50 build/mc-core2

# the kit numbers of docs/milestone-1.md (sigma(Vt), stage currents, capacitances, coupler charge and
# conductance, delay sensitivities): small decks in build/milestone-kit, the tables printed
.PHONY: milestone-kit
milestone-kit:
	$(TCL) docs/milestone-1/kit.tcl build/milestone-kit

# layout sign-off of every block in LAYOUT_BLOCKS: build, full DRC, LVS (Netgen, report +
# JSON parsed), extraction, KLayout's DRC deck, a picture (build/signoff/<block>/<block>.png);
# one block alone: make signoff-<block>
drc lvs pex signoff: $(SIGNOFFS)
$(SIGNOFFS): signoff-%:
	$(TCL) lib/signoff.tcl $* build/signoff/$* -klayout -png build/signoff/$*/$*.png

# planted faults, each applied by the test to a copy (tests/faultcase.tcl): layout
# (tests/cases/fault_*layout*.tcl: ring5 a-d, core a-e) caught by LVS/DRC, core f by KLayout's deck
# alone, core g (at metal2's spacing rule) passing both decks; LVS damages
# (tests/cases/lvs_*.tcl: W/L just past and inside netgen's tolerance, swapped ports, swapped port
# labels); the core's netlist faults and its layout fault a (extracted, pex-tt) by row C1, and
# issue 22's weak-coupler copy (tests/fixtures/c-r5-modes) by row R5 at tt; netlist
# (e, the grader's) by the spec check
faults:
	$(TCL) tests/test_layout_faults.tcl
	$(TCL) tests/test_core_faults.tcl
	$(TCL) tests/run.tcl --only grader

# main job: grade every reference lab, then print the datasheet and the spec table
grade:
	$(TCL) labs/lab1-ring/grade.tcl cells/ring5/ring5.spice build/grade/lab1
	$(TCL) lib/datasheet.tcl build/datasheet

# the test command (.ci/run calls exactly this)
test:
	$(TCL) tests/run.tcl

clean:
	rm -rf build
