# knage

PYTHON ?= .venv/bin/python
KNAGE ?= .venv/bin/knage
CORNERS ?= typ typ_aged
CELLS ?= sg13g2_IOPadOut4mA sg13g2_IOPadOut30mA sg13g2_IOPadTriOut16mA sg13g2_IOPadInOut4mA \
    sg13g2_IOPadInOut30mA sg13g2_IOPadIn
SIGNOFF ?= signoff/knage.toml

# A quicker loop on a sample of one pad of each kind
SAMPLE = sg13g2_IOPadOut4mA sg13g2_IOPadTriOut16mA sg13g2_IOPadIn
export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2

.PHONY: all build check pytest signoff samples test quick clean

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
	signoff run $(SIGNOFF)

# Copy the built Liberty and ageing summary over the committed samples after a change that moves them
samples: build
	for corner in $(CORNERS); do \
	    mkdir -p samples/lib/$$corner && \
	    for cell in $(CELLS); do cp build/out/lib/$$corner/$$cell.lib samples/lib/$$corner/ || exit 1; done; \
	done
	mkdir -p samples/ageing_typ_aged samples/faster_arcs_typ_aged
	for cell in $(CELLS); do \
	    cp build/out/reports/ageing_typ_aged/$$cell.md samples/ageing_typ_aged/ && \
	    cp build/out/reports/faster_arcs_typ_aged/$$cell.md samples/faster_arcs_typ_aged/ || exit 1; \
	done

test: pytest check signoff
	for cell in $(CELLS); do \
	    cmp samples/ageing_typ_aged/$$cell.md build/out/reports/ageing_typ_aged/$$cell.md && \
	    cmp samples/faster_arcs_typ_aged/$$cell.md build/out/reports/faster_arcs_typ_aged/$$cell.md || exit 1; \
	done
	$(PYTHON) -m knage.checks.pending signoff/pending

quick:
	$(MAKE) CELLS="$(SAMPLE)" SIGNOFF=signoff/knage-ci.toml test

clean:
	rm -rf build
