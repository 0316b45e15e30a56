# hoimux build and checks

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all test pytest sim signoff stimulus clean

all: cosim

include rtl/rtl.mk

# Run the measurement tests
pytest:
	$(PYTHON) -m pytest -q tests

# Regenerate the committed DAC stimuli
stimulus:
	$(PYTHON) benches/stimulus.py

# Run the whole circuit at the typical corner
sim: cosim
	signoff sim signoff/hoimux.toml whole --corner typical

# Run every sign-off configuration
signoff: cosim
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Run what CI runs
test: cosim pytest rtl-test signoff

clean:
	rm -rf build
