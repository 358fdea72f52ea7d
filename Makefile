# ----------------------------------------------------------------------------
# Makefile   build, test and sign-off of the Brokaw reference
# ----------------------------------------------------------------------------

PYTHON     ?= python3
KLAYOUT    ?= klayout
PDK_ROOT   ?= /opt/pdk
BUILD      := build
CELL       := brokaw_core

# The design file. A case of the family signed off as a variant of
# signoff/brokaw.toml gives its own, with its own build folder:
#   make build BUILD=build/variant/current_4u DESIGN=tests/cases/specs/current_4u/design.toml
DESIGN     := designs/brokaw.toml

export PDK_ROOT
export PDK          := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export OMP_NUM_THREADS := 1

DESCRIPTION := $(BUILD)/brokaw/design.json
FIGURES     := $(BUILD)/brokaw/mc_figures.json
NETLIST     := $(BUILD)/netlist/$(CELL).spice
REFERENCE   := $(BUILD)/netlist/brokaw.spice
GDS         := $(BUILD)/gds/$(CELL).gds
LEF         := $(BUILD)/lef/$(CELL).lef
TOP_GDS     := $(BUILD)/gds/brokaw.gds
TOP_LEF     := $(BUILD)/lef/brokaw.lef
SOURCES     := $(wildcard pocogap/*.py) $(DESIGN) signoff/brokaw.limits.toml

.PHONY: all install build pytest gds-checks signoff fault-report pending test views mc picture clean \
        family family-ci family-views family-signoff cpu-minutes

all: install build

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# ============================================================================
# Build
# ============================================================================

build: $(NETLIST) $(REFERENCE) $(GDS) $(LEF) $(TOP_GDS) $(TOP_LEF)

$(DESCRIPTION) $(FIGURES) &: $(SOURCES)
	$(PYTHON) -m pocogap size --design $(DESIGN) --build $(BUILD)/brokaw

$(NETLIST): $(DESCRIPTION) pocogap/netlist.py
	$(PYTHON) -m pocogap netlist --description $(DESCRIPTION) --cell $(CELL) --out $@

# brokaw_core and brokaw in one file
$(REFERENCE): $(DESCRIPTION) pocogap/netlist.py
	$(PYTHON) -m pocogap netlist --description $(DESCRIPTION) --cell brokaw --out $@

# The kit's PCell library writes a preprocessed copy of each module to the
# temporary folder under a fixed name and deletes it after loading, so two
# KLayout runs that share that folder can delete each other's copy (seen
# when the sign-off built four fault copies at once). Each layout run gets
# a folder of its own inside its build folder.
KLAYOUT_TMP := $(abspath $(BUILD))/tmp

$(GDS) $(LEF) &: $(DESCRIPTION) $(wildcard pocogap/layout/*.py) pocogap/design.py pocogap/floorplan.py pocogap/placement.py
	mkdir -p $(dir $(GDS)) $(dir $(LEF)) $(KLAYOUT_TMP)/core
	TMPDIR=$(KLAYOUT_TMP)/core $(KLAYOUT) -zz -rd description=$(DESCRIPTION) -rd cell=$(CELL) \
	    -rd gds=$(GDS) -rd lef=$(LEF) -r pocogap/layout/draw.py

# brokaw draws its own copy of the core as a subcell
$(TOP_GDS) $(TOP_LEF) &: $(DESCRIPTION) $(wildcard pocogap/layout/*.py) pocogap/design.py pocogap/floorplan.py pocogap/placement.py
	mkdir -p $(dir $(TOP_GDS)) $(dir $(TOP_LEF)) $(KLAYOUT_TMP)/top
	TMPDIR=$(KLAYOUT_TMP)/top $(KLAYOUT) -zz -rd description=$(DESCRIPTION) -rd cell=brokaw \
	    -rd gds=$(TOP_GDS) -rd lef=$(TOP_LEF) -r pocogap/layout/draw.py

views: build
	mkdir -p views
	cp $(NETLIST) views/$(CELL).spice
	cp $(REFERENCE) views/brokaw.spice
	cp $(LEF) views/$(CELL).lef
	cp $(TOP_LEF) views/brokaw.lef
	cp $(DESCRIPTION) views/brokaw.json

# Floorplan picture of the datasheet, from the GDS just built
picture: $(TOP_GDS)
	$(KLAYOUT) -zz -rd gds=$(TOP_GDS) -rd png=doc/brokaw_floorplan.png -r pocogap/layout/picture.py

# ============================================================================
# Test and sign-off
# ============================================================================

# pytest runs a worker on every core that the process may use (its CPU
# affinity), because a one-core pytest of about 5 minutes is a tenth of the
# hour on a 2-core machine.
CORES := $(shell $(PYTHON) -c 'import os; print(len(os.sched_getaffinity(0)))')

pytest:
	$(PYTHON) -m pytest -q -n $(CORES) tests

signoff:
	signoff run signoff/brokaw.toml

# Own checks of both built layouts: dummies and guard ring, LU.b and the
# wide-metal spacing rules. Every check runs even when one fails.
GDS_CHECKS := layout lu_b wide_metal

gds-checks: $(GDS) $(TOP_GDS)
	@status=0; \
	for check in $(GDS_CHECKS); do \
	    $(PYTHON) -m pocogap gds-check $$check --gds $(GDS) --cell $(CELL) \
	        --description $(DESCRIPTION) || status=1; \
	    $(PYTHON) -m pocogap gds-check $$check --gds $(TOP_GDS) --cell brokaw \
	        --description $(DESCRIPTION) || status=1; \
	done; \
	exit $$status

# Every [[fault]] entry must have been judged by the run just made
fault-report:
	$(PYTHON) -m pocogap fault-report --report $(BUILD)/signoff/brokaw/report.json \
	    --config signoff/brokaw.toml

pending:
	@echo "---- open items (signoff/pending) ----"
	@cat signoff/pending

# Each step runs even when an earlier one failed, and the status is kept
# for the end, so one CI log shows every failure. Each step runs under
# /usr/bin/time, which writes the user and system CPU seconds of the step
# and of every process it started, and its wall seconds, to build/cpu/STEP;
# cpu-minutes prints them as the CPU minutes of each part (the plan's
# Section 7.5). They are benchmark figures, not gates.
CPU_DIR   := $(BUILD)/cpu
TEST_STEPS := pytest build family-ci gds-checks signoff fault-report

test:
	@status=0; mkdir -p $(CPU_DIR); rm -f $(CPU_DIR)/*; \
	for step in $(TEST_STEPS); do \
	    /usr/bin/time -q -o $(CPU_DIR)/$$step -f "%U %S %e" \
	        $(MAKE) --no-print-directory $$step || status=1; \
	done; \
	$(MAKE) --no-print-directory pending || status=1; \
	$(MAKE) --no-print-directory cpu-minutes || status=1; \
	if [ $$status -ne 0 ]; then echo "make test: a step failed"; fi; \
	exit $$status

# A step whose record is missing or garbled fails this target.
cpu-minutes:
	@echo "---- CPU minutes of each part (user plus system, all processes) ----"
	@status=0; \
	for step in $(TEST_STEPS); do \
	    if ! awk -v step=$$step 'NF == 3 && $$1 + 0 == $$1 && $$2 + 0 == $$2 && $$3 + 0 == $$3 \
	            { printf "%-14s %7.1f CPU min %7.1f min wall\n", step, ($$1 + $$2) / 60, $$3 / 60; \
	              found = 1 } END { exit !found }' $(CPU_DIR)/$$step 2>/dev/null; then \
	        echo "$$step: no CPU record in $(CPU_DIR)/$$step"; status=1; \
	    fi; \
	done; \
	exit $$status

# ============================================================================
# Family of specifications
# ============================================================================

# Each case is sized on its own, and a refusal is an outcome that the report
# judges, so the sizing's exit status is not the step's. A record left by an
# earlier run is removed first, because a sizing that crashes writes none.
FAMILY_CASES := $(notdir $(patsubst %/,%,$(dir $(wildcard tests/cases/specs/*/expect.toml))))
FAMILY_CI    := ratio16 spread_infeasible
FAMILY_BUILD := $(BUILD)/family

family-size-%:
	@rm -f $(FAMILY_BUILD)/$*/prediction.json
	-$(PYTHON) -m pocogap size --limits tests/cases/specs/$*/limits.toml \
	    --design tests/cases/specs/$*/design.toml --build $(FAMILY_BUILD)/$*

family: $(addprefix family-size-,$(FAMILY_CASES))
	$(PYTHON) -m pocogap family-report --cases tests/cases/specs --build $(FAMILY_BUILD) \
	    --signed $(SIGNED_CASE)=$(SIGNED_VIEWS) --out doc/family.rst

# One case that keeps the locked table is built and signed off whole as a
# variant of signoff/brokaw.toml, outside make test. Its views are committed
# first (family-views), because the sign-off compares them with the build,
# and the record of the run (its figures and what it printed, after a line
# that names the run) is kept beside them for make family.
SIGNED_CASE   := current_4u
SIGNED_BUILD  := $(BUILD)/variant/$(SIGNED_CASE)
SIGNED_DESIGN := tests/cases/specs/$(SIGNED_CASE)/design.toml
SIGNED_VIEWS  := views/family/$(SIGNED_CASE)
SIGNED_RUN    := $(BUILD)/signoff/brokaw-$(SIGNED_CASE)

family-views:
	$(MAKE) --no-print-directory build BUILD=$(SIGNED_BUILD) DESIGN=$(SIGNED_DESIGN)
	mkdir -p $(SIGNED_VIEWS)
	cp $(SIGNED_BUILD)/netlist/$(CELL).spice $(SIGNED_BUILD)/netlist/brokaw.spice \
	    $(SIGNED_BUILD)/lef/$(CELL).lef $(SIGNED_BUILD)/lef/brokaw.lef $(SIGNED_VIEWS)/
	cp $(SIGNED_BUILD)/brokaw/design.json $(SIGNED_VIEWS)/brokaw.json

family-signoff:
	$(MAKE) --no-print-directory build BUILD=$(SIGNED_BUILD) DESIGN=$(SIGNED_DESIGN)
	$(MAKE) --no-print-directory gds-checks BUILD=$(SIGNED_BUILD) DESIGN=$(SIGNED_DESIGN)
	@status=0; \
	signoff run signoff/brokaw.toml -D variant=-$(SIGNED_CASE) -D build=$(SIGNED_BUILD) \
	    -D design=$(SIGNED_DESIGN) -D views=$(SIGNED_VIEWS) > $(SIGNED_RUN).txt 2>&1 || status=1; \
	cat $(SIGNED_RUN).txt; \
	{ echo "run: signoff run of $$(date -u '+%Y-%m-%d %H:%M') UTC, commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes')"; \
	  cat $(SIGNED_RUN).txt; } > $(SIGNED_VIEWS)/signoff.txt; \
	cp $(SIGNED_RUN)/spec/values.csv $(SIGNED_VIEWS)/signoff.csv || status=1; \
	exit $$status

family-ci: $(addprefix family-size-,$(FAMILY_CI))
	$(PYTHON) -m pocogap family-report --cases tests/cases/specs --build $(FAMILY_BUILD) \
	    --only $(FAMILY_CI)

# ============================================================================
# Monte Carlo report
# ============================================================================

MC_SAMPLES := 500
MC_VALUES  := $(BUILD)/signoff/brokaw.sim.mc/spec/values.csv
MC_FIGURES ?= $(FIGURES)

# The report also runs when the spread row misses, and the status of both
# steps is kept for the end.
mc: build $(MC_FIGURES)
	@status=0; \
	signoff sim signoff/brokaw.toml mc --samples $(MC_SAMPLES) || status=1; \
	$(PYTHON) -m pocogap mc-report --values $(MC_VALUES) --config signoff/brokaw.toml \
	    --figures $(MC_FIGURES) --plots $(BUILD)/mc || status=1; \
	exit $$status

clean:
	rm -rf $(BUILD) spec
