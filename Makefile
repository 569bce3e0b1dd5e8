# wharf-taps: build, test and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml %.benches.toml,$(CONFIGS))
CORES ?= $(shell nproc)

# drawn blocks, one klayout.db script each; the GDS is built here and never committed
DRAWN := wt_line wt_bias
GDS := $(DRAWN:%=build/gds/%.gds)

.PHONY: setup calibrate test check signoff crossings sweep power-table sar-table arbiter-cells gds rules layout-png clean

include Makefile.cal

# the tools under /opt are the machine's; only the Python packages are installed here
setup:
	@for tool in ngspice iverilog verilator yosys openroad sta signoff; do \
	  command -v $$tool >/dev/null || { echo "setup: $$tool is not on PATH"; exit 1; }; done
	@for tool in make g++; do command -v $$tool >/dev/null || missing="$$missing $$tool"; done; \
	  if [ -n "$$missing" ]; then apt-get update && apt-get install -y --no-install-recommends $$missing; fi
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest
	@$(PYTHON) -c "import klayout.db" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check klayout

# main job: a 5 ns calibration at the typical corner
calibrate: cal-so $(GDS)
	signoff sim signoff/wharf_taps.toml cal_fast --corner tt

test: test-sar test-cosim-order rules
	$(PYTHON) -m pytest -q tests

gds: $(GDS)

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	$(PYTHON) $< $@

# LU.b and the wide-metal spaces, measured on the built GDS
rules: $(GDS)
	$(PYTHON) scripts/layout_rules.py $(GDS)

# the layout pictures in doc/
layout-png: $(GDS)
	for cell in $(DRAWN); do $(PYTHON) scripts/layout_png.py build/gds/$$cell.gds doc/$$cell.png || exit 1; done

signoff: cal-so $(GDS)
	@cat signoff/pending
	@for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

# Each block's shortest bench at the crossings of the supply, temperature and passive ranges that
# the sign-off corners leave out. Not part of CI; the figures are kept in doc/crossings.md.
CROSSING_BENCHES := bias startup stage arb_fast arb_slow cal_fast cal_slow

# The bias input's tolerance, run beside the crossings: each range calibrated at the end of the
# window that it nears, the 5 ns range at ss_cold with ibias low and the 20 ns range at ff, 85 C,
# 1.08 V with ibias high.
IBIAS_LOW ?= 9.5u
IBIAS_HIGH ?= 10.2u

crossings: cal-so $(GDS)
	mkdir -p build
	( signoff sim signoff/crossings/wharf_taps_crossings.toml $(CROSSING_BENCHES) \
		-j $$(( $(CORES) > 4 ? $(CORES) - 2 : 2 )) --samples 0 --out build/crossings \
		> build/crossings.log 2>&1; echo $$? > build/crossings.status ) & \
	( signoff sim signoff/wharf_taps.toml cal_fast --corner ss_cold --at ibias=$(IBIAS_LOW) \
		--samples 0 --out build/ibias_low > build/ibias_low.log 2>&1; \
		echo $$? > build/ibias_low.status ) & \
	( signoff sim signoff/crossings/wharf_taps_crossings.toml cal_slow --corner ff_hot_lowv \
		--at ibias=$(IBIAS_HIGH) --samples 0 --out build/ibias_high > build/ibias_high.log 2>&1; \
		echo $$? > build/ibias_high.status ) & \
	wait
	cat build/crossings.log build/ibias_low.log build/ibias_high.log
	@for run in crossings ibias_low ibias_high; do \
	  [ "$$(cat build/$$run.status)" = 0 ] || { echo "crossings: $$run failed"; exit 1; }; done

# The untrimmed total delay at nine codes in both ranges, at the sign-off corners, for centring
# the current and for the datasheet. Not part of CI.
sweep: $(GDS)
	mkdir -p build
	signoff sim signoff/sweep/wharf_taps_sweep.toml sweep_fast sweep_slow -j 3 --samples 0 \
		--out build/sweep > build/sweep.log 2>&1; status=$$?; cat build/sweep.log; exit $$status

# The macro's power in both ranges at the sign-off corners, each point as corner, fastrange,
# period and the lock code of that corner's calibration in the CI run. Not part of CI.
POWER_POINTS ?= tt:1:5n:36 ss_cold:1:5n:55 ff_hot:1:5n:24 tt:0:20n:8 ss_cold:0:20n:18 ff_hot:0:20n:11

power-table: $(GDS)
	mkdir -p build/power
	for point in $(POWER_POINTS); do \
	  set -- $$(echo $$point | tr : ' '); \
	  ( signoff sim signoff/power/wharf_taps_power.toml power_table --corner $$1 --at fastrange=$$2 \
	      --at period=$$3 --at code=$$4 --out build/power/$$1_$$2 > build/power/$$1_$$2.log 2>&1; \
	    echo $$? > build/power/$$1_$$2.status ) & \
	done; wait
	@for log in build/power/*.log; do grep -h 'power_table' $$log; done
	@for status in build/power/*.status; do [ "$$(cat $$status)" = 0 ] || { echo "power-table: $$status"; exit 1; }; done

# The model's line against code at the three corners, for the search bench's table
# (tests/sar/line_model.txt), with the arbiter offsets of a sign-off run. Not part of CI.
ARBITER_RUNS ?= build/signoff/wharf_taps/spec

sar-table: $(GDS)
	mkdir -p build
	signoff sim signoff/fit/wharf_taps_fit.toml line_fit -j 3 --samples 0 --out build/fit \
		> build/fit.log 2>&1; status=$$?; cat build/fit.log; exit $$status
	$(PYTHON) -m wtmodel.sar_table build/fit/spec/line_fit $(ARBITER_RUNS)

# The arbiter benches at tt with the kit cells of the DAC and the arbiter from the kit's layout,
# against the same decks with them from the kit's SPICE netlist (signoff/pending,
# arbiter_dac_kit_cells). Not part of CI.
arbiter-cells: $(GDS)
	$(PYTHON) scripts/arbiter_cells.py build/arbiter_cells

clean:
	rm -rf build
