# Arkpeak transmitter lane

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/arkpeak.toml
CORNER ?= tt
export PYTHONDONTWRITEBYTECODE := 1
# Every job here keeps to one core (one thread a ngspice run, one test worker a core), so
# numpy's BLAS threads would only take CPU from the other jobs.
export OPENBLAS_NUM_THREADS := 1

.PHONY: setup test lane signoff sim channel-plot bathtub lint synth-check blocks-cases cpu-table crossed \
  margins mismatch figures two-core results flow routed-delays clean

RTL := rtl/arkpeak_pkg.sv $(filter-out rtl/arkpeak_pkg.sv,$(sort $(wildcard rtl/*.sv)))

setup: build/.setup

build/.setup: requirements.txt
	@for tool in ngspice iverilog $(SIGNOFF); do command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; done
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# unit tests of the measurements, the channel and the block benches, one worker a core
test: setup
	$(PYTHON) -m pytest -q -n auto tests

# the typical lane, figures printed
lane: setup
	$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER)

# one bench at one corner: make sim BENCH=predriver CORNER=ss
sim: setup
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The whole sign-off run, as CI runs it. signoff starts the benches in the order of the rows
# that read them, which puts the flow, the longest job, twentieth. With two jobs a core (16 on
# eight cores) it waited for a free job until 9.4 minutes into the clean-clone CI run of commit
# ec146e6 and then set the end of the spec check (32.6 minutes); four jobs more start it with
# the first. The faults check shares the jobs among its four faults and runs the three corners
# of a fault at once.
JOBS ?= $(shell echo $$(( $$(nproc) * 2 + 4 )))

signoff: setup
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

# channel loss plot for the docs
channel-plot: setup
	$(PYTHON) benches/channel_run.py --plot doc/channel_loss.png

# bathtub of the model at ss from a finished model bench run:
# make bathtub RUN=build/signoff/arkpeak/spec/model/ss LABEL="..."
BATHTUB_RUN ?= build/signoff/arkpeak/spec/model/ss

bathtub: setup
	$(PYTHON) benches/plot_bathtub.py $(or $(RUN),$(BATHTUB_RUN)) doc/bathtub_ss.png \
	  --label "$(or $(LABEL),$(or $(RUN),$(BATHTUB_RUN)))"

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

# crossed corners, outside CI: each block's shortest bench at ss and ff over 0 and 105 C,
# 0.665 and 0.735 V and both passive spreads, one signoff sim a combination, then
# doc/corners.rst; make crossed BENCHES="driver_op bias_startup" (CROSSED_DOC for another file)
CROSSED_CONFIG := benches/design.toml
CROSSED_BENCHES := dcc_strobe predriver predriver_bare clk_tree divider_reset bias_startup bias cmos_path driver_op decap_q
BENCHES ?= $(CROSSED_BENCHES)
CROSSED_OUT ?= build/crossed
CROSSED_DOC ?= doc/corners.rst
CROSSED_JOBS ?= 3
CROSSED_CORNERS := tt $(foreach p,ss ff,$(foreach t,0 105,$(foreach v,665 735,$(foreach r,85 115,\
  $(foreach c,85 115,$(p)_t$(t)_v$(v)_r$(r)_c$(c))))))

crossed: setup
	@for bench in $(BENCHES); do mkdir -p $(CROSSED_OUT)/$$bench; \
	  { git rev-parse HEAD; git status --porcelain --untracked-files=no; } > $(CROSSED_OUT)/$$bench/commit.txt; done
	@for bench in $(BENCHES); do for corner in $(CROSSED_CORNERS); do echo $$bench $$corner; done; done | \
	  xargs -P $(CROSSED_JOBS) -n 2 sh -c '/usr/bin/time -f "cpu_s = %U %S" -o $(CROSSED_OUT)/$$0/$$1.time \
	      $(SIGNOFF) sim $(CROSSED_CONFIG) $$0 --corner $$1 -j 1 --out $(CROSSED_OUT)/$$0/$$1 \
	      > $(CROSSED_OUT)/$$0/$$1.log 2>&1; \
	    status=$$?; echo "exit = $$status" > $(CROSSED_OUT)/$$0/$$1.exit; echo "$$0 $$1 exit $$status"'
	$(PYTHON) benches/crossed_table.py $(CROSSED_OUT) --config $(CROSSED_CONFIG) --output $(CROSSED_DOC)

# wire study, outside CI: the whole sign-off at 1x and 2x tap-slice wire loads side by side
# (about 140 CPU minutes each), then doc/margins.rst
MARGINS_OUT ?= build/margins

margins: setup
	@mkdir -p $(MARGINS_OUT)
	@{ git rev-parse HEAD; git status --porcelain --untracked-files=no; } > $(MARGINS_OUT)/commit.txt
	$(SIGNOFF) run $(CONFIG) -j 4 --out $(MARGINS_OUT)/1x > $(MARGINS_OUT)/1x.log 2>&1 & \
	  $(SIGNOFF) run $(CONFIG) -D wire=2x -j 4 --out $(MARGINS_OUT)/2x > $(MARGINS_OUT)/2x.log 2>&1 & \
	  wait
	@tail -n 1 $(MARGINS_OUT)/1x.log $(MARGINS_OUT)/2x.log
	$(PYTHON) benches/margins_table.py $(MARGINS_OUT)/1x $(MARGINS_OUT)/2x --output doc/margins.rst

# mismatch, outside CI: the mismatch bench with 32 seeds at each corner, one corner at a time on
# its three workers, and the duty-cycle bench's seeds 1 to 16 one seed a run on three workers,
# then the seeded section of doc/mismatch.rst; a failed run is recorded and the rest go on.
MISMATCH_OUT ?= build/mismatch
MISMATCH_SEEDS ?= 32
MISMATCH_CORNERS ?= tt ss ff
DCC_SEEDS ?= 16

mismatch: setup
	@mkdir -p $(MISMATCH_OUT)
	@{ git rev-parse HEAD; git status --porcelain --untracked-files=no; } > $(MISMATCH_OUT)/commit.txt
	@for corner in $(MISMATCH_CORNERS); do \
	  /usr/bin/time -f "cpu_s = %U %S" -o $(MISMATCH_OUT)/mismatch_$$corner.time \
	    $(PYTHON) benches/mismatch.py --corner $$corner --seeds $(MISMATCH_SEEDS) \
	    --folder $(MISMATCH_OUT)/mismatch_$$corner > $(MISMATCH_OUT)/mismatch_$$corner.log 2>&1; \
	  status=$$?; echo "exit = $$status" > $(MISMATCH_OUT)/mismatch_$$corner.exit; \
	  echo "mismatch $$corner exit $$status"; \
	done
	@for corner in $(MISMATCH_CORNERS); do for seed in $$(seq 1 $(DCC_SEEDS)); do echo $$corner $$seed; done; done | \
	  xargs -r -P 3 -n 2 sh -c '/usr/bin/time -f "cpu_s = %U %S" -o $(MISMATCH_OUT)/dcc_$$0_seed$$1.time \
	      $(PYTHON) benches/dcc.py --corner $$0 --seeds $$1 --folder $(MISMATCH_OUT)/dcc_$$0 \
	      > $(MISMATCH_OUT)/dcc_$$0_seed$$1.log 2>&1; \
	    status=$$?; echo "exit = $$status" > $(MISMATCH_OUT)/dcc_$$0_seed$$1.exit; echo "dcc $$0 seed $$1 exit $$status"'
	$(PYTHON) benches/mismatch_table.py $(MISMATCH_OUT) --corners $(MISMATCH_CORNERS) \
	  --dcc-seeds $(DCC_SEEDS) --output doc/mismatch.rst

# figures that no row holds, from a finished whole run: the fai's gain, taken case by case from
# both predriver benches, and the lane's energy by block group (make figures RUN=build/margins/1x
# for another run)
FIGURES := predriver.bandwidth_ghz predriver_bare.bandwidth_ghz predriver.fai_gain_min \
  predriver.current_ma predriver.mux_current_ma lane.energy_pj_bit lane.energy_clock_pj_bit \
  lane.energy_cmos_pj_bit lane.energy_cml_pj_bit lane.energy_driver_pj_bit \
  lane.energy_package_pj_bit lane.energy_termination_pj_bit lane.energy_sum_error_pj_bit

figures:
	$(PYTHON) benches/figures.py $(or $(RUN),build/signoff/arkpeak) $(FIGURES)

# timed whole run on two cores, outside CI, with the CPU of every bench in doc/cpu.rst:
# make two-core [RELEASE=1]; deck benches print no CPU, so cpu_table times each of them again
TWO_CORE_OUT ?= build/two_core
TWO_CORE_CPUS ?= 0,1

two-core: setup
	@mkdir -p $(TWO_CORE_OUT)
	@{ git rev-parse HEAD; git status --porcelain --untracked-files=no; } > $(TWO_CORE_OUT)/commit.txt
	/usr/bin/time -f "wall_s = %e\ncpu_s = %U %S" -o $(TWO_CORE_OUT)/arkpeak.time \
	  taskset -c $(TWO_CORE_CPUS) $(SIGNOFF) run $(CONFIG) -j 2 $(if $(RELEASE),--release) --out $(TWO_CORE_OUT)/arkpeak \
	  > $(TWO_CORE_OUT)/arkpeak.log 2>&1 || true
	@tail -n 1 $(TWO_CORE_OUT)/arkpeak.log; cat $(TWO_CORE_OUT)/arkpeak.time

# the datasheet's table of rows from a finished whole run: make results RUN=build/two_core/arkpeak LABEL="..."
RESULT_FIGURES := flow.area_um2 flow.cell_count flow.power_mw supply.ripple_mvpp supply.ripple_stiff_mvpp \
  model.noise_sigma_mv model.rj_sigma_ps

results: setup
	$(PYTHON) benches/results_table.py $(RUN) --label "$(LABEL)" --figures $(FIGURES) $(RESULT_FIGURES)

clean:
	rm -rf build

# the logic through the stock OpenROAD flow on asap7, outside signoff (build/flow)
flow:
	$(PYTHON) flow/flow.py

# flow/routed_delays.json from the last make flow
routed-delays:
	$(PYTHON) flow/delays.py build/flow
