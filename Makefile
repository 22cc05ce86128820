# Arkpeak transmitter lane

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/arkpeak.toml
CORNER ?= tt
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: setup test lane signoff sim channel-plot lint synth-check blocks-cases cpu-table clean

RTL := rtl/arkpeak_pkg.sv $(filter-out rtl/arkpeak_pkg.sv,$(sort $(wildcard rtl/*.sv)))

setup: build/.setup

build/.setup: requirements.txt
	@for tool in ngspice iverilog $(SIGNOFF); do command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; done
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# unit tests of the measurements, the channel and the block benches
test: setup
	$(PYTHON) -m pytest -q tests

# the typical lane, figures printed
lane: setup
	$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER)

# one bench at one corner: make sim BENCH=predriver CORNER=ss
sim: setup
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the whole sign-off run, as CI runs it
signoff: setup
	$(SIGNOFF) run $(CONFIG)

# channel loss plot for the docs
channel-plot: setup
	$(PYTHON) benches/channel_run.py --plot doc/channel_loss.png

# Verilator lint of the whole RTL, no waivers beyond those commented in the source
lint:
	verilator --lint-only -Wall --top-module arkpeak_logic $(RTL)

# generic Yosys synthesis; fails on an elaboration error, a logic loop or an inferred latch
synth-check:
	yosys -q -p "read_slang $(RTL); hierarchy -check -top arkpeak_logic; synth -top arkpeak_logic; \
	  check -assert; select -assert-none t:\$$dlatch t:\$$adlatch t:\$$_DLATCH_* t:\$$_DLATCHSR_* \
	  t:\$$sr t:\$$_SR_*"

# transistor block runs behind the model, one corner at a time on three ngspice workers
blocks-cases: setup
	for corner in tt ss ff; do \
	  $(PYTHON) benches/model_blocks.py --corner $$corner --out tests/cases/blocks_$$corner.json \
	    || exit 1; \
	done

# doc/cpu.rst from a finished whole run: make cpu-table RUN=build/signoff/arkpeak LABEL="..."
cpu-table: setup
	$(PYTHON) benches/cpu_table.py $(RUN) --label "$(LABEL)" $(if $(AGAIN),--time-again $(AGAIN))

clean:
	rm -rf build
