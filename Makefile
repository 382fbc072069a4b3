# ============================================================================
# Makefile: set-up, logic image, main runs and tests of slamixcal
# ============================================================================

PYTHON   ?= /usr/bin/python3
VENV     := build/venv
BIN      := $(abspath $(VENV))/bin
CONFIG   := signoff/slamixcal.toml
MAIN     := benches/main.toml
CONFIGS  := $(CONFIG) signoff/slamixcal_core.toml signoff/slamixcal_dac.toml signoff/slamixcal_iq.toml
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS  := build/layout/slamixcal_core.gds build/layout/slamixcal_dac.gds
IMAGE    := build/rtl/slamixcal_cal_cosim.vvp
RTL      := rtl/slamixcal_cal.sv rtl/slamixcal_cal_cosim.sv
IQ_IMAGE := build/rtl/slamixcal_iq_cal_cosim.vvp
IQ_RTL   := rtl/slamixcal_cal.sv rtl/slamixcal_iq_cal.sv rtl/slamixcal_iq_cal_cosim.sv
OSDI     := build/model/slamixcal.osdi
RUN      := PATH="$(BIN):$$PATH"

.PHONY: all setup rtl model layout merged merged-record layout-plots gain cal budget crossings crossings-drawn pair-crossings clock-phase cal200 lobuf-mismatch flow plots pytest test clean

all: rtl model

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet numpy scipy pytest matplotlib
	$(BIN)/pip install --quiet --no-deps -e .
	touch $@

# ---------------------------------------------------------------------------
# Calibration logic for d_cosim
# ---------------------------------------------------------------------------

rtl: $(IMAGE) $(IQ_IMAGE)

$(IMAGE): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s slamixcal_cal_cosim -o $@ $(RTL)

$(IQ_IMAGE): $(IQ_RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s slamixcal_iq_cal_cosim -o $@ $(IQ_RTL)

# ---------------------------------------------------------------------------
# Verilog-A model of the analog path
# ---------------------------------------------------------------------------

model: $(OSDI)

$(OSDI): model/slamixcal.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# ---------------------------------------------------------------------------
# Calibration logic through the OpenROAD flow
# ---------------------------------------------------------------------------

flow:
	python3 benches/flow.py build/flow

# ---------------------------------------------------------------------------
# Layouts from the Magic scripts
# ---------------------------------------------------------------------------

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	mkdir -p $(dir $@)
	$(MAGIC) $< > build/layout/$*.log 2>&1 < /dev/null || { tail -20 build/layout/$*.log; exit 1; }
	test -s $@

# the venv has no klayout module; PYTHON_EXE names the machine's Python that has it
layout-plots: setup layout
	"$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module}" layout/plot_layout.py slamixcal_core slamixcal_dac

# ---------------------------------------------------------------------------
# Extracted layouts with their parallel fingers merged
# ---------------------------------------------------------------------------

# Remade on every call, because the extraction also follows the schematics.
merged: setup layout
	$(RUN) python3 layout/merge_fingers.py

# ---------------------------------------------------------------------------
# Main runs at the typical corner
# ---------------------------------------------------------------------------

# benches/main.toml judges the specification's rows alone; the project's loop rows on
# the same runs are the sign-off's
gain: setup rtl layout merged
	$(RUN) signoff sim $(MAIN) band960 band1900 band2140 --corner tt

cal: setup rtl layout merged
	$(RUN) signoff sim $(MAIN) cal --corner tt

budget: setup
	for corner in tt ss_cold ff_hot ff_bcs_hot_low; do $(RUN) signoff sim benches/budget.toml budget --corner $$corner || exit 1; done

# ---------------------------------------------------------------------------
# Runs outside CI, recorded in doc/
# ---------------------------------------------------------------------------

crossings: setup rtl
	$(RUN) python3 benches/crossings.py

crossings-drawn: setup rtl layout merged
	$(RUN) python3 benches/crossings.py --drawn

pair-crossings: setup rtl layout merged
	$(RUN) python3 benches/pair_crossings.py

clock-phase: setup rtl layout merged
	$(RUN) python3 benches/clock_phase.py

merged-record: setup rtl layout merged
	$(RUN) python3 benches/merged_record.py

# datasheet curves, each from its generator beside it
plots: setup rtl layout merged
	cd doc/figures && $(RUN) python3 gain_bands.py
	cd doc/figures && $(RUN) python3 im3_levels.py
	cd doc/figures && $(RUN) python3 calibration_trace.py
	cd doc/figures && $(RUN) python3 iq_outputs.py

# the seed-by-seed table of the LO buffer's two mismatch rows (doc/lobuf_mismatch.rst)
lobuf-mismatch: setup layout merged
	$(RUN) signoff sim signoff/slamixcal_iq.toml lobuf --corner tt --samples 5 -j 2

# A seed that fails is recorded, so the simulation's status is left to the record,
# which fails when a seed left no log.
cal200: setup
	-$(RUN) signoff sim benches/cal200.toml cal200 --corner tt --samples 200 -j 2
	$(RUN) python3 doc/cal200_record.py

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

pytest: setup rtl
	$(RUN) python3 -m pytest -q tests

# Two lanes run side by side, each with half the cores, so that no more simulations
# run at once than there are cores and no run waits past its time-out on a loaded
# machine: the pair's configuration, whose runs are the longest, in one lane, and the
# IP's, the core's and the DAC's in turn in the other. Each configuration writes its
# own log, printed in order once both lanes have ended. The target fails if any
# configuration failed or left no status.
LANE_JOBS := $(shell n=$$(nproc); echo $$(( n > 1 ? n / 2 : 1 )))
IQ_CONFIG := signoff/slamixcal_iq.toml
LANES     := "$(IQ_CONFIG)" "$(filter-out $(IQ_CONFIG),$(CONFIGS))"

test: pytest layout merged
	mkdir -p build/logs
	rm -f build/logs/*.status
	for lane in $(LANES); do \
		( for config in $$lane; do \
			name=$$(basename $$config .toml); \
			$(RUN) signoff run $$config -j $(LANE_JOBS) > build/logs/$$name.log 2>&1; \
			echo $$? > build/logs/$$name.status; \
		done ) & \
	done; wait
	status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		cat build/logs/$$name.log; \
		test "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 || { echo "signoff run $$config did not pass"; status=1; }; \
	done; exit $$status

clean:
	rm -rf build
