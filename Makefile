PYTHON := build/venv/bin/python
CONFIG := signoff/channel.toml
TYPICAL := tt_27C_1v80
CORNERS := tt_27C_1v80,ss_85C_1v70,ss_0C_1v70,ff_0C_1v90,ff_85C_1v70
export TMPDIR := /tmp
export PDK_ROOT ?= /opt/pdk

.PHONY: all setup counter main test signoff pending trim-hold-grid loop-trim extra-benches half-step pedestal-start clean

all: main

# PYTHON ENVIRONMENT
# A venv of its own keeps pip away from the interpreter that signoff shares.
setup: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# COUNTER NETLIST
counter: build/counter/counter.spice

build/counter/counter.spice: rtl/counter.sv synth/counter.ys scripts/counter_spice.py
	mkdir -p build/counter
	sed "s|\$$PDK_ROOT|$(PDK_ROOT)|g" synth/counter.ys > build/counter/counter.ys
	yosys -q -s build/counter/counter.ys
	python3 scripts/counter_spice.py build/counter/counter_synth.v $@

# MAIN JOB
main: setup counter
	signoff sim $(CONFIG) channel --corner $(TYPICAL)
	signoff sim $(CONFIG) response --corner $(TYPICAL)

# TESTS AND SIGN-OFF
test: setup counter
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

signoff: setup counter
	signoff run $(CONFIG)

# RECORDED SWEEPS
# Trimmed tt, ss and ff samples held at 0 and 85 C, 1.7 and 1.9 V; results go in doc/recorded_runs.md.
trim-hold-grid: setup counter
	signoff sim sweeps/trim_hold_grid.toml trim --corner tt_27C_1v80,ss_85C_1v70,ff_0C_1v90 --samples 5 \
	  | tee build/trim_hold_grid.log

# Loop at trim codes that put the trip near 14 uA (10110) and near 18 uA (00111); results go in doc/recorded_runs.md.
loop-trim: setup counter
	signoff sim $(CONFIG) loop --corner $(TYPICAL) --at t4=1 --at t3=0 --at t2=1 --at t1=1 --at t0=0 \
	  --out build/signoff/loop_trim14 | tee build/loop_trim14.log
	signoff sim $(CONFIG) loop --corner $(TYPICAL) --at t4=0 --at t3=0 --at t2=1 --at t1=1 --at t0=1 \
	  --out build/signoff/loop_trim18 | tee build/loop_trim18.log

# Benches without a locked row, which signoff run leaves out
extra-benches: setup counter
	signoff sim $(CONFIG) trip overload trim_dac --corner $(CORNERS) \
	  --out build/signoff/extra | tee build/extra_benches.log

# Train and typical sequence with the maximum step halved to 0.125 ns; every count must stay as in CI.
half-step: setup counter
	signoff sim $(CONFIG) train --corner $(CORNERS) --at maxstep=0.125n \
	  --out build/signoff/half_step_train | tee build/half_step.log
	signoff sim $(CONFIG) channel --corner $(TYPICAL) --at maxstep=0.125n \
	  --out build/signoff/half_step_channel | tee -a build/half_step.log

# Start-up with a -3 uA pedestal and no pulses at slow and cold; the count must be 0.
pedestal-start: setup counter
	signoff sim $(CONFIG) pedestal --corner ss_0C_1v70 --at pedestal=-3u \
	  --out build/signoff/pedestal | tee build/pedestal.log

pending:
	@cat signoff/pending

clean:
	rm -rf build/counter build/signoff
