PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/xo26.toml
CORNER ?= tt

.PHONY: all gmid plots build layout run startup startup_15 flow test unit signoff pending clean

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

# datasheet curves from the last sign-off run and make startup (matplotlib)
plots:
	$(PYTHON) doc/plots.py --spec build/signoff/xo26/spec --runs build/run --out doc

# the whole macro at one corner, on the extracted blocks
run: layout
	signoff sim $(CONFIG) clock --corner $(CORNER) --out build/run/clock
	signoff sim $(CONFIG) regulation --corner $(CORNER) --out build/run/regulation

# start from rest at tt and slow_hot, outside CI (about an hour of one core each)
startup: layout
	signoff sim $(CONFIG) startup_tran --corner tt --out build/run/startup_tt & \
	signoff sim $(CONFIG) startup_tran --corner slow_hot --out build/run/startup_slow_hot & \
	wait

# start from rest on a 15 ohm crystal at fast_cold, outside CI (about 95 minutes of one core)
startup_15: layout
	signoff sim $(CONFIG) startup_15 --corner fast_cold --out build/run/startup_15

# the self-test through the stock flow, then STA at slow and fast
flow:
	SIGNOFF_DIR=build/flow $(PYTHON) flow/flow.py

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
