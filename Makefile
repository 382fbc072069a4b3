# ============================================================================
# Makefile: set-up, logic image, main runs and tests of slamixcal
# ============================================================================

PYTHON   ?= /usr/bin/python3
VENV     := build/venv
BIN      := $(abspath $(VENV))/bin
CONFIG   := signoff/slamixcal.toml
IMAGE    := build/rtl/slamixcal_cal_cosim.vvp
RTL      := rtl/slamixcal_cal.sv rtl/slamixcal_cal_cosim.sv
RUN      := PATH="$(BIN):$$PATH"

.PHONY: all setup rtl gain cal pytest test clean

all: rtl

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

rtl: $(IMAGE)

$(IMAGE): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s slamixcal_cal_cosim -o $@ $(RTL)

# ---------------------------------------------------------------------------
# Main runs at the typical corner
# ---------------------------------------------------------------------------

gain: setup rtl
	$(RUN) signoff sim $(CONFIG) band960 --corner tt
	$(RUN) signoff sim $(CONFIG) band1900 --corner tt
	$(RUN) signoff sim $(CONFIG) band2140 --corner tt

cal: setup rtl
	$(RUN) signoff sim $(CONFIG) cal --corner tt

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

pytest: setup rtl
	$(RUN) python3 -m pytest -q tests

test: pytest
	$(RUN) signoff run $(CONFIG)

clean:
	rm -rf build
