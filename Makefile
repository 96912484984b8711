# knage

PYTHON ?= .venv/bin/python
KNAGE ?= .venv/bin/knage
ALL_CELLS = sg13g2_IOPadOut4mA sg13g2_IOPadOut30mA sg13g2_IOPadTriOut16mA sg13g2_IOPadInOut4mA \
    sg13g2_IOPadInOut30mA sg13g2_IOPadIn
# Fresh corners come before their aged twins, which are checked against them
ALL_CORNERS = typ typ_aged slow slow_aged fast fast_aged
CELLS ?= $(ALL_CELLS)
CORNERS ?= $(ALL_CORNERS)
SIGNOFF ?= signoff/knage.toml

# CI sample: one sign-off configuration a group of cells and corners
CI_TYP_CELLS = sg13g2_IOPadOut30mA sg13g2_IOPadTriOut16mA
CI_INOUT_CORNERS = typ
CI_OUT30_CORNERS = slow slow_aged fast fast_aged
CI_IN_CORNERS = slow fast
CI_CONFIGS = signoff/knage-ci-typ.toml signoff/knage-ci-inout.toml signoff/knage-ci-out30.toml signoff/knage-ci-in.toml

export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2

.PHONY: all library build check ibis calc fixtures pytest signoff sample test summaries clean

all: library

$(KNAGE): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q -e ".[test]"
	touch $(KNAGE)

build: $(KNAGE)
	for corner in $(CORNERS); do $(KNAGE) build --corner $$corner --cells $(CELLS) || exit 1; done

check: build
	for corner in $(CORNERS); do $(KNAGE) check --corner $$corner --cells $(CELLS) || exit 1; done

# IBIS of each pad, fresh and aged, from the typ, slow and fast corners of each state
ibis: $(KNAGE)
	$(KNAGE) ibis --cells $(CELLS)

# Delay calculator of each driving pad against the transistor pad, OpenSTA and the direct aged shift
calc: $(KNAGE)
	$(KNAGE) calc-check --cells $(filter-out sg13g2_IOPadIn,$(CELLS))

# Fixture study of the driving pads, after a first knage ibis; writes decks/fixtures.json
fixtures: $(KNAGE)
	$(KNAGE) fixtures --cells $(filter-out sg13g2_IOPadIn,$(CELLS))

# Whole library: every pad at every corner, checked, and written over the committed samples
library: check ibis calc
	mkdir -p samples/ibis && for cell in $(CELLS); do cp build/out/reports/ibis/$$cell.md samples/ibis/ || exit 1; done
	for corner in $(CORNERS); do \
	    mkdir -p samples/lib/$$corner && \
	    for cell in $(CELLS); do cp build/out/lib/$$corner/$$cell.lib samples/lib/$$corner/ || exit 1; done; \
	    case $$corner in *_aged) \
	        mkdir -p samples/ageing_$$corner samples/faster_arcs_$$corner && \
	        for cell in $(CELLS); do \
	            cp build/out/reports/ageing_$$corner/$$cell.md samples/ageing_$$corner/ && \
	            cp build/out/reports/faster_arcs_$$corner/$$cell.md samples/faster_arcs_$$corner/ || exit 1; \
	        done;; \
	    esac; \
	done

# Judge the whole library; sign-off holds the committed samples equal to the build
signoff:
	signoff run $(SIGNOFF)

pytest: $(KNAGE)
	$(PYTHON) -m pytest -q

# Compare the committed summaries of the built aged corners
summaries:
	for corner in $(CORNERS); do \
	    case $$corner in *_aged) \
	        for cell in $(CELLS); do \
	            cmp samples/ageing_$$corner/$$cell.md build/out/reports/ageing_$$corner/$$cell.md && \
	            cmp samples/faster_arcs_$$corner/$$cell.md build/out/reports/faster_arcs_$$corner/$$cell.md || exit 1; \
	        done;; \
	    esac; \
	done

# CI sample, built and judged afresh on every run
sample: $(KNAGE)
	$(MAKE) check summaries CORNERS="typ typ_aged" CELLS="$(CI_TYP_CELLS)"
	$(MAKE) check CORNERS="$(CI_INOUT_CORNERS)" CELLS="sg13g2_IOPadInOut4mA"
	$(MAKE) check summaries CORNERS="$(CI_OUT30_CORNERS)" CELLS="sg13g2_IOPadOut30mA"
	$(MAKE) ibis CELLS="sg13g2_IOPadOut30mA"
	$(MAKE) calc CELLS="sg13g2_IOPadOut30mA"
	$(MAKE) check CORNERS="$(CI_IN_CORNERS)" CELLS="sg13g2_IOPadIn"

# Run every configuration of the sample before the verdict
test: pytest sample
	status=0; for config in $(CI_CONFIGS); do signoff run $$config || status=1; done; \
	$(PYTHON) -m knage.checks.pending signoff/pending || status=1; exit $$status

clean:
	rm -rf build
