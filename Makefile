PYTHON := build/venv/bin/python
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
FRONTEND := signoff/frontend.toml
SHAPER := signoff/hit_shaper.toml
CONFIG := signoff/channel.toml
TYPICAL := tt_27C_1v80
CORNERS := tt_27C_1v80,ss_85C_1v70,ss_0C_1v70,ff_0C_1v90,ff_85C_1v70
export TMPDIR := /tmp

# The recorded sweeps pipe signoff through tee, so a failing run must fail the pipe.
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: all setup counter flow layout model main test signoff pending trim-hold-grid loop-trim extra-benches half-step pedestal-start \
  crossings inhibit-sweep shaper-search pulse-pair-model count-loss model-amplitude plots trim-dead-bit pulse-pair low-codes train-flat-top \
  core-centroids x-capacitance clean

all: main

# PYTHON ENVIRONMENT
# A venv of its own keeps pip away from the interpreter that signoff shares.
setup: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# COUNTER NETLIST AND COSIMULATION MODEL
# The transistor benches simulate the routed counter (no clock tree, ports
# unbuffered, as the flow builds it), so the flow is part of this target.
NUM_CORES ?= 2
ROUTED := build/counter/flow/results/sky130hd/counter/base/6_final.v

counter: build/counter/counter.spice build/counter/counter_cosim.so

build/counter/counter_synth.v: rtl/counter.sv synth/counter.ys
	mkdir -p build/counter
	sed "s|\$$PDK_ROOT|$(PDK_ROOT)|g" synth/counter.ys > build/counter/counter.ys
	yosys -q -s build/counter/counter.ys

$(ROUTED): build/counter/counter_synth.v flow/config.mk flow/counter.sdc flow/no_clock_tree.tcl flow/flow.py
	rm -rf build/counter/flow
	python3 flow/flow.py route build/counter/flow --netlist $< --cores $(NUM_CORES)

build/counter/counter.spice: $(ROUTED) scripts/counter_spice.py
	python3 scripts/counter_spice.py $(ROUTED) $@ $(basename $(ROUTED)).spef

# Verilator model of the RTL counter for d_cosim, used by the trim bench only.
# vlnggen exits with 0 when Verilator fails, so the library is checked for.
build/counter/counter_cosim.so: benches/counter_cosim/counter_cosim.v rtl/counter.sv
	rm -rf build/counter/cosim
	mkdir -p build/counter/cosim
	cd build/counter/cosim && ngspice -- vlnggen -Wno-fatal ../../../benches/counter_cosim/counter_cosim.v \
	  ../../../rtl/counter.sv > vlnggen.log 2>&1
	test -f build/counter/cosim/counter_cosim.so || { tail -20 build/counter/cosim/vlnggen.log; exit 1; }
	cp build/counter/cosim/counter_cosim.so $@

# COMPARATOR MODEL
model: build/model/comparator.osdi

# The library is replaced by a rename, so a bench that has it loaded keeps its copy.
build/model/comparator.osdi: model/comparator.va
	mkdir -p build/model
	openvaf model/comparator.va -o $@.new
	mv $@.new $@

# ROUTED COUNTER PICTURE
# The picture in doc/ is committed; make counter routes the layout that it shows.
flow: doc/counter_layout.png

doc/counter_layout.png: $(ROUTED) flow/flow.py
	$(LAYOUT_PYTHON) flow/flow.py picture $(dir $(ROUTED))6_final.gds $@

# CORE LAYOUT
# The picture in doc/ is committed; rebuild it by hand after a change to the layout.
layout: build/layout/frontend.gds build/layout/hit_shaper.gds

build/layout/frontend.gds: layout/frontend.py
	$(LAYOUT_PYTHON) layout/frontend.py $@

# The shaper is drawn from its schematic with the core's drawing helpers.
build/layout/hit_shaper.gds: layout/hit_shaper.py layout/frontend.py circuits/hit_shaper.sp
	$(LAYOUT_PYTHON) layout/hit_shaper.py $@

doc/hit_shaper_layout.png: layout/hit_shaper.py layout/frontend.py circuits/hit_shaper.sp
	$(LAYOUT_PYTHON) layout/hit_shaper.py build/layout/hit_shaper.gds $@

doc/frontend_layout.png: layout/frontend.py
	$(LAYOUT_PYTHON) layout/frontend.py build/layout/frontend.gds $@

# MAIN JOB
main: setup counter layout model
	signoff sim $(CONFIG) channel --corner $(TYPICAL)
	signoff sim $(CONFIG) response --corner $(TYPICAL)

# TESTS AND SIGN-OFF
# The channel's run leaves cores idle while its last model runs and while its
# faults rebuild the layout, so the core's and the shaper's configurations run
# beside it; their reports are printed after the channel's, in that order.
test: setup counter layout model
	$(PYTHON) -m pytest -q tests
	@status=0; \
	mkdir -p build/signoff; \
	signoff run $(FRONTEND) > build/signoff/frontend.log 2>&1 & frontend=$$!; \
	signoff run $(SHAPER) > build/signoff/hit_shaper.log 2>&1 & shaper=$$!; \
	signoff run $(CONFIG) || status=1; \
	wait $$frontend || status=1; \
	wait $$shaper || status=1; \
	cat build/signoff/frontend.log build/signoff/hit_shaper.log; \
	echo "Pending items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

signoff: setup counter layout model
	signoff run $(FRONTEND)
	signoff run $(SHAPER)
	signoff run $(CONFIG)

# RECORDED SWEEPS
# Trimmed tt, ss and ff samples held at 0 and 85 C, 1.7 and 1.9 V; results go in doc/recorded_runs.md.
trim-hold-grid: setup counter layout
	signoff sim sweeps/trim_hold_grid.toml trim --corner tt_27C_1v80,ss_0C_1v70,ff_85C_1v70 --samples 20 -j 2 \
	  --out build/signoff/trim_hold_grid | tee build/trim_hold_grid.log

# Trim bench on a scratch copy of the trim DAC with t3 tied off. The bench is
# expected to refuse the part and exit non-zero, so its status is ignored and
# the replay script fails instead when a run left no result of the procedure.
trim-dead-bit: setup counter layout
	mkdir -p build/trim_dead_bit
	sed 's/^xswitch3 leg3 t3 out vss/xswitch3 leg3 vss out vss/' circuits/trim_dac.sp > build/trim_dead_bit/trim_dac.sp
	! cmp -s circuits/trim_dac.sp build/trim_dead_bit/trim_dac.sp
	-signoff sim sweeps/trim_dead_bit.toml trim --corner tt_27C_1v80,ff_0C_1v90 --samples 0 -j 2 \
	  --out build/signoff/trim_dead_bit | tee build/trim_dead_bit.log
	$(PYTHON) trim/replay.py build/signoff/trim_dead_bit/spec/trim tests/cases/trim_dead_bit_transistor.json \
	  --generator "make trim-dead-bit (trim/replay.py)" \
	  --description "Trim-phase staircases of the trim bench on the channel with t3 of the trim DAC tied off, no mismatch"

# Pair limits of equal, unequal (both orders) and overload pairs, bisected to
# under 2 ps with a 10 ps step; results go in doc/recorded_runs.md.
pulse-pair: setup counter layout
	signoff sim sweeps/recorded.toml pair --corner tt_27C_1v80,ss_0C_1v70 -j 2 \
	  --out build/signoff/pulse_pair | tee build/pulse_pair.log

# The same limits, then 11 spacings 2 ps apart across each, through the whole
# extracted channel with the shaper placed; every count must be the one that the
# pending flag predicts. Results go in doc/recorded_runs.md.
SEARCH_CORNERS ?= tt_27C_1v80,ss_0C_1v70,ff_0C_1v90
shaper-search: setup counter layout
	signoff sim sweeps/recorded.toml pair --corner $(SEARCH_CORNERS) --at sweep=5 -j 2 \
	  --out build/signoff/shaper_search | tee build/shaper_search.log

# Threshold codes 3 and 4 with a +3 uA pedestal from power-up; results go in doc/recorded_runs.md.
low-codes: setup counter layout
	signoff sim sweeps/recorded.toml low_codes --corner tt_27C_1v80,ss_0C_1v70,ff_85C_1v70 -j 2 \
	  --out build/signoff/low_codes | tee build/low_codes.log

# The 100 MHz train with a 5 ns flat top on a +3 uA pedestal; the count must be 12 at every corner.
train-flat-top: setup counter layout
	signoff sim sweeps/recorded.toml train_flat_top --corner $(CORNERS) -j 2 \
	  --out build/signoff/train_flat_top | tee build/train_flat_top.log

# Loop at trim codes that put the trip near 14 uA (10110) and near 18 uA (00111); results go in doc/recorded_runs.md.
loop-trim: setup counter layout
	signoff sim $(CONFIG) loop --corner $(TYPICAL) --at t4=1 --at t3=0 --at t2=1 --at t1=1 --at t0=0 \
	  --out build/signoff/loop_trim14 | tee build/loop_trim14.log
	signoff sim $(CONFIG) loop --corner $(TYPICAL) --at t4=0 --at t3=0 --at t2=1 --at t1=1 --at t0=1 \
	  --out build/signoff/loop_trim18 | tee build/loop_trim18.log

# Benches without a locked row, which signoff run leaves out
extra-benches: setup counter layout
	signoff sim $(CONFIG) trip overload trim_dac --corner $(CORNERS) -j 4 \
	  --out build/signoff/extra | tee build/extra_benches.log

# Train and typical sequence with the maximum step halved to 25 ps; every count must stay as in CI.
half-step: setup counter layout
	signoff sim $(CONFIG) train --corner $(CORNERS) --at maxstep=25p \
	  --out build/signoff/half_step_train | tee build/half_step.log
	signoff sim $(CONFIG) channel --corner $(TYPICAL) --at maxstep=25p \
	  --out build/signoff/half_step_channel | tee -a build/half_step.log

# Each block's shortest bench with the passives opposite the transistors; results go in doc/recorded_runs.md.
crossings: setup counter layout
	signoff sim sweeps/crossings.toml rin response loop dac trim_dac trip \
	  --corner ss_0C_1v70_rclow,ff_85C_1v70_rchigh --out build/signoff/crossings | tee build/crossings.log

# Start-up with a -3 uA pedestal and no pulses at slow and cold; the count must be 0.
pedestal-start: setup counter layout
	signoff sim $(CONFIG) pedestal --corner ss_0C_1v70 --at pedestal=-3u \
	  --out build/signoff/pedestal | tee build/pedestal.log

# MODEL RECORDS
# Each corner fits the model to its own block runs first; results go in doc/recorded_runs.md.
MODEL_CORNERS := tt_27C_1v80,ss_0C_1v70

# Pair limits of equal, unequal (both orders) and overload pairs, bisected on the
# transistors and the model in the same run, and the delay at 32 uA with a 3 pF
# detector and with 4 ns edges; results go in doc/recorded_runs.md.
pulse-pair-model: setup counter layout model
	mkdir -p build/model
	signoff sim sweeps/model.toml model_pairs --corner $(MODEL_CORNERS) -j 2 \
	  --out build/signoff/model_pairs | tee build/model/pulse_pair.log
	@echo "log: build/model/pulse_pair.log"

# Poisson trains with pedestals through the model and the counter.
count-loss: setup counter layout model
	rm -f build/model/count_loss_*.csv
	mkdir -p build/model
	signoff sim sweeps/model.toml count_loss --corner $(MODEL_CORNERS) -j 2 \
	  --out build/signoff/count_loss | tee build/model/count_loss.log
	$(PYTHON) scripts/join_csv.py build/model/count_loss.csv build/model/count_loss_*.csv
	@echo "table: build/model/count_loss.csv"

# Delay against amplitude, transistors and model.
model-amplitude: setup counter layout model
	rm -f build/model/amplitude_*.csv
	mkdir -p build/model
	signoff sim sweeps/model.toml model_amplitude --corner $(MODEL_CORNERS) -j 2 \
	  --out build/signoff/model_amplitude | tee build/model/amplitude.log
	$(PYTHON) scripts/join_csv.py build/model/amplitude.csv build/model/amplitude_*.csv
	@echo "table: build/model/amplitude.csv"

# DATASHEET PLOTS
# matplotlib goes into the venv only here, so the test environment stays small.
build/venv/.plots: build/venv/.done requirements-plots.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-plots.txt
	touch $@

plots: build/venv/.plots counter layout model model-amplitude count-loss doc/frontend_layout.png
	signoff sim $(CONFIG) response --corner tt_27C_1v80,ss_85C_1v70,ff_0C_1v90 --at temp=0,27,50,85,125 \
	  --samples 0 --out build/plots/temperature
	signoff sim $(CONFIG) rin dac trim_dac response --corner $(TYPICAL) --samples 0 --out build/plots/typical
	signoff sim $(CONFIG) dac --corner $(TYPICAL) --samples 20 --out build/plots/dac_mismatch
	$(PYTHON) scripts/plots.py build doc

# Inhibit edge across a hit_n fall in 10 ps steps at counts 7 and 15 on the routed
# counter's cells; every step must read n or n+1. Results go in doc/recorded_runs.md.
inhibit-sweep: setup counter
	signoff sim sweeps/inhibit_sweep.toml inhibit_sweep --corner tt_27C_1v80,ss_0C_1v70,ff_0C_1v90 -j 2 \
	  --out build/signoff/inhibit_sweep | tee build/inhibit_sweep.log

# Capacitance of x on the extracted core at idle, from an AC current into x.
x-capacitance: setup layout
	signoff sim sweeps/core_probe.toml x_cap --corner $(TYPICAL) --out build/signoff/x_cap | tee build/x_cap.log

# Centroids of the drawn unit arrays, from the layout script's placement.
core-centroids:
	$(LAYOUT_PYTHON) layout/centroids.py | tee build/core_centroids.log

pending:
	@cat signoff/pending

clean:
	rm -rf build/counter build/signoff build/layout build/extracted build/model
