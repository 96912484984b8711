# knage

PYTHON ?= .venv/bin/python
KNAGE ?= .venv/bin/knage
CORNER ?= typ
CELLS ?= sg13g2_IOPadOut4mA sg13g2_IOPadOut30mA
export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2

.PHONY: all build check pytest signoff samples test clean

all: build

$(KNAGE): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q -e ".[test]"
	touch $(KNAGE)

build: $(KNAGE)
	$(KNAGE) build --corner $(CORNER) --cells $(CELLS)

check: build
	$(KNAGE) check --corner $(CORNER) --cells $(CELLS)

pytest: $(KNAGE)
	$(PYTHON) -m pytest -q

signoff: build
	signoff run signoff/knage.toml

# Copy the built Liberty over the committed samples after a change that moves them
samples: build
	mkdir -p samples/lib/$(CORNER)
	cp build/out/lib/$(CORNER)/*.lib samples/lib/$(CORNER)/

test: pytest check signoff
	$(PYTHON) -m knage.checks.pending signoff/pending

clean:
	rm -rf build
