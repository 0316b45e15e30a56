# hoimux build and checks

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all deps test pytest sim signoff stimulus mismatch offsets budget crossed model-runs sweep calyield plots clean

all: cosim

include rtl/rtl.mk
include layout/layout.mk

# Install the Python packages that the measurements and tests import
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy pytest matplotlib

# Run the measurement tests
pytest: deps
	$(PYTHON) -m pytest -q tests

# Regenerate the committed DAC stimuli
stimulus:
	$(PYTHON) benches/stimulus.py

# Run the whole circuit at the typical corner
sim: deps cosim layout
	signoff sim signoff/hoimux.toml whole --corner typical

# Run the image bench over whole-circuit mismatch samples and record them in doc/mismatch.rst
JOBS ?= 4
MISMATCH_SAMPLES ?= 20
MISMATCH_NETLIST ?= extracted core
mismatch: deps cosim layout
	signoff sim signoff/hoimux.toml image --corner typical --samples $(MISMATCH_SAMPLES) --at clock_offset=0.015 -j $(JOBS) --out build/mismatch/plus15
	signoff sim signoff/hoimux.toml image --corner typical --samples $(MISMATCH_SAMPLES) --at clock_offset=-0.015 -j $(JOBS) --out build/mismatch/minus15
	$(PYTHON) benches/mismatch.py "$(MISMATCH_NETLIST)" $(MISMATCH_SAMPLES) 15 build/mismatch/plus15 -15 build/mismatch/minus15

# Run the image bench at the slow corner at clock offsets between the rows, into doc/offsets.rst
offsets: deps cosim layout
	signoff sim signoff/hoimux.toml image --corner slow --at clock_offset=0.007 --out build/offsets/plus7
	signoff sim signoff/hoimux.toml image --corner slow --at clock_offset=-0.007 --out build/offsets/minus7
	$(PYTHON) benches/offsets.py slow "$(MISMATCH_NETLIST)" 7 build/offsets/plus7 -7 build/offsets/minus7

# Run the image and duty at the reset code over mismatch samples, for the mismatch budget
budget: deps cosim layout
	signoff sim benches/design.toml budget --corner typical --out build/budget/nominal
	signoff sim benches/design.toml budget --corner typical --at clock_offset=0.015 --out build/budget/offset
	signoff sim benches/design.toml budget --corner typical --samples 30 -j $(JOBS) --out build/budget/samples
	$(PYTHON) benches/budget.py build/budget/nominal build/budget/offset build/budget/samples

# Run each block's shortest benches once at the crossed corners of the specification's ranges
CROSSED_CORNERS := slow_cold_high,slow_hot_low,fast_hot_low,fast_cold_high,slow_fast_passives,fast_slow_passives
crossed: deps cosim layout
	signoff sim benches/crossed.toml detector detstart clocknull clockchain trimbits coretap tasgain --corner $(CROSSED_CORNERS) --samples 0 -j $(JOBS) --out build/crossed

# Run the model testbench at each corner into build/model, for the records below
MODEL_RUNS := $(addprefix build/model/spec/model/,typical slow fast)
model-runs: deps cosim layout
	signoff sim signoff/hoimux.toml model --corner typical,slow,fast -j 3 --out build/model

# Run the model over every bin of the 128-point record at each corner and record it in doc/sweep.rst
sweep: model-runs
	$(PYTHON) benches/sweep.py -j $(JOBS) $(MODEL_RUNS)

# Run the calibration through the model over 1000 clock and detector offsets at each corner
calyield: model-runs
	signoff sim signoff/hoimux.toml detector --corner typical,slow,fast --samples 30 -j $(JOBS) --out build/calyield/detector
	$(PYTHON) benches/calyield.py --model build/model/spec/model --detector build/calyield/detector/spec/detector

# Draw the datasheet's plots from the sweep and the model runs
plots: deps
	$(PYTHON) benches/plots.py build/sweep/sweep.csv $(MODEL_RUNS)

# Run every sign-off configuration
signoff: deps cosim
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Run what CI runs
test: deps cosim pytest rtl-test signoff

clean:
	rm -rf build
