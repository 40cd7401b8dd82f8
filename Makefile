PYTHON ?= python3
CELLS := sedge_inv_1 sedge_buf_2 sedge_tie_1 sedge_tap_1 sedge_fill_1 sedge_xor2_1 sedge_mux2_1
# cells with outputs, which are extracted and simulated
LOGIC := sedge_inv_1 sedge_buf_2 sedge_tie_1 sedge_xor2_1 sedge_mux2_1
CORNERS := typ_1p20V_25C slow_1p08V_125C
SYNTHESISER := $(filter-out sedge/characterize.py sedge/spice.py sedge/liberty.py sedge/verilog.py sedge/platform.py sedge/enumerate.py sedge/bench.py,$(wildcard sedge/*.py)) $(wildcard sedge/route/*.py)
# cells whose optimum the enumerator finds again in make test
ENUMERATED := sedge_inv_1 sedge_tie_1 sedge_xor2_1
SOURCES := $(SYNTHESISER) tech/row.toml tech/sg13g2_rules.json
CHARACTERISER := sedge/characterize.py sedge/spice.py sedge/logic.py sedge/cdl.py signoff/sedge.limits.toml

GDS := $(CELLS:%=build/gds/%.gds)
SOLVED := $(CELLS:%=build/routed/%.json)
LIBS := $(CORNERS:%=build/lib/sedge_%.lib)
MODELS := $(CELLS:%=build/verilog/%.v)

# block flow: a fixed seed, and a thread count that leaves cores for the other stages
FLOW_THREADS := 4
FLOW_SEED := 1
PLATFORM_FOLDER := build/platform/sedge
BLOCK := build/block
BLOCK_RESULTS := $(BLOCK)/flow/results/ihp-sg13g2/central_cells/base

.PHONY: all cells lef lib verilog platform block rules template test pytest signoff bench bench-table clean

all: lef lib verilog block

# python packages of requirements.txt, installed where they are missing
build/requirements.done: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@mkdir -p build && touch $@

template: build/requirements.done
	$(PYTHON) -m sedge template

# the build writes the drawn cell, its abstract, its solve report and the solved cell that the
# tests read (build/routed)
build/gds/%.gds build/routed/%.json: cells/%.cdl cells/%.toml $(SOURCES) | build/requirements.done
	$(PYTHON) -m sedge build $*

cells: template $(GDS)

build/lef/sedge.lef: $(GDS) $(SOLVED)
	$(PYTHON) -m sedge lef $(CELLS)

lef: build/lef/sedge.lef

# the build benchmark: every cell built again from scratch, one process at a time
bench: build/requirements.done
	$(PYTHON) -m sedge bench $(CELLS)

# the benchmark's table from the solve reports of the build, solving nothing
bench-table: build/lef/sedge.lef
	$(PYTHON) -m sedge bench --reports build/solve $(CELLS)

# signoff extracts each cell beside a tap, which its wells need
build/extracted/done: $(LOGIC:%=build/gds/%.gds) build/gds/sedge_tap_1.gds $(LOGIC:%=cells/%.cdl)
	signoff extract signoff/sedge.toml $(LOGIC) --out build/extract
	@touch $@

build/char/done: build/extracted/done $(LOGIC:%=cells/%.toml) $(CHARACTERISER)
	$(PYTHON) -m sedge characterize $(LOGIC)
	@touch $@

$(LIBS) &: build/char/done build/lef/sedge.lef sedge/liberty.py
	$(PYTHON) -m sedge liberty $(CELLS)

lib: $(LIBS)

$(MODELS) &: $(LIBS) sedge/verilog.py
	$(PYTHON) -m sedge verilog $(CELLS)

verilog: $(MODELS)

$(PLATFORM_FOLDER)/config.mk: build/lef/sedge.lef build/lib/sedge_typ_1p20V_25C.lib $(GDS) $(wildcard block/platform/*.in) sedge/platform.py
	$(PYTHON) -m sedge platform $(CELLS)

platform: $(PLATFORM_FOLDER)/config.mk

$(BLOCK)/src/central_cells.v: block/central_cells.py
	$(PYTHON) block/central_cells.py $@

# the flow runs in a fresh folder; its log is printed only when it fails
$(BLOCK)/6_final.odb $(BLOCK)/6_final.gds $(BLOCK)/6_final.def &: $(PLATFORM_FOLDER)/config.mk $(BLOCK)/src/central_cells.v block/config.mk block/central_cells.sdc
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }
	rm -rf $(BLOCK)/flow && mkdir -p $(BLOCK)/flow
	cd $(BLOCK)/flow && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
		SEDGE_ROOT=$(CURDIR) NUM_CORES=$(FLOW_THREADS) OR_SEED=$(FLOW_SEED) > flow.log 2>&1 \
		|| { tail -40 flow.log; echo "block flow failed, log in $(BLOCK)/flow/flow.log"; exit 1; }
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.def $(BLOCK_RESULTS)/6_final.v $(BLOCK)/

block: $(BLOCK)/6_final.odb

# regenerates the committed rule table from the installed kit
rules: build/requirements.done
	$(PYTHON) -m sedge rules

# each stage prints its wall time for the CI log. pytest runs in PYTEST_GROUPS processes (the groups
# of tests/grouping.py, each with a temporary folder of its own under build/pytest), and beside
# them the enumerator, one process (one core) a cell. The output of each is printed once it has
# ended, and tests/enumerated.py then checks the enumerator's records.
PYTEST_GROUPS := 6
PYTEST_LAST := $(shell echo $$(($(PYTEST_GROUPS) - 1)))

test: all
	@rm -rf build/enumerate build/enumerated build/pytest; mkdir -p build/pytest build/enumerated; start=$$(date +%s); \
	enumerators=""; \
	for cell in $(ENUMERATED); do \
	  ( $(PYTHON) -m sedge enumerate $$cell --record build/enumerate > build/enumerated/$$cell.txt 2>&1; \
	    echo $$? > build/enumerated/$$cell.rc ) & enumerators="$$enumerators $$!"; \
	done; \
	groups=""; \
	for k in $$(seq 0 $(PYTEST_LAST)); do \
	  ( $(PYTHON) -m pytest -q -p no:cacheprovider --basetemp=build/pytest/$$k --group $$k/$(PYTEST_GROUPS) tests \
	    > build/pytest/$$k.txt 2>&1; echo $$? > build/pytest/$$k.rc ) & groups="$$groups $$!"; \
	done; \
	wait $$groups; tested=0; \
	for k in $$(seq 0 $(PYTEST_LAST)); do \
	  echo "pytest group $$k/$(PYTEST_GROUPS):"; cat build/pytest/$$k.txt; [ "$$(cat build/pytest/$$k.rc)" = 0 ] || tested=1; \
	done; \
	[ $$tested -eq 0 ] && echo "stage pytest $$(($$(date +%s) - start)) s"; \
	wait $$enumerators; enumerated=0; \
	for cell in $(ENUMERATED); do \
	  cat build/enumerated/$$cell.txt; [ "$$(cat build/enumerated/$$cell.rc)" = 0 ] || enumerated=1; \
	done; \
	[ $$enumerated -eq 0 ] && echo "stage enumerate $$(($$(date +%s) - start)) s"; \
	[ $$tested -eq 0 ] && [ $$enumerated -eq 0 ] || exit 1; \
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/enumerated.py || exit 1
	@start=$$(date +%s); signoff run signoff/sedge.toml || exit 1; echo "stage signoff $$(($$(date +%s) - start)) s"

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/sedge.toml

clean:
	rm -rf build
