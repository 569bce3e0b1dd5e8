# wharf-taps: build, test and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup calibrate test check signoff clean

include Makefile.cal

# the tools under /opt are the machine's; only the Python packages are installed here
setup:
	@for tool in ngspice iverilog verilator signoff; do \
	  command -v $$tool >/dev/null || { echo "setup: $$tool is not on PATH"; exit 1; }; done
	@for tool in make g++; do command -v $$tool >/dev/null || missing="$$missing $$tool"; done; \
	  if [ -n "$$missing" ]; then apt-get update && apt-get install -y --no-install-recommends $$missing; fi
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest

# main job: a 5 ns calibration at the typical corner
calibrate: cal-so
	signoff sim signoff/wharf_taps.toml cal_fast --corner tt

test: test-sar test-cosim-order
	$(PYTHON) -m pytest -q tests

signoff: cal-so
	@cat signoff/pending
	@for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

clean:
	rm -rf build
