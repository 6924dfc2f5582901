# reetia: build, test and one bench at one corner.
#   make wake              set up (venv, cosim library, the drawn core's GDS) and run the wake bench at typical
#   make test              the measurement tests, then signoff run, whole, on each configuration in signoff/
#   make sim BENCH=settle CORNER=slow_hot   one bench at one corner
#   make layout            the drawn core's GDS, build/gds/reetia_core.gds, from layout/reetia_core.py
ROOT    := $(CURDIR)
VENV    := $(ROOT)/.venv
export PATH := $(VENV)/bin:$(PATH)
CONFIG  := signoff/reetia.toml
# every configuration in signoff/: the whole circuit, the loop on the schematic, the drawn core
CONFIGS := signoff/reetia.toml signoff/reetia_schematic.toml signoff/reetia_core.toml
BENCH   ?= wake
CORNER  ?= typ

PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all setup cosim layout wake sim test pytest signoff clean

all: setup cosim layout

# Python environment for the measurement code, post scripts and tests.
setup: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# The sequencer as a Verilator library for ngspice's d_cosim (built from source).
cosim: build/cosim/reetia_seq_cosim.so

build/cosim/reetia_seq_cosim.so: rtl/reetia_seq.sv rtl/reetia_seq_cg.sv rtl/reetia_seq_cosim.v
	rm -rf build/cosim && mkdir -p build/cosim
	@# vlnggen writes <first .v argument>.so and its _obj_dir into the current directory and exits 0
	@# even when Verilator fails, so the library's presence is the check; -I finds the included .sv files.
	cd build/cosim && ngspice vlnggen -- -I$(ROOT)/rtl $(ROOT)/rtl/reetia_seq_cosim.v </dev/null >vlnggen.log 2>&1 \
	  || { cat vlnggen.log; echo "cosim: ngspice vlnggen failed" >&2; exit 1; }
	@test -s $@ || { cat build/cosim/vlnggen.log; echo "cosim: vlnggen wrote no $@ (log above)" >&2; exit 1; }

# The drawn core (KLayout's Python with the kit's PCells), built from source on every call.
layout:
	$(PYTHON_EXE) layout/reetia_core.py

wake: setup cosim layout
	signoff sim $(CONFIG) wake --corner typ

sim: setup cosim layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest: setup
	$(VENV)/bin/python -m pytest -q tests

# each configuration runs whole even when one before it fails; the target fails if any did
signoff: setup cosim layout
	@status=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || status=1; done; exit $$status

test: pytest signoff

clean:
	rm -rf build

# ---- the model of a burst (issue 7; not in CI) ----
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
