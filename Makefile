PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/xo26.toml
CORNER ?= tt

.PHONY: all gmid plots build layout run test unit signoff pending clean

all: build

# committed tables and their chart
gmid:
	$(PYTHON) gmid/gmid.py --out gmid/tables
	$(PYTHON) gmid/plot.py --tables gmid/tables/tt.tsv --out doc/gmid.png

# the same tables built fresh, compared with the committed ones by signoff
build: layout
	$(PYTHON) gmid/gmid.py --out build/gmid

# drawn blocks, one klayout.db script a cell
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/xo_*.py)))

layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/devices.py
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) $< $@

# the whole macro at one corner
run:
	signoff sim $(CONFIG) clock --corner $(CORNER) --out build/run/clock
	signoff sim $(CONFIG) regulation --corner $(CORNER) --out build/run/regulation

unit:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, the locked limits aside, side by side
CONFIGS := $(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml))))

signoff:
	$(MAKE) -j $(words $(CONFIGS)) $(CONFIGS:%=signoff-%)

signoff-%:
	signoff run signoff/$*.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: build unit signoff

clean:
	rm -rf build
