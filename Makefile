# hoimux build and checks

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all deps test pytest sim signoff stimulus clean

all: cosim

include rtl/rtl.mk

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
sim: deps cosim
	signoff sim signoff/hoimux.toml whole --corner typical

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
