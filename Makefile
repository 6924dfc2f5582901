# reetia: build, test and one bench at one corner.
#   make wake              set up (venv, cosim library, the drawn core's GDS, the sequencer's gate netlist) and run
#                          the wake bench at typical
#   make test              the measurement tests, then signoff run, whole, on each configuration in signoff/
#   make sim BENCH=settle CORNER=slow_hot   one bench at one corner
#   make layout            every drawn block's GDS in build/gds/, from its script in layout/
ROOT    := $(CURDIR)
VENV    := $(ROOT)/.venv
export PATH := $(VENV)/bin:$(PATH)
CONFIG  := signoff/reetia.toml
# every configuration in signoff/, in three lanes side by side, 8 ngspice runs at once in all (the machine's cores).
# A lane is RUNS:CONFIG,CONFIG,... (signoff run -j RUNS on each in turn; signoff runs two at once even at -j 1), and
# rest stands for every configuration that no lane names. The lanes hold about equal work, and within a
# configuration signoff starts the runs in the order of its benches, so each configuration lists its longest first.
comma   := ,
LANES   := 3:reetia_modes 3:reetia,reetia_neighbour,rest 2:reetia_ranges,reetia_mismatch
CONFIGS := $(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml))))
NAMED   := $(subst $(comma), ,$(foreach lane,$(LANES),$(word 2,$(subst :, ,$(lane)))))
REST    := $(filter-out $(NAMED),$(CONFIGS))
BENCH   ?= wake
CORNER  ?= typ

PYTHON_EXE ?= /opt/eda/bin/python3

# ---- the sequencer's flow (flow/): the kit's stock OpenROAD flow, with the ihp-sg13g2 platform ----
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

.PHONY: all setup cosim layout netlist flow-home wake sim test pytest signoff clean

all: setup cosim layout netlist

# Python environment for the measurement code, post scripts and tests.
setup: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# The sequencer as a Verilator library for ngspice's d_cosim (built from source): one column's
# (reetia_seq_cosim) and two columns' in one instance (reetia_seq2_cosim, for reetia_pair).
COSIM := build/cosim/reetia_seq_cosim.so build/cosim/reetia_seq2_cosim.so
cosim: $(COSIM)

build/cosim/%.so: rtl/%.v rtl/reetia_seq.sv rtl/reetia_seq_cg.sv
	rm -rf build/cosim/$*.so build/cosim/$*_obj_dir build/cosim/$*.log && mkdir -p build/cosim
	@# vlnggen writes <first .v argument>.so and its _obj_dir into the current directory and exits 0
	@# even when Verilator fails, so the library's presence is the check; -I finds the included .sv files.
	cd build/cosim && ngspice vlnggen -- -I$(ROOT)/rtl $(ROOT)/rtl/$*.v </dev/null >$*.log 2>&1 \
	  || { cat $*.log; echo "cosim: ngspice vlnggen failed on $*" >&2; exit 1; }
	@test -s $@ || { cat build/cosim/$*.log; echo "cosim: vlnggen wrote no $@ (log above)" >&2; exit 1; }

# The sequencer's gate netlist as a SPICE subcircuit on the kit's cells (reetia_seq_gates, for the supply and
# power-down benches): the flow's own synthesis (flow/config.mk, `synth` alone) in build/seq_synth, then
# flow/netlist_to_spice.py. Built from source; nothing here is committed.
SEQ_SYNTH := build/seq_synth/results/ihp-sg13g2/reetia_seq/base/1_2_yosys.v
netlist: build/spice/reetia_seq_gates.spice

build/spice/reetia_seq_gates.spice: rtl/reetia_seq.sv rtl/reetia_seq_cg.sv flow/reetia_seq_cg_or2.sv flow/config.mk \
		flow/constraint.sdc flow/netlist_to_spice.py
	rm -rf build/seq_synth && mkdir -p build/seq_synth build/spice
	$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(ROOT)/flow/config.mk \
	  WORK_HOME=$(ROOT)/build/seq_synth FLOW_HOME=$(FLOW_HOME) synth </dev/null >build/seq_synth/synth.log 2>&1 \
	  || { tail -30 build/seq_synth/synth.log; echo "netlist: the flow's synthesis failed" >&2; exit 1; }
	python3 flow/netlist_to_spice.py $(SEQ_SYNTH) \
	  $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice reetia_seq_gates >$@.tmp
	mv $@.tmp $@

# the flow's folder, for .ci/run's tool check
flow-home:
	@echo $(FLOW_HOME)

# The drawn blocks (KLayout's Python with the kit's PCells), each built from its script on every call.
LAYOUTS := $(wildcard layout/reetia_*.py)
layout:
	@for script in $(LAYOUTS); do echo "$(PYTHON_EXE) $$script"; $(PYTHON_EXE) $$script || exit 1; done

wake: setup cosim layout netlist
	signoff sim $(CONFIG) wake --corner typ

sim: setup cosim layout netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The wake, settle, loop, openloop and powerdown benches at the specification's crossings (not in CI, long), into
# build/crossings/ and doc/crossings.md; CROSSINGS_ARGS="--only ff_1v32_0c --benches openloop" runs a part.
.PHONY: crossings
crossings: setup cosim layout netlist
	$(VENV)/bin/python -m reetia.crossings $(CROSSINGS_ARGS)

# tests/test_layout_space.py runs tests/wide_line_space.py in KLayout's Python
pytest: setup
	PYTHON_EXE=$(PYTHON_EXE) $(VENV)/bin/python -m pytest -q tests

# each configuration runs whole even when one before it fails; the target fails if any did. Each lane writes its
# log in build/, and the logs are printed when every lane is done.
signoff: setup cosim layout netlist
	@for c in $(filter-out rest,$(NAMED)); do test -f signoff/$$c.toml || { echo "signoff: no signoff/$$c.toml" >&2; exit 1; }; done
	@mkdir -p build; pids=""; lane=0; \
	for spec in $(LANES); do lane=$$((lane + 1)); runs=$${spec%%:*}; \
	  configs=$$(echo "$${spec#*:}" | tr ',' ' ' | sed 's/\brest\b/$(REST)/'); log=build/signoff_lane$$lane.log; \
	  echo "== lane $$lane, -j $$runs: $$configs (log $$log)"; \
	  ( status=0; for c in $$configs; do echo "== signoff run signoff/$$c.toml -j $$runs"; \
	      signoff run signoff/$$c.toml -j $$runs || status=1; done; exit $$status ) >$$log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for log in build/signoff_lane*.log; do cat $$log; done; exit $$status

test: pytest signoff

clean:
	rm -rf build

# The sequencer's self-checking bench and reset test in Icarus, by hand (logs in build/seq/); signoff runs the same
# script as its benches seq_bench and seq_reset.
.PHONY: seq
seq:
	bash benches/seq_sim.sh seq_tb failures
	bash benches/seq_sim.sh seq_reset_tb unknown_outputs

# ---- the model of a burst (not in CI) ----
# make burst: the model bench's block runs at each corner (signoff sim, one corner at a time, into build/burst/C),
# then the model over long duty-cycled bursts from the parameters each run wrote (reetia/burst.py), into
# build/burst/report.md. Its results, failures too, are recorded in doc/burst.md with the run named.
BURST_CORNERS := typ slow_cold slow_hot fast_hot

.PHONY: burst
burst: setup cosim layout
	@for c in $(BURST_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$c -j 1 --out build/burst/$$c; \
	  test -s build/burst/$$c/spec/model/$$c/model_params.json \
	    || { echo "burst: the model bench wrote no parameters at $$c (build/burst/$$c)" >&2; exit 1; }; \
	done
	$(VENV)/bin/python -m reetia.burst $(foreach c,$(BURST_CORNERS),build/burst/$(c)/spec/model/$(c)/model_params.json) \
	  > build/burst/report.md
	cat build/burst/report.md
