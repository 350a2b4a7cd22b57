PYTHON ?= python3
CONFIG := signoff/xo26.toml
CORNER ?= tt

.PHONY: all gmid plots build run test unit signoff pending clean

all: build

# committed tables and their chart
gmid:
	$(PYTHON) gmid/gmid.py --out gmid/tables
	$(PYTHON) gmid/plot.py --tables gmid/tables/tt.tsv --out doc/gmid.png

# the same tables built fresh, compared with the committed ones by signoff
build:
	$(PYTHON) gmid/gmid.py --out build/gmid

# the whole macro at one corner
run:
	signoff sim $(CONFIG) clock --corner $(CORNER) --out build/run/clock
	signoff sim $(CONFIG) regulation --corner $(CORNER) --out build/run/regulation

unit:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, the locked limits aside
signoff:
	set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: build unit signoff

clean:
	rm -rf build
