# knage

PYTHON ?= .venv/bin/python
KNAGE ?= .venv/bin/knage
CORNERS ?= typ typ_aged
CELLS ?= sg13g2_IOPadOut4mA sg13g2_IOPadOut30mA
export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2

.PHONY: all build check pytest signoff samples test clean

all: build

$(KNAGE): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q -e ".[test]"
	touch $(KNAGE)

# Build fresh corners before their aged twins, which are checked against them
build: $(KNAGE)
	for corner in $(CORNERS); do $(KNAGE) build --corner $$corner --cells $(CELLS) || exit 1; done

check: build
	for corner in $(CORNERS); do $(KNAGE) check --corner $$corner --cells $(CELLS) || exit 1; done

pytest: $(KNAGE)
	$(PYTHON) -m pytest -q

signoff: build
	signoff run signoff/knage.toml

# Copy the built Liberty and ageing summary over the committed samples after a change that moves them
samples: build
	for corner in $(CORNERS); do mkdir -p samples/lib/$$corner && cp build/out/lib/$$corner/*.lib samples/lib/$$corner/; done
	cp build/out/reports/ageing_summary_typ_aged.md build/out/reports/faster_arcs_typ_aged.md samples/

test: pytest check signoff
	cmp samples/ageing_summary_typ_aged.md build/out/reports/ageing_summary_typ_aged.md
	cmp samples/faster_arcs_typ_aged.md build/out/reports/faster_arcs_typ_aged.md
	$(PYTHON) -m knage.checks.pending signoff/pending

clean:
	rm -rf build
