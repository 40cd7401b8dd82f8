PYTHON ?= python3
CELLS := sedge_inv_1 sedge_buf_2 sedge_tie_1 sedge_tap_1 sedge_fill_1
SOURCES := $(wildcard sedge/*.py) tech/row.toml tech/sg13g2_rules.json

GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all cells lef rules template test pytest signoff clean

all: lef

template:
	$(PYTHON) -m sedge template

build/gds/%.gds: cells/%.cdl cells/%.toml $(SOURCES)
	$(PYTHON) -m sedge build $*

cells: template $(GDS)

build/lef/sedge.lef: $(GDS)
	$(PYTHON) -m sedge lef $(CELLS)

lef: build/lef/sedge.lef

# regenerates the committed rule table from the installed kit
rules:
	$(PYTHON) -m sedge rules

# each stage prints its wall time for the CI log
test: lef
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests || exit 1; echo "stage pytest $$(($$(date +%s) - start)) s"
	@start=$$(date +%s); signoff run signoff/sedge.toml || exit 1; echo "stage signoff $$(($$(date +%s) - start)) s"

pytest: lef
	$(PYTHON) -m pytest -q tests

signoff: lef
	signoff run signoff/sedge.toml

clean:
	rm -rf build
