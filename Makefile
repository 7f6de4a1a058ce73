# Akapam build, tests and benches
PYTHON ?= python3
CONFIG := signoff/akapam.toml
CORNER ?= tt

.PHONY: all deps build sizing channel test lane dcdl driver channel-bench signoff corners clean

all: build

deps: build/.deps
build/.deps: pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -e '.[test]'
	touch $@

build: deps sizing channel

sizing: deps
	$(PYTHON) sizing/characterise.py

channel: deps
	$(PYTHON) channel/generate.py

test: build
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing
lane: build
	signoff sim $(CONFIG) lane --corner $(CORNER)

dcdl: deps
	signoff sim $(CONFIG) dcdl --corner $(CORNER)

driver: deps
	signoff sim $(CONFIG) driver --corner $(CORNER)

channel-bench: channel
	signoff sim $(CONFIG) channel --corner tt

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build

# model bench at one corner (block runs, statistical eye, plant file)
model: deps
	signoff sim $(CONFIG) model --corner $(CORNER)
