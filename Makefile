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

test: build rtl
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

# logic: synthesis check and flop counts
.PHONY: rtl
RTL_SOURCES := $(wildcard rtl/*.sv)

rtl:
	mkdir -p build
	@yosys -q -l build/rtl_yosys.log -p 'read_slang $(RTL_SOURCES) --top akapam_logic; synth -top akapam_logic; check -assert; tee -q -o build/rtl_stat.json stat -json' > /dev/null \
	  || { grep -i -E 'warning|error' build/rtl_yosys.log; echo "rtl: yosys failed"; exit 1; }
	@if grep -i 'warning' build/rtl_yosys.log | grep -i -E 'latch|undriven|driver'; then echo "rtl: latch, undriven or multiple-driver warning"; exit 1; fi
	@if grep -E '\$$_?DLATCH' build/rtl_yosys.log build/rtl_stat.json; then echo "rtl: latch cells in the netlist"; exit 1; fi
	@# read_slang ties an undriven net to x without a warning, so look for whole x assignments
	@yosys -q -p 'read_slang $(RTL_SOURCES) --top akapam_logic; proc; flatten; opt_clean; write_verilog -noattr build/rtl_elaborated.v' > /dev/null
	@if grep -E "assign \S+ = [0-9]+'[bh]x+;" build/rtl_elaborated.v; then echo "rtl: undriven nets"; exit 1; fi
	@$(PYTHON) -m akapam.flops build/rtl_stat.json || { echo "rtl: no flop counts"; exit 1; }
	@echo "rtl: clean"

# logic bench: cocotb cases and the reset test in Icarus
.PHONY: logic
logic: deps
	$(PYTHON) tb/run.py

# detector bench at one corner
.PHONY: detector model
detector: deps
	signoff sim $(CONFIG) detector --corner $(CORNER)

# model bench at one corner (block runs, statistical eye, plant file, logic closed around it)
model: deps
	signoff sim $(CONFIG) model --corner $(CORNER)

# mismatch bench: fixed seeds at tt
.PHONY: mismatch
mismatch: deps
	signoff sim $(CONFIG) mismatch --corner tt

# reset release swept across a ck0 period against two pins' dividers, at tt, ss and ff, outside CI
.PHONY: reset-sweep
reset-sweep: deps
	for corner in tt ss ff; do signoff sim $(CONFIG) reset_sweep --corner $$corner --out build/reset_sweep_$$corner \
	  || exit 1; done

# phase clock loads of the DQ and the clock lane at tt, ss and ff
.PHONY: clock-load
clock-load: deps
	for corner in tt ss ff; do signoff sim $(CONFIG) clock_load --corner $$corner --out build/clock_load_$$corner \
	  || exit 1; done

# crossed corners: every block's short bench at the crossings no locked corner has, outside CI
.PHONY: crossed
crossed:
	$(PYTHON) benches/crossed.py --jobs 2

# receive clock path: strobe line over all 128 codes, one-step writes and the retiming flops, at tt, ss and ff
.PHONY: strobe-sweep strobe-writes strobe-retime rxpath dutytrim dutysensor
STROBE_RUNS := build/strobe

strobe-sweep: deps
	mkdir -p $(STROBE_RUNS)
	for corner in tt ss ff; do $(PYTHON) benches/strobe.py sweep --corner $$corner --folder $(STROBE_RUNS) \
	  > $(STROBE_RUNS)/sweep_$$corner.log || exit 1; cat $(STROBE_RUNS)/sweep_$$corner.log; done

strobe-writes: deps
	mkdir -p $(STROBE_RUNS)
	for corner in tt ss ff; do $(PYTHON) benches/strobe.py writes --corner $$corner --folder $(STROBE_RUNS) \
	  > $(STROBE_RUNS)/writes_$$corner.log || exit 1; cat $(STROBE_RUNS)/writes_$$corner.log; done

strobe-retime: deps
	mkdir -p $(STROBE_RUNS)
	for corner in tt ss ff; do $(PYTHON) benches/strobe.py retime --corner $$corner --folder $(STROBE_RUNS) \
	  > $(STROBE_RUNS)/retime_$$corner.log || exit 1; cat $(STROBE_RUNS)/retime_$$corner.log; done

rxpath: deps
	signoff sim $(CONFIG) rxpath --corner $(CORNER)

dutytrim: deps
	signoff sim $(CONFIG) dutytrim --corner $(CORNER)

dutysensor: deps
	signoff sim $(CONFIG) dutysensor --corner $(CORNER)

# both staircase decks at one corner, from a lane run folder (RUN=build/signoff/akapam/spec/lane/tt)
.PHONY: staircase-decks
staircase-decks:
	@test -n "$(RUN)" || { echo "staircase-decks: set RUN to a lane run folder"; exit 1; }
	$(PYTHON) benches/staircase_decks.py $(RUN) build/staircase/$(notdir $(RUN))

# training firmware (C++17, g++) and the plot of its register traffic in the nominal tt case
.PHONY: firmware training-trace
firmware:
	$(MAKE) -C firmware BUILD=$(CURDIR)/build/firmware

build: firmware

training-trace: firmware
	$(PYTHON) tb/run.py --cases training_tt --no-reset-test --jobs 1 --work build/training_trace
	$(PYTHON) tb/training_trace.py build/training_trace/training_tt/traffic.jsonl doc/plots/training_trace.png

# wire-load report: model, lane, delay line and strobe line at tt and ss, wire estimates x1 and x2,
# three ngspice processes at most, outside CI
.PHONY: wire-loads
wire-loads: deps
	$(PYTHON) benches/wire_loads.py --slots 3

# logic layout: OpenROAD flow for asap7, routed slack and violations at the slow and fast corners
.PHONY: flow flow-timing
flow: deps
	$(PYTHON) flow/run.py

# the flow again, writing the word outputs' clock-to-output delays for the lane bench
flow-timing: deps
	$(PYTHON) flow/run.py --word-timing flow/word_timing.json
